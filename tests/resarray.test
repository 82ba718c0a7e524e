package require tcltest
namespace import ::tcltest::*

test resarray-unknown-key {an unknown key stops the build} -body {
    elaprim::resarray resarray_bad {units {{rppd 2}} colour red}
} -returnCodes error -match glob -result {resarray: key 'colour': unknown key*}

cleanupTests
