# Run from the project's root after a change to the cases, and commit the
# .mag files that it writes:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/check_cases.tcl

set status 1
if {[catch {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set folder [file join $root tests cases]
    lappend auto_path [file join $root lib]
    package require elaprim
    addpath $folder

    proc save_case {cell properties} {
        global folder
        load $cell
        select top cell
        dict for {key value} $properties {
            property $key $value
        }
        set here [pwd]
        cd $folder
        try {
            save $cell
        } finally {
            cd $here
        }
        # Magic writes the folder it read a child from into the use line;
        # drop it, so that the case reads its children from beside itself
        # in any copy of the tree
        set path [file join $folder $cell.mag]
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub -all -line {^(use \S+ +\S+) .*$} $text {\1} text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # unit and edge cells
    elaprim::begin check_unit
    elaprim::rect metal1 0 0 1 2
    save_case check_unit {}
    elaprim::begin check_edge
    elaprim::rect metal1 0 0 1 3
    save_case check_edge {}

    # ring cases: a ptap ring of 0.6 um around {0 0 6 4}
    set inner {0 0 6 4}
    set ring_dict {kind ptap inner {0 0 6 4} width 0.6 gap none}
    set ring_properties [dict create elaprim_generator guardring elaprim_dict $ring_dict \
        elaprim_rings [list [list ptap sub {*}$inner 0.6]]]

    proc ring_case {cell {kind ptap}} {
        elaprim::begin $cell
        elaprim::ring_draw $kind 0 0 6 4 0.6 [dict get {ptap sub ntap well} $kind]
    }

    proc wipe {types x0 y0 x1 y1} {
        box {*}[elaprim::coords $x0 $y0 $x1 $y1]
        erase $types
    }

    ring_case check_ring_closed
    save_case check_ring_closed $ring_properties

    ring_case check_ring_ntap ntap
    save_case check_ring_ntap [dict create elaprim_generator guardring \
        elaprim_dict {kind ntap inner {0 0 6 4} width 0.6 gap none} \
        elaprim_rings [list [list ntap well {*}$inner 0.6]]]

    # 5 nm cut through the right side
    ring_case check_ring_gap
    elaprim::ring_cut ptap {*}$inner 0.6 0.005
    save_case check_ring_gap $ring_properties

    # the same cut, leaving 5 nm of every layer at the outer edge
    ring_case check_ring_bridge
    wipe ptap,ptapc,metal1 5.9 1.9975 6.595 2.0025
    save_case check_ring_bridge $ring_properties

    # top right corner gone in every layer
    ring_case check_ring_corner
    wipe ptap,ptapc,metal1 5.9 3.9 6.8 4.8
    save_case check_ring_corner $ring_properties

    # left side without contact, diffusion and metal1 kept
    ring_case check_ring_no_contact
    wipe ptapc -0.6 1 0 3
    elaprim::rect ptap -0.6 1 0 3
    elaprim::rect metal1 -0.6 1 0 3
    save_case check_ring_no_contact $ring_properties

    # bottom side without diffusion, metal1 kept
    ring_case check_ring_no_diffusion
    wipe ptap,ptapc 2 -0.8 4 0.1
    elaprim::rect metal1 2 -0.65 4 0.05
    save_case check_ring_no_diffusion $ring_properties

    # top side without metal1, diffusion kept
    ring_case check_ring_no_metal
    wipe ptapc,metal1 2 3.95 4 4.65
    elaprim::rect ptap 2 3.9 4 4.7
    save_case check_ring_no_metal $ring_properties

    # notch from the inner edge halfway across the right side
    ring_case check_ring_notch
    wipe ptap,ptapc,metal1 5.9 1.5 6.3 2
    save_case check_ring_notch $ring_properties

    # notches from both edges that meet only at a point
    ring_case check_ring_point
    wipe ptap,ptapc,metal1 5.9 1.5 6.3 2
    wipe ptap,ptapc,metal1 6.3 2 6.8 2.5
    save_case check_ring_point $ring_properties

    # the same notches 5 nm apart
    ring_case check_ring_apart
    wipe ptap,ptapc,metal1 5.9 1.5 6.3 2
    wipe ptap,ptapc,metal1 6.3 2.005 6.8 2.5
    save_case check_ring_apart $ring_properties

    # property says ntap over a ptap ring
    ring_case check_ring_kind
    save_case check_ring_kind [dict create elaprim_generator guardring \
        elaprim_dict {kind ntap inner {0 0 6 4} width 0.6 gap none} \
        elaprim_rings [list [list ntap sub {*}$inner 0.6]]]

    # guardring cell without elaprim_rings
    ring_case check_ring_missing
    save_case check_ring_missing [dict create elaprim_generator guardring elaprim_dict $ring_dict]

    # dict that is not a dict
    ring_case check_ring_bad_dict
    save_case check_ring_bad_dict [dict replace $ring_properties elaprim_dict {kind}]

    # garbled ring entry
    ring_case check_ring_garbled
    save_case check_ring_garbled [dict create elaprim_generator guardring elaprim_dict $ring_dict \
        elaprim_rings {{ptap sub 0 0 6}}]

    # Centroid cases: units u1 to u4 at x 2, 4, 6, 8 between two taller
    # edge cells at x 0 and 10, so that moving a unit leaves the array box.
    # Groups a {u1 u4} and b {u2 u3} are centred at x 5.5 um, y 1 um.
    proc unit_case {cell {moves {}}} {
        elaprim::begin $cell
        set places [dict create e1 {check_edge 0 -0.5} u1 {check_unit 2 0} u2 {check_unit 4 0} \
            u3 {check_unit 6 0} u4 {check_unit 8 0} e2 {check_edge 10 -0.5}]
        dict for {name place} $places {
            lassign $place child x y
            if {[dict exists $moves $name]} {
                lassign [dict get $moves $name] dx dy
                set x [expr {$x + $dx}]
                set y [expr {$y + $dy}]
            }
            box {*}[elaprim::coords $x $y $x $y]
            getcell $child
            identify $name
        }
    }
    set array {e1 u1 u2 u3 u4 e2}
    set unit_dict {units {{rppd 2} {rppd 2}} ring none}
    set unit_properties [dict create elaprim_generator resarray elaprim_dict $unit_dict \
        elaprim_groups {{a {u1 u4}} {b {u2 u3}}} elaprim_array $array]

    unit_case check_centroid_aligned
    save_case check_centroid_aligned $unit_properties

    # group b off by 5 nm, at the limit, in x and in y
    unit_case check_centroid_limit_x {u2 {0.01 0}}
    save_case check_centroid_limit_x $unit_properties
    unit_case check_centroid_limit_y {u3 {0 -0.01}}
    save_case check_centroid_limit_y $unit_properties

    # group b off by 7.5 nm, just past the limit, each way
    unit_case check_centroid_past_x {u2 {0.015 0}}
    save_case check_centroid_past_x $unit_properties
    unit_case check_centroid_past_minus_x {u3 {-0.015 0}}
    save_case check_centroid_past_minus_x $unit_properties
    unit_case check_centroid_past_y {u3 {0 0.015}}
    save_case check_centroid_past_y $unit_properties

    # group a off, first in the list and then second
    unit_case check_centroid_first {u1 {0.015 0}}
    save_case check_centroid_first $unit_properties
    unit_case check_centroid_second {u1 {0.015 0}}
    save_case check_centroid_second [dict replace $unit_properties \
        elaprim_groups {{b {u2 u3}} {a {u1 u4}}}]

    # two units of different groups swapped
    unit_case check_centroid_swap
    save_case check_centroid_swap [dict replace $unit_properties \
        elaprim_groups {{a {u2 u4}} {b {u1 u3}}}]

    # garbled and missing properties
    unit_case check_centroid_unknown
    save_case check_centroid_unknown [dict replace $unit_properties \
        elaprim_groups {{a {u1 u4}} {b {u2 u9}}}]
    unit_case check_centroid_bad_entry
    save_case check_centroid_bad_entry [dict replace $unit_properties \
        elaprim_groups {{a {u1 u4}} {b}}]
    unit_case check_centroid_bad_array
    save_case check_centroid_bad_array [dict replace $unit_properties \
        elaprim_array {e1 u1 u2 u3 u4 e3}]
    unit_case check_centroid_no_groups
    save_case check_centroid_no_groups [dict remove $unit_properties elaprim_groups]
    unit_case check_centroid_no_array
    save_case check_centroid_no_array [dict remove $unit_properties elaprim_array]

    # the dict asks for a ring that the cell lacks
    unit_case check_ring_asked
    save_case check_ring_asked [dict replace $unit_properties \
        elaprim_dict {units {{rppd 2} {rppd 2}} ring ptap}]

    # generator without a rule
    unit_case check_unknown_generator
    save_case check_unknown_generator [dict replace $unit_properties elaprim_generator widget]

    # files that are not layouts
    set channel [open [file join $folder check_garbled.mag] w]
    puts $channel "this is not a layout"
    close $channel
    set channel [open [file join $folder check_ring_closed.mag]]
    set lines [lrange [split [read $channel] \n] 0 9]
    close $channel
    set channel [open [file join $folder check_truncated.mag] w]
    puts $channel [join $lines \n]
    close $channel
    set status 0
} message]} {
    puts stderr "check_cases: $message"
}
exit $status
