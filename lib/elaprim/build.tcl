# Magic does not set its exit status from a failed script, so every error
# is caught here and turned into exit 1.
if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    lappend auto_path [file join $root lib]
    package require elaprim
    set folder [expr {[info exists env(ELAPRIM_BUILD)] ? $env(ELAPRIM_BUILD) : [file join $root build]}]
    elaprim::configure -build $folder
    random seed 1
    set status 0
    foreach file $env(ELAPRIM_CELLS) {
        source $file
    }
    set only [expr {[info exists env(ELAPRIM_ONLY)] ? $env(ELAPRIM_ONLY) : ""}]
    foreach cell [expr {$only eq "" ? [elaprim::cells] : $only}] {
        if {[catch {elaprim::build $cell} message]} {
            puts stderr "elaprim: $cell: $message"
            set status 1
        } else {
            puts "elaprim: built $cell"
        }
    }
} message]} {
    puts stderr "elaprim: $message"
    set status 1
}
exit $status
