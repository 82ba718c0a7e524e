package require tcltest
namespace import ::tcltest::*

namespace eval configure_test {}

# A python without the klayout module: the one in use, started without its
# site folders. Fails when that python still finds the module.
proc configure_test::python_without_klayout {} {
    set real [lindex [auto_execok [elaprim::configure -python]] 0]
    if {$real eq ""} {
        error "cannot find [elaprim::configure -python] on PATH"
    }
    set path [makeFile "#!/bin/sh\nexec '$real' -I -S \"\$@\"" python_without_klayout]
    file attributes $path -permissions 0755
    if {![catch {exec $path -c "import klayout.db"}]} {
        error "$path still imports klayout.db"
    }
    return $path
}

test configure-query {the build folder is the one that run.tcl named} -body {
    list [expr {[elaprim::configure -build] eq [file join $::root build test]}] \
        [lsort [dict keys [elaprim::configure]]]
} -result {1 {-build -python}}

test configure-unknown {an unknown option is refused and named} -body {
    elaprim::configure -folder somewhere
} -returnCodes error -result {elaprim: configure: unknown option '-folder' (known: -build, -python)}

test configure-no-value {an option without a value is refused} -body {
    elaprim::configure -build somewhere -python
} -returnCodes error -result {elaprim: configure: option '-python' has no value}

test configure-empty-build {an empty build folder name is refused} -body {
    elaprim::configure -build ""
} -returnCodes error -result {elaprim: the build folder is named by an empty string}

test configure-build-file {a build folder that is a file is refused} -setup {
    set path [makeFile "" build_file]
} -body {
    elaprim::configure -build $path
} -cleanup {
    removeFile build_file
} -returnCodes error -match glob -result {elaprim: build folder '*build_file' is a file, not a folder}

test configure-python-missing {a python that is not there is named} -body {
    elaprim::configure -python /nonexistent/python3
} -returnCodes error -match glob \
    -result {elaprim: configure: python '/nonexistent/python3' cannot import klayout.db: couldn't execute*}

test configure-python-without-klayout {a python without klayout is named} -setup {
    set path [configure_test::python_without_klayout]
} -body {
    set failed [catch {elaprim::configure -python $path} message]
    list $failed [string match "elaprim: configure: python '$path' cannot import klayout.db:*klayout*" \
                      $message]
} -cleanup {
    removeFile python_without_klayout
} -result {1 1}

test configure-refused-keeps-settings {a refused call changes no setting} -setup {
    set before [elaprim::configure]
} -body {
    catch {elaprim::configure -build [file join [temporaryDirectory] elsewhere] \
               -python /nonexistent/python3}
    expr {[elaprim::configure] eq $before}
} -result 1

# The gds folder of this build folder is a file, so the views cannot be moved.
test configure-failed-build-leaves-nothing {a build that fails at the views leaves no view and no scratch} -setup {
    set before [elaprim::configure -build]
    set folder [file join [temporaryDirectory] blocked_build]
    file delete -force $folder
    file mkdir $folder
    close [open [file join $folder gds] w]
    elaprim::configure -build $folder
} -body {
    set failed [catch {elaprim::guardring guardring_blocked {}} message]
    list $failed [string match "*gds*" $message] \
        [lsort [glob -nocomplain -tails -directory $folder *]] \
        [glob -nocomplain -directory $folder */*]
} -cleanup {
    elaprim::configure -build $before
    file delete -force $folder
} -result {1 1 {gds mag tmp} {}}

cleanupTests
