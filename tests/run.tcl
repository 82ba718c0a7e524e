# Magic does not set its exit status from a failed script, so failures and
# errors are counted here and turned into exit 1.
# Magic's interpreter has lost Tcl's clock ensemble, which tcltest uses, but
# keeps its subcommands
if {[info commands ::clock] eq ""} {
    namespace ensemble create -command ::clock -map [dict create \
        add ::tcl::clock::add clicks ::tcl::clock::clicks format ::tcl::clock::format \
        microseconds ::tcl::clock::microseconds milliseconds ::tcl::clock::milliseconds \
        scan ::tcl::clock::scan seconds ::tcl::clock::seconds]
}
package require tcltest
set status 1
if {[catch {
    set ::root [file normalize [file join [file dirname [info script]] ..]]
    lappend auto_path [file join $::root lib]
    package require elaprim
    elaprim::configure -build [file join $::root build test]
    file mkdir $elaprim::build
    random seed 1
    foreach file [lsort [glob -directory [file join $::root cells] *.tcl]] {
        source $file
    }
    set pattern [expr {[info exists env(ELAPRIM_TESTS)] ? $env(ELAPRIM_TESTS) : "*.test"}]
    tcltest::configure -testdir [file join $::root tests] -file $pattern -singleproc 1 \
        -tmpdir [file join $elaprim::build tmp] -verbose e
    file mkdir [file join $elaprim::build tmp]
    set failed [tcltest::runAllTests]
    set status [expr {$failed ? 1 : 0}]
} message]} {
    puts stderr "tests: $message"
}
exit $status
