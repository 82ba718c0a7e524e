package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# bad keys and values
set cases {
    unknown-key        {colour red}                        {key 'colour': unknown key*}
    not-a-dict         {type}                              {key 'dict': *}
    type               {type cmos}                         {key 'type': 'cmos' is not one of: nmos, pmos}
    width-off-grid     {w 1.002}                           {key 'w': 1.002 um is off the 5 nm grid}
    width-narrow       {w 0.295}                           {key 'w': 0.295 um is outside 0.3 to 10 um}
    width-wide         {w 10.005}                          {key 'w': 10.005 um is outside 0.3 to 10 um}
    width-text         {w wide}                            {key 'w': 'wide' is not a length in um}
    length-pmos-short  {type pmos l 0.395 ring none}       {key 'l': 0.395 um is outside 0.4 to 10 um}
    length-nmos-short  {type nmos l 0.44}                  {key 'l': 0.44 um is under 0.45 um*}
    length-long        {l 10.005}                          {key 'l': 10.005 um is outside 0.4 to 10 um}
    fingers-none       {fingers 0}                         {key 'fingers': 0 is outside 1 to 32}
    fingers-many       {fingers 33}                        {key 'fingers': 33 is outside 1 to 32}
    fingers-text       {fingers two}                       {key 'fingers': 'two' is not a whole number}
    fingers-odd        {fingers 3 style centroid}          {key 'fingers': 3 is odd, and the centroid style*}
    ratio-empty        {ratio {}}                          {key 'ratio': '' is not a list of 1 to 8 output ratios}
    ratio-many         {ratio {1 1 1 1 1 1 1 1 1}}         {key 'ratio': '1 1 1 1 1 1 1 1 1' is not a list of 1 to 8*}
    ratio-garbled      {ratio "\{1 2"}                     {key 'ratio': '\{1 2' is not a list*}
    ratio-zero         {ratio {1 0}}                       {key 'ratio': entry 2 '0' is not a whole number 1 to 32}
    ratio-fraction     {ratio {1.5}}                       {key 'ratio': entry 1 '1.5' is not a whole number*}
    ratio-large        {ratio {33}}                        {key 'ratio': entry 1 '33' is not a whole number*}
    ratio-total        {fingers 32 ratio {4 4}}            {key 'ratio': asks for 288 fingers, more than 256}
    dummies-many       {dummies 3}                         {key 'dummies': 3 is outside 0 to 2}
    dummies-negative   {dummies -1}                        {key 'dummies': -1 is outside 0 to 2}
    style              {style common}                      {key 'style': 'common' is not one of: centroid, interdigitated}
    ring-kind          {ring deep}                         {key 'ring': 'deep' is not one of: none, ptap, ntap}
    ring-nmos-ntap     {type nmos ring ntap}               {key 'ring': 'ntap' does not tie the bulk of nmos devices*}
    ring-pmos-ptap     {type pmos ring ptap}               {key 'ring': 'ptap' does not tie the bulk of pmos devices*}
}
foreach {name params pattern} $cases {
    test mirror-bad-$name "a bad dict stops the build and writes nothing" -body {
        bad_dict mirror mirror_bad $params
    } -match glob -result "mirror: $pattern"
}

test mirror-limits-inside {sizes at the kit's limits build} -body {
    set cells {}
    foreach {name params} {
        nmos {type nmos w 0.3 l 0.45 fingers 2 ratio {1} dummies 0 style interdigitated}
        pmos {type pmos w 10.0 l 0.4 fingers 2 ratio {1} dummies 0}
    } {
        lappend cells [elaprim::mirror mirror_limit_$name $params]
    }
    lmap cell $cells {lmap path [views_of $cell] {file exists $path}}
} -result {{1 1 1 1} {1 1 1 1}}

# the sets
test mirror-set-count {at least eight sets of each style} -body {
    set styles [dict create centroid 0 interdigitated 0]
    foreach cell [elaprim::cells mirror] {
        set params [elaprim::params mirror [elaprim::mirror_spec] \
            [lindex [dict get $elaprim::sets $cell] 1]]
        dict incr styles [dict get $params style]
    }
    list [expr {[dict get $styles centroid] >= 8}] [expr {[dict get $styles interdigitated] >= 8}]
} -result {1 1}

# Reads the instances of a written layout: name to the centre of its box, um.
proc mirror_instances {cell} {
    set channel [open [file join $elaprim::build mag $cell.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set centres [dict create]
    foreach line $lines {
        if {[regexp {^use \S+ +(\S+)$} $line -> name]} {
            continue
        }
        if {[regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> a b c d e f]} {
            set transform [list $a $b $c $d $e $f]
            continue
        }
        if {[regexp {^box (\S+) (\S+) (\S+) (\S+)$} $line -> x0 y0 x1 y1]} {
            lassign $transform a b c d e f
            set mx [expr {($x0 + $x1) / 2.0}]
            set my [expr {($y0 + $y1) / 2.0}]
            dict set centres $name [list [expr {($a * $mx + $b * $my + $c) * 0.005}] \
                                         [expr {($d * $mx + $e * $my + $f) * 0.005}]]
        }
    }
    return $centres
}

# Magic writes no line for an empty property, so an absent key reads as empty.
proc mirror_property {cell key} {
    set channel [open [file join $elaprim::build mag $cell.mag]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^string $key (.*)\$" $text -> value]} {
        return {}
    }
    return $value
}

# Offsets of each group's centroid from the array's centre, um; the array
# box is taken from the instance centres, as every instance has one size.
proc mirror_offsets {cell} {
    set centres [mirror_instances $cell]
    set array [mirror_property $cell elaprim_array]
    set xs [lmap name $array {lindex [dict get $centres $name] 0}]
    set ys [lmap name $array {lindex [dict get $centres $name] 1}]
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set offsets {}
    foreach group [mirror_property $cell elaprim_groups] {
        lassign $group branch names
        set sx 0.0
        set sy 0.0
        foreach name $names {
            lassign [dict get $centres $name] x y
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
        }
        lappend offsets $branch [expr {$sx / [llength $names] - $cx}] \
            [expr {$sy / [llength $names] - $cy}]
    }
    return $offsets
}

foreach cell [elaprim::cells mirror] {
    set params [elaprim::params mirror [elaprim::mirror_spec] \
        [lindex [dict get $elaprim::sets $cell] 1]]
    set counts [elaprim::mirror_branches $params]
    set rows [expr {[dict get $params style] eq "centroid" ? 2 : 1}]
    set devices [expr {[tcl::mathop::+ {*}$counts] + 2 * $rows * [dict get $params dummies]}]

    test mirror-views-$cell "$cell writes its four views" -body {
        elaprim::build $cell
        lmap path [views_of $cell] {file exists $path}
    } -result {1 1 1 1}

    test mirror-ports-$cell "subcircuit ports of $cell follow the layout labels" -body {
        expr {[subcircuit_ports $cell] eq [join [layout_ports $cell]]}
    } -result 1

    set ports in
    for {set output 1} {$output <= [llength [dict get $params ratio]]} {incr output} {
        lappend ports out$output
    }
    lappend ports s b

    test mirror-port-names-$cell "$cell has in, an output per ratio, s and b" -body {
        subcircuit_ports $cell
    } -result [join $ports]

    test mirror-instances-$cell "$cell repeats kit instances, one per finger, without m=" -body {
        set channel [open [file join $elaprim::build spice $cell.spice]]
        set text [read $channel]
        close $channel
        list [regexp {m=} $text] [llength [regexp -all -inline -line {^X\S+ .* sg13_hv_} $text]] \
            [llength [dict keys [mirror_instances $cell]]]
    } -result [list 0 $devices $devices]

    test mirror-fingers-$cell "each branch of $cell holds its fingers" -body {
        lmap group [mirror_property $cell elaprim_groups] {llength [lindex $group 1]}
    } -result $counts

    test mirror-centroid-$cell "every branch of $cell has its centroid at the array centre" -body {
        set far {}
        foreach {branch dx dy} [mirror_offsets $cell] {
            if {abs($dx) > 0.005 || abs($dy) > 0.005} {
                lappend far $branch
            }
        }
        set far
    } -result {}

    test mirror-ring-$cell "$cell records the ring its dict asks for" -body {
        set rings [mirror_property $cell elaprim_rings]
        expr {[dict get $params ring] eq "none" ? [llength $rings] == 0 :
              [lrange [lindex $rings 0] 0 1] eq [list [dict get $params ring] b]}
    } -result 1
}

# tap strips of ring-less sets
foreach {cell type strips} {
    mirror_cc_n8          nmos 1
    mirror_cc_p2_minimum  pmos 1
    mirror_cc_n2_latchup  nmos 2
    mirror_cc_p8_latchup  pmos 2
} {
    test mirror-strips-$cell "$cell is tied by $strips tap strips" -body {
        tap_strips $cell $type
    } -result $strips
}

# finger order
test mirror-rows-palindrome {one row is a palindrome with the odd finger in the middle} -body {
    elaprim::mirror_rows interdigitated {3 6}
} -result {{1 0 1 1 0 1 1 0 1}}

test mirror-rows-centroid {the second row is the first reversed, half of each branch in each} -body {
    set rows [elaprim::mirror_rows centroid {2 4 8}]
    list [lindex $rows 0] [expr {[lindex $rows 1] eq [lreverse [lindex $rows 0]]}]
} -result {{2 1 2 0 2 1 2} 1}

test mirror-rows-two-odd {two odd branches share the middle, as near the centre as they go} -body {
    elaprim::mirror_rows interdigitated {1 3}
} -result {{1 0 1 1}}

test mirror-two-odd-refused {two branches with odd finger counts cannot both be centred} -body {
    bad_dict mirror mirror_two_odd {fingers 1 ratio {3} dummies 1 style interdigitated}
} -match glob -result {mirror: key 'ratio': gives 2 branches an odd finger count (1, 3)*}

cleanupTests
