package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# bad keys and values
set cases {
    unknown-key      {colour red}                             {key 'colour': unknown key*}
    not-a-dict       {unit}                                   {key 'dict': *}
    unit-three       {unit {6 6 6}}                           {key 'unit': '6 6 6' is not a pair {w l}}
    unit-below       {unit {1.99 6.6}}                        {key 'unit w': 1.99 um is outside 2 to 30 um}
    unit-past        {unit {6.6 30.01}}                       {key 'unit l': 30.01 um is outside 2 to 30 um}
    unit-off-grid    {unit {6.602 6.6}}                       {key 'unit w': 6.602 um is off the 5 nm grid}
    unit-odd-step    {unit {6.6 6.595}}                       {key 'unit l': 6.595 um is not on the 10 nm grid*}
    unit-text        {unit {wide 6.6}}                        {key 'unit w': 'wide' is not a length in um}
    groups-none      {groups {}}                              {key 'groups': gives 0 groups, not 1 to 8}
    groups-nine      {groups {2 2 2 2 2 2 2 2 2}}             {key 'groups': gives 9 groups, not 1 to 8}
    groups-zero      {groups {2 0}}                           {key 'groups': group 2 has count '0'*}
    groups-past      {groups {201}}                           {key 'groups': group 1 has count '201'*}
    groups-text      {groups {2 two}}                         {key 'groups': group 2 has count 'two'*}
    groups-two-odd   {groups {3 2 5}}                         {key 'groups': groups 1, 3 have odd counts*}
    groups-too-many  {groups {200 200} trim {{{2 2 2}} {}}}   {key 'groups': 402 units and trim units are more than 400}
    dummies-two      {dummies 2}                              {key 'dummies': 2 is outside 0 to 1}
    bottom-value     {groups {2 2} bottom {n x}}              {key 'bottom': 'x' is not p or n}
    bottom-short     {groups {2 2} bottom {n}}                {key 'bottom': gives 1 sides for 2 groups}
    trim-short       {groups {2 2} trim {{}}}                 {key 'trim': gives 1 entries for 2 groups}
    trim-pair        {groups {2} trim {{{2 2}}}}              {key 'trim': group 1 has '2 2', not {w l count}}
    trim-odd         {groups {2} trim {{{2 2 3}}}}            {key 'trim': group 1 has an odd count 3*}
    trim-one         {groups {2} trim {{{2 2 1}}}}            {key 'trim': group 1 has count '1'*}
    trim-many        {groups {2} trim {{{2 2 42}}}}           {key 'trim': group 1 has count '42'*}
    trim-wide        {unit {4 4} groups {2} trim {{{4.01 2 2}}}}  {key 'trim': 4.01 um is outside 2 to 4 um}
    trim-long        {unit {4 4} groups {2} trim {{{2 4.01 2}}}}  {key 'trim': 4.01 um is outside 2 to 4 um}
    trim-below       {groups {2} trim {{{1.99 2 2}}}}         {key 'trim': 1.99 um is outside 2 to 6.6 um}
    trim-odd-step    {groups {2} trim {{{2.005 2 2}}}}        {key 'trim': 2.005 um is not on the 10 nm grid*}
    ring             {ring ntap}                              {key 'ring': 'ntap' is not one of: none, ptap}
    rows-divide      {groups {4 4} rows 3}                    {key 'rows': 3 rows do not divide the 4 units of group 1}
    rows-odd         {groups {2 2} rows 2}                    {key 'rows': 2 rows leave groups 1, 2 with an odd number of columns*}
    rows-past        {rows 41}                                {key 'rows': 41 is outside 0 to 40}
}

# an open brace that a Tcl list cannot hold
set brace "\{"
lappend cases groups-garbled [list groups "${brace}2 3"] "key 'groups': '${brace}2 3' is not a Tcl list"
lappend cases trim-garbled [list groups 2 trim [list "${brace}2 2 2"]] \
    "key 'trim': group 1 has '${brace}2 2 2', not a list*"

foreach {name params pattern} $cases {
    test caparray-bad-$name "a bad dict stops the build and writes nothing" -body {
        bad_dict caparray caparray_bad $params
    } -match glob -result "caparray: $pattern"
}

# limits that build
foreach {name params} {
    unit-least      {unit {2 2} groups {2} dummies 0}
    unit-most       {unit {30 30} groups {1} dummies 0}
    groups-eight    {unit {2 2} groups {2 2 2 2 2 2 2 2} dummies 0}
    groups-400      {unit {2 2} groups {200 200} dummies 0}
    trim-as-unit    {unit {4 4} groups {2} trim {{{4 4 2}}} dummies 0}
    trim-least      {unit {4 4} groups {2} trim {{{2 2 2}}} dummies 0}
    rows-given      {unit {2 2} groups {4 2} rows 2 dummies 0}
} {
    test caparray-limit-$name "a value at its limit builds" -body {
        elaprim::caparray caparray_limit $params
        lmap path [views_of caparray_limit] {file exists $path}
    } -result {1 1 1 1}
}

# the sets
test caparray-sets "at least eight sets" -body {
    expr {[llength [elaprim::cells caparray]] >= 8}
} -result 1

# text of a property as the written layout holds it
proc caparray_property {cell key} {
    set channel [open [file join $elaprim::build mag $cell.mag]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^string $key (.*)\$" $text -> value]} {
        return "no $key"
    }
    return $value
}

# Centroids from the instances' boxes in the written layout, as the layout
# check takes them; returns the offsets over 5 nm, one entry per group.
proc caparray_offsets {cell} {
    set channel [open [file join $elaprim::build mag $cell.mag]]
    set text [read $channel]
    close $channel
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> a b]} {
        set unit [expr {0.01 * $a / $b}]
    }
    set centres [dict create]
    foreach {-> name a b c d e f x0 y0 x1 y1} [regexp -all -inline -line \
        {^use \S+ +(\S+)\n(?:.*\n)??transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\nbox (\S+) (\S+) (\S+) (\S+)$} $text] {
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        dict set centres $name [list [expr {($a * $x + $b * $y + $c) * $unit}] \
                                     [expr {($d * $x + $e * $y + $f) * $unit}] \
                                     [expr {abs($a * ($x1 - $x0)) * $unit}] \
                                     [expr {abs($e * ($y1 - $y0)) * $unit}]]
    }
    set array [caparray_property $cell elaprim_array]
    set first 1
    foreach name $array {
        lassign [dict get $centres $name] x y w h
        set box [list [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]]
        if {$first} {
            lassign $box a0 b0 a1 b1
            set first 0
        }
        lassign $box x0 y0 x1 y1
        set a0 [expr {min($a0, $x0)}]
        set b0 [expr {min($b0, $y0)}]
        set a1 [expr {max($a1, $x1)}]
        set b1 [expr {max($b1, $y1)}]
    }
    set cx [expr {($a0 + $a1) / 2.0}]
    set cy [expr {($b0 + $b1) / 2.0}]
    set result {}
    foreach group [caparray_property $cell elaprim_groups] {
        lassign $group label names
        set sx 0.0
        set sy 0.0
        foreach name $names {
            lassign [dict get $centres $name] x y
            set sx [expr {$sx + $x - $cx}]
            set sy [expr {$sy + $y - $cy}]
        }
        set dx [expr {$sx / [llength $names]}]
        set dy [expr {$sy / [llength $names]}]
        if {abs($dx) > 0.005 || abs($dy) > 0.005} {
            lappend result "$label off by $dx, $dy um"
        }
    }
    return $result
}

# instance lines of the subcircuit, as {name top bottom}
proc caparray_instances {cell} {
    set channel [open [file join $elaprim::build spice $cell.spice]]
    set text [read $channel]
    close $channel
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^X(\S+) (\S+) (\S+) cap_cmim } $line -> name top bottom]} {
            lappend result [list $name $top $bottom]
        }
    }
    return $result
}

foreach cell [elaprim::cells caparray] {
    test caparray-views-$cell "$cell builds and writes four views" -body {
        foreach path [views_of $cell] {
            file delete $path
        }
        elaprim::build $cell
        lmap path [views_of $cell] {file exists $path}
    } -result {1 1 1 1}

    test caparray-ports-$cell "$cell: subcircuit ports in the order of the layout's labels" -body {
        expr {[subcircuit_ports $cell] eq [join [layout_ports $cell]]}
    } -result 1

    test caparray-centroid-$cell "$cell: every group's centroid at the array centre" -body {
        caparray_offsets $cell
    } -result {}

    test caparray-dummies-$cell "$cell: every dummy has both plates on sub" -body {
        set wrong {}
        foreach entry [caparray_instances $cell] {
            lassign $entry name top bottom
            if {[string match d* $name] && "$top $bottom" ne "sub sub"} {
                lappend wrong $name
            }
        }
        set wrong
    } -result {}
}

test caparray-centroid-shifted "a unit moved by 0.1 um puts its group off the centre" -body {
    set channel [open [file join $elaprim::build mag caparray_ratio.mag]]
    set text [read $channel]
    close $channel
    regexp -line {^use \S+ +u4\n.*\ntransform 1 0 (\S+) } $text -> x
    set moved [regsub -line "^(use \\S+ +u4\n.*\ntransform 1 0 )$x " $text "\\1[expr {$x + 10}] "]
    set channel [open [file join $elaprim::build mag caparray_shifted.mag] w]
    puts -nonewline $channel $moved
    close $channel
    caparray_offsets caparray_shifted
} -cleanup {
    file delete [file join $elaprim::build mag caparray_shifted.mag]
} -match glob -result {{p1 off by 0.01666* um}}

# group sizes and plate sides
test caparray-trim-group "trim units belong to their group" -body {
    lmap group [caparray_property caparray_trim elaprim_groups] {
        llength [lindex $group 1]
    }
} -result {6 8}

test caparray-bottom-p "a group whose bottom plate faces p has its top plate on n" -body {
    lsort -unique [lmap entry [caparray_instances caparray_sides] {
        lassign $entry name top bottom
        if {[string match d* $name]} continue
        list $top $bottom
    }]
} -result {{n1 p1} {n3 p3} {p2 n2} {p4 n4}}

# Magic writes no line for a property whose value is empty
test caparray-no-ring "a cell without a ring holds no ring in elaprim_rings" -body {
    caparray_property caparray_ratio elaprim_rings
} -result {no elaprim_rings}

test caparray-ring "a cell with a ring names it in elaprim_rings" -body {
    lindex [caparray_property caparray_osc elaprim_rings] 0 0
} -result ptap

# The kit's model gives one cap_cmim 1.5 fF/um2 of area and 2 x 40 aF/um of
# perimeter (cap_carea and CJSW of cmim_core at tt). By hand, a 6.6 um unit
# is 1.5 * 6.6 * 6.6 + 0.08 * 13.2 = 65.34 + 1.056 = 66.396 fF, which ngspice
# also gives for one cap_cmim w=6.6u l=6.6u at 6 MHz, and a 4.68 um trim unit
# is 32.8536 + 0.7488 = 33.6024 fF.
test caparray-unit-value "one unit as the kit's model computes it" -body {
    format %.3f [elaprim::cap_value 6.6 6.6]
} -result 66.396

test caparray-osc-nominal "the oscillator's arms, ten units and eight units with two trim units" -body {
    caparray_property caparray_osc elaprim_nominal
} -result {663.960 598.373 663.960 598.373}

cleanupTests
