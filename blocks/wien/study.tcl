# oscillator study: resarray_wien with 0 to 8 rsil units of 0.5/10 um in
# each of its four arms, the other strings as they are. The generator puts
# an even count in two rows, so an odd count is drawn as twice as many
# units of half the length.
lassign [dict get $elaprim::sets resarray_wien] generator params
set strings [dict get $params units]
lassign [dict get $params unit_rsil] width length
foreach count {0 1 2 3 4 8} {
    set units $count
    dict set params unit_rsil [list $width $length]
    if {$count % 2} {
        set units [expr {2 * $count}]
        dict set params unit_rsil [list $width [expr {$length / 2.0}]]
    }
    set arms {}
    foreach string [lrange $strings 0 3] {
        if {$units} {
            dict set string rsil $units
        } else {
            dict unset string rsil
        }
        lappend arms $string
    }
    dict set params units [concat $arms [lrange $strings 4 end]]
    elaprim::define resarray study_rsil$count $params
}
