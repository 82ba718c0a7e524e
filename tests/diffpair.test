package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

namespace eval diffpair_test {
    variable bad 0
}

# views written for a cell
proc diffpair_test::views {cell} {
    set found {}
    foreach {folder extension} {mag mag gds gds spice spice xschem sym} {
        if {[file exists [file join $elaprim::build $folder $cell.$extension]]} {
            lappend found $folder
        }
    }
    return $found
}

# refused build and its leftovers
proc diffpair_test::refuse {params} {
    variable bad
    set cell diffpair_bad_[incr bad]
    if {![catch {elaprim::diffpair $cell $params} message]} {
        return [list built [views $cell]]
    }
    set leftovers [glob -nocomplain -directory $elaprim::build */$cell.* tmp/$cell]
    return [list $message $leftovers]
}

proc diffpair_test::contents {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc diffpair_test::subckt_ports {cell} {
    set text [contents [file join $elaprim::build spice $cell.spice]]
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        error "no .subckt line in $cell.spice"
    }
    return $ports
}

# mag port labels by number
proc diffpair_test::mag_ports {cell} {
    set lines [split [contents [file join $elaprim::build mag $cell.mag]] \n]
    set ports {}
    foreach line $lines next [lrange $lines 1 end] {
        if {[regexp {^[rf]label \S+ .* (\S+)$} $line -> name]
            && [regexp {^port (\d+) } $next -> number]} {
            lappend ports [list $number $name]
        }
    }
    return [lmap p [lsort -integer -index 0 $ports] {lindex $p 1}]
}

proc diffpair_test::symbol_ports {cell} {
    set text [contents [file join $elaprim::build xschem $cell.sym]]
    set ports {}
    foreach {- name number} [regexp -all -inline {name=(\S+) dir=\S+ sim_pinnumber=(\d+)} $text] {
        lappend ports [list $number $name]
    }
    return [lmap p [lsort -integer -index 0 $ports] {lindex $p 1}]
}

# group centroid offsets, um
proc diffpair_test::centroid_offsets {cell} {
    load $cell
    set boxes [dict create]
    foreach instance [cellname property $cell elaprim_array] {
        select clear
        select cell $instance
        dict set boxes $instance [select bbox]
    }
    select clear
    set all [dict values $boxes]
    set cx [expr {([tcl::mathfunc::min {*}[lmap b $all {lindex $b 0}]]
                 + [tcl::mathfunc::max {*}[lmap b $all {lindex $b 2}]]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}[lmap b $all {lindex $b 1}]]
                 + [tcl::mathfunc::max {*}[lmap b $all {lindex $b 3}]]) / 2.0}]
    set result {}
    foreach group [cellname property $cell elaprim_groups] {
        lassign $group name instances
        set sx 0.0
        set sy 0.0
        foreach instance $instances {
            lassign [dict get $boxes $instance] x0 y0 x1 y1
            set sx [expr {$sx + ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + ($y0 + $y1) / 2.0}]
        }
        set n [llength $instances]
        lappend result $name [format %.4f [expr {$sx / $n - $cx}]] [format %.4f [expr {$sy / $n - $cy}]]
    }
    return $result
}

# bad dicts

test diffpair-unknown-key {an unknown key stops the build and writes no view} -body {
    diffpair_test::refuse {type nmos colour red}
} -match glob -result {{diffpair: key 'colour': unknown key*} {}}

test diffpair-garbled-dict {a list that is no dict stops the build} -body {
    diffpair_test::refuse {type nmos w}
} -match glob -result {{diffpair: key 'dict': *} {}}

foreach {name params key} {
    type-unknown    {type jfet}                         type
    w-below         {w 0.345}                           w
    w-above         {w 10.005}                          w
    w-off-grid      {w 1.002}                           w
    w-not-number    {w wide}                            w
    l-below-nmos    {type nmos l 0.445}                 l
    l-below-pmos    {type pmos l 0.395}                 l
    l-above         {l 10.005}                          l
    fingers-below   {fingers 1}                         fingers
    fingers-odd     {fingers 3}                         fingers
    fingers-above   {fingers 18}                        fingers
    fingers-part    {fingers 2.5}                       fingers
    dummies-below   {dummies -1}                        dummies
    dummies-above   {dummies 3}                         dummies
    tail-unknown    {tail both}                         tail
    ring-unknown    {ring nwell}                        ring
    ring-ntap-nmos  {type nmos ring ntap}               ring
    ring-ptap-pmos  {type pmos ring ptap}               ring
} {
    test diffpair-bad-$name "$params stops the build at key $key and writes no view" -body {
        diffpair_test::refuse $params
    } -match glob -result [list "diffpair: key '$key': *" {}]
}

# limits just inside

test diffpair-nmos-l-limit {an nmos at l 0.45 um builds} -body {
    elaprim::diffpair diffpair_edge_nmos {type nmos w 0.35 l 0.45 fingers 2 dummies 0}
    diffpair_test::views diffpair_edge_nmos
} -result {mag gds spice xschem}

test diffpair-pmos-l-limit {a pmos at l 0.4 um builds} -body {
    elaprim::diffpair diffpair_edge_pmos {type pmos w 0.35 l 0.4 fingers 2 dummies 0}
    diffpair_test::views diffpair_edge_pmos
} -result {mag gds spice xschem}

test diffpair-fingers-limit {sixteen fingers per device with two dummies at each end build} -body {
    elaprim::diffpair diffpair_edge_fingers {w 0.35 l 0.45 fingers 16 dummies 2 ring ptap}
    list [diffpair_test::views diffpair_edge_fingers] \
        [llength [cellname property diffpair_edge_fingers elaprim_array]]
} -result {{mag gds spice xschem} 40}

# test helpers

test diffpair-centroid-detects {a finger moved by 10 nm puts its group off the centre} -body {
    elaprim::diffpair diffpair_shifted {fingers 2 dummies 1}
    load diffpair_shifted
    select clear
    select cell a1
    move e 0.01um
    select clear
    set worst 0.0
    foreach {name dx dy} [diffpair_test::centroid_offsets diffpair_shifted] {
        set worst [expr {max($worst, abs($dx), abs($dy))}]
    }
    expr {$worst > 0.004}
} -result 1

test diffpair-port-order-detects {port labels are read in port number order} -setup {
    set path [file join $elaprim::build mag diffpair_labels.mag]
    set channel [open $path w]
    puts $channel "<< labels >>\nrlabel metal3 0 0 10 10 0 gb\nport 2 nsew default input"
    puts $channel "rlabel metal3 0 0 10 10 0 ga\nport 1 nsew default input\n<< end >>"
    close $channel
} -body {
    diffpair_test::mag_ports diffpair_labels
} -cleanup {
    file delete $path
} -result {ga gb}

test diffpair-port-order-missing {a missing layout stops the port check} -body {
    diffpair_test::mag_ports diffpair_never_built
} -returnCodes error -match glob -result {couldn't open*}

# parameter sets

test diffpair-set-count {cells/diffpair.tcl holds at least eight sets} -body {
    expr {[llength [elaprim::cells diffpair]] >= 8}
} -result 1

foreach cell [elaprim::cells diffpair] {
    test diffpair-build-$cell "$cell builds and writes its four views" -body {
        elaprim::build $cell
        diffpair_test::views $cell
    } -result {mag gds spice xschem}

    test diffpair-ports-$cell "$cell has its ports in subcircuit order on the layout and symbol" -body {
        set params [dict get [cellname property $cell elaprim_dict]]
        set ports [expr {[dict get $params tail] eq "shared"
                         ? {da ga db gb s b} : {da ga sa db gb sb b}}]
        list [expr {[diffpair_test::subckt_ports $cell] eq $ports}] \
             [expr {[diffpair_test::mag_ports $cell] eq $ports}] \
             [expr {[diffpair_test::symbol_ports $cell] eq $ports}]
    } -result {1 1 1}

    test diffpair-instances-$cell "$cell repeats one kit instance per finger, with no m=" -body {
        set params [cellname property $cell elaprim_dict]
        set text [diffpair_test::contents [file join $elaprim::build spice $cell.spice]]
        list [regexp -all -line {^X\S+ .* sg13_hv_[np]mos w=\S+ l=\S+ ng=1$} $text] \
             [regexp {\sm=} $text] \
             [expr {2 * [dict get $params fingers] + 4 * [dict get $params dummies]}]
    } -match regexp -result {^(\d+) 0 \1$}

    test diffpair-groups-$cell "$cell names groups a and b of fingers each" -body {
        set params [cellname property $cell elaprim_dict]
        set groups [cellname property $cell elaprim_groups]
        list [lmap g $groups {lindex $g 0}] \
             [expr {[llength [lindex $groups 0 1]] == [dict get $params fingers]}] \
             [expr {[llength [lindex $groups 1 1]] == [dict get $params fingers]}] \
             [cellname property $cell elaprim_generator]
    } -result {{a b} 1 1 diffpair}

    set asked [dict merge {ring none} [lindex [dict get $elaprim::sets $cell] 1]]
    test diffpair-rings-$cell "$cell has a ring exactly where its dict asks for one" -body {
        # Magic keeps no property of empty value, so a cell without a ring
        # has none
        if {[catch {cellname property $cell elaprim_rings} rings]} {
            set rings {}
        }
        if {[llength $rings]} {
            lrange [lindex $rings 0] 0 1
        } else {
            return none
        }
    } -result [expr {[dict get $asked ring] eq "none" ? "none" : [list [dict get $asked ring] b]}]

    test diffpair-centroid-$cell "$cell has both centroids within 5 nm of the array centre" -body {
        set worst 0.0
        foreach {name dx dy} [diffpair_test::centroid_offsets $cell] {
            set worst [expr {max($worst, abs($dx), abs($dy))}]
        }
        expr {$worst <= 0.005}
    } -result 1
}

# tap bars of ring-less sets
foreach {cell type bars} {
    diffpair_six_n          nmos 1
    diffpair_min_p          pmos 1
    diffpair_latchup_nmos   nmos 2
    diffpair_latchup_pmos   pmos 2
} {
    test diffpair-bars-$cell "$cell is tied by $bars tap bars" -body {
        tap_strips $cell $type
    } -result $bars
}

cleanupTests
