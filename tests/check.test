package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# Runs lib/elaprim/check.tcl in its own Magic, with the environment given,
# and returns its exit status and the lines it printed, without the
# 'check-layout: ' prefix.
proc run_check {variables} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set; run the tests through make"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rcfile]} {
        error "no Magic start-up file $rcfile"
    }
    set script [file join $::root lib elaprim check.tcl]
    set saved [array get env]
    try {
        array set env $variables
        set failed [catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} \
                        output options]
    } finally {
        foreach name [dict keys $variables] {
            unset -nocomplain env($name)
        }
        array set env $saved
    }
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the check did not run: $output"
        }
        set status [lindex $code 2]
    }
    set lines {}
    foreach line [split $output \n] {
        if {[string match "check-layout: *" $line]} {
            lappend lines [string range $line 14 end]
        }
    }
    return [list $status $lines]
}

proc case {name} {
    return [file join $::root tests cases $name.mag]
}

# one case: exit status and the cell's lines, without the verdict line
proc check_case {name} {
    lassign [run_check [list ELAPRIM_LAYOUTS [case $name]]] status lines
    return [list $status [lrange $lines 0 end-1]]
}

# rings
set cases {
    check_ring_closed 0 {
        {check_ring_closed: pass, 1 ring closed, 0 groups aligned}
    }
    check_ring_ntap 0 {
        {check_ring_ntap: pass, 1 ring closed, 0 groups aligned}
    }
    check_ring_bridge 0 {
        {check_ring_bridge: pass, 1 ring closed, 0 groups aligned}
    }
    check_ring_notch 0 {
        {check_ring_notch: pass, 1 ring closed, 0 groups aligned}
    }
    check_ring_apart 0 {
        {check_ring_apart: pass, 1 ring closed, 0 groups aligned}
    }
    check_ring_gap 1 {
        {check_ring_gap: ring open: ptap ring 'sub' breaks in diffusion from (6.0000, 2.0000) to (6.6000, 2.0050) um}
        {check_ring_gap: ring open: ptap ring 'sub' breaks in contact from (6.0000, 2.0000) to (6.6000, 2.0050) um}
        {check_ring_gap: ring open: ptap ring 'sub' breaks in metal1 from (6.0000, 2.0000) to (6.6000, 2.0050) um}
        {check_ring_gap: FAIL, 3 findings}
    }
    check_ring_point 1 {
        {check_ring_point: ring open: ptap ring 'sub' breaks in diffusion from (6.0000, 1.5000) to (6.6000, 2.5000) um}
        {check_ring_point: ring open: ptap ring 'sub' breaks in contact from (6.0000, 1.5000) to (6.6000, 2.5000) um}
        {check_ring_point: ring open: ptap ring 'sub' breaks in metal1 from (6.0000, 1.5000) to (6.6000, 2.5000) um}
        {check_ring_point: FAIL, 3 findings}
    }
    check_ring_corner 1 {
        {check_ring_corner: ring open: ptap ring 'sub' breaks in diffusion from (5.9000, 4.0000) to (6.0000, 4.6000) um}
        {check_ring_corner: ring open: ptap ring 'sub' breaks in contact from (5.9000, 4.0000) to (6.0000, 4.6000) um}
        {check_ring_corner: ring open: ptap ring 'sub' breaks in metal1 from (5.9000, 4.0000) to (6.0000, 4.6000) um}
        {check_ring_corner: FAIL, 3 findings}
    }
    check_ring_no_contact 1 {
        {check_ring_no_contact: ring open: ptap ring 'sub' breaks in contact from (-0.6000, 1.0000) to (0.0000, 3.0000) um}
        {check_ring_no_contact: FAIL, 1 finding}
    }
    check_ring_no_diffusion 1 {
        {check_ring_no_diffusion: ring open: ptap ring 'sub' breaks in diffusion from (2.0000, -0.6000) to (4.0000, 0.0000) um}
        {check_ring_no_diffusion: ring open: ptap ring 'sub' breaks in contact from (2.0000, -0.6000) to (4.0000, 0.0000) um}
        {check_ring_no_diffusion: FAIL, 2 findings}
    }
    check_ring_no_metal 1 {
        {check_ring_no_metal: ring open: ptap ring 'sub' breaks in contact from (2.0000, 4.0000) to (4.0000, 4.6000) um}
        {check_ring_no_metal: ring open: ptap ring 'sub' breaks in metal1 from (2.0000, 4.0000) to (4.0000, 4.6000) um}
        {check_ring_no_metal: FAIL, 2 findings}
    }
    check_ring_kind 1 {
        {check_ring_kind: ring open: ntap ring 'sub' breaks in diffusion from (6.0000, 0.0000) to (6.6000, 4.0000) um}
        {check_ring_kind: ring open: ntap ring 'sub' breaks in contact from (6.0000, 0.0000) to (6.6000, 4.0000) um}
        {check_ring_kind: FAIL, 2 findings}
    }
    check_ring_missing 1 {
        {check_ring_missing: no ring: the dict asks for a ptap ring, and elaprim_rings holds none}
        {check_ring_missing: FAIL, 1 finding}
    }
    check_ring_asked 1 {
        {check_ring_asked: no ring: the dict asks for a ptap ring, and elaprim_rings holds none}
        {check_ring_asked: FAIL, 1 finding}
    }
    check_ring_bad_dict 1 {
        {check_ring_bad_dict: bad property: elaprim_dict is not a dict}
        {check_ring_bad_dict: FAIL, 1 finding}
    }
    check_ring_garbled 1 {
        {check_ring_garbled: bad property: elaprim_rings entry 'ptap sub 0 0 6' is not {kind label x0 y0 x1 y1 width}}
        {check_ring_garbled: FAIL, 1 finding}
    }
}
foreach {name status lines} $cases {
    test check-$name "layout check of $name" -body {
        check_case $name
    } -result [list $status [lrange $lines 0 end]]
}

# centroids
set cases {
    check_centroid_aligned 0 {
        {check_centroid_aligned: pass, 0 rings closed, 2 groups aligned}
    }
    check_centroid_limit_x 0 {
        {check_centroid_limit_x: pass, 0 rings closed, 2 groups aligned}
    }
    check_centroid_limit_y 0 {
        {check_centroid_limit_y: pass, 0 rings closed, 2 groups aligned}
    }
    check_centroid_past_x 1 {
        {check_centroid_past_x: centroid off: group 'b' at (5.5075, 1.0000) um, array centre at (5.5000, 1.0000) um, off by 7.5 nm in x and 0.0 nm in y (limit 5 nm)}
        {check_centroid_past_x: FAIL, 1 finding}
    }
    check_centroid_past_minus_x 1 {
        {check_centroid_past_minus_x: centroid off: group 'b' at (5.4925, 1.0000) um, array centre at (5.5000, 1.0000) um, off by -7.5 nm in x and 0.0 nm in y (limit 5 nm)}
        {check_centroid_past_minus_x: FAIL, 1 finding}
    }
    check_centroid_past_y 1 {
        {check_centroid_past_y: centroid off: group 'b' at (5.5000, 1.0075) um, array centre at (5.5000, 1.0000) um, off by 0.0 nm in x and 7.5 nm in y (limit 5 nm)}
        {check_centroid_past_y: FAIL, 1 finding}
    }
    check_centroid_first 1 {
        {check_centroid_first: centroid off: group 'a' at (5.5075, 1.0000) um, array centre at (5.5000, 1.0000) um, off by 7.5 nm in x and 0.0 nm in y (limit 5 nm)}
        {check_centroid_first: FAIL, 1 finding}
    }
    check_centroid_second 1 {
        {check_centroid_second: centroid off: group 'a' at (5.5075, 1.0000) um, array centre at (5.5000, 1.0000) um, off by 7.5 nm in x and 0.0 nm in y (limit 5 nm)}
        {check_centroid_second: FAIL, 1 finding}
    }
    check_centroid_swap 1 {
        {check_centroid_swap: centroid off: group 'a' at (6.5000, 1.0000) um, array centre at (5.5000, 1.0000) um, off by 1000.0 nm in x and 0.0 nm in y (limit 5 nm)}
        {check_centroid_swap: centroid off: group 'b' at (4.5000, 1.0000) um, array centre at (5.5000, 1.0000) um, off by -1000.0 nm in x and 0.0 nm in y (limit 5 nm)}
        {check_centroid_swap: FAIL, 2 findings}
    }
    check_centroid_unknown 1 {
        {check_centroid_unknown: bad property: group 'b' names instance 'u9', which is not in the cell}
        {check_centroid_unknown: FAIL, 1 finding}
    }
    check_centroid_bad_entry 1 {
        {check_centroid_bad_entry: bad property: elaprim_groups entry 'b' is not {group {instance ...}}}
        {check_centroid_bad_entry: FAIL, 1 finding}
    }
    check_centroid_bad_array 1 {
        {check_centroid_bad_array: bad property: elaprim_array names instance 'e3', which is not in the cell}
        {check_centroid_bad_array: FAIL, 1 finding}
    }
    check_centroid_no_groups 1 {
        {check_centroid_no_groups: no groups: resarray draws matched groups, but the cell has no elaprim_groups}
        {check_centroid_no_groups: FAIL, 1 finding}
    }
    check_centroid_no_array 1 {
        {check_centroid_no_array: no array: the cell has elaprim_groups but no elaprim_array}
        {check_centroid_no_array: FAIL, 1 finding}
    }
}
foreach {name status lines} $cases {
    test check-$name "layout check of $name" -body {
        check_case $name
    } -result [list $status [lrange $lines 0 end]]
}

# files that cannot be judged
test check-missing {a missing layout fails} -body {
    run_check [list ELAPRIM_LAYOUTS [case check_missing]]
} -result [list 1 [list "check_missing: missing: [case check_missing]" \
                        "FAIL, 0 cells checked, 1 finding"]]

test check-garbled {a file that is not a layout fails} -body {
    run_check [list ELAPRIM_LAYOUTS [case check_garbled]]
} -result [list 1 [list "check_garbled: unreadable: not a Magic layout: [case check_garbled]" \
                        "FAIL, 0 cells checked, 1 finding"]]

test check-truncated {a layout cut short fails} -body {
    run_check [list ELAPRIM_LAYOUTS [case check_truncated]]
} -result [list 1 [list "check_truncated: unreadable: ends before '<< end >>': [case check_truncated]" \
                        "FAIL, 0 cells checked, 1 finding"]]

test check-not-generated {a named layout without elaprim_generator fails} -body {
    run_check [list ELAPRIM_LAYOUTS [case check_unit]]
} -result [list 1 [list "check_unit: not generated: [case check_unit] has no property elaprim_generator" \
                        "FAIL, 0 cells checked, 1 finding"]]

test check-unknown-generator {a generator without a rule fails} -body {
    check_case check_unknown_generator
} -result {1 {{check_unknown_generator: unknown generator: 'widget' has no rule in the layout check} {check_unknown_generator: FAIL, 1 finding}}}

test check-no-layout {an empty list of layouts fails} -body {
    run_check {ELAPRIM_LAYOUTS {}}
} -result {1 {{error: ELAPRIM_LAYOUTS names no layout}}}

test check-empty-build {every parameter set is missing from an empty build folder} -body {
    set folder [file join [temporaryDirectory] check_empty]
    file delete -force $folder
    file mkdir [file join $folder mag]
    lassign [run_check [list ELAPRIM_BUILD $folder]] status lines
    list $status [llength [lsearch -all $lines "*: missing: *"]] [lindex $lines end]
} -result [list 1 [llength [elaprim::cells]] "FAIL, 0 cells checked, [llength [elaprim::cells]] findings"]

# verdict over several layouts
test check-several-pass {closed ring and aligned groups pass together} -body {
    run_check [list ELAPRIM_LAYOUTS [list [case check_ring_closed] [case check_centroid_aligned]]]
} -result {0 {{check_ring_closed: pass, 1 ring closed, 0 groups aligned} {check_centroid_aligned: pass, 0 rings closed, 2 groups aligned} {pass, 2 cells checked, 0 findings}}}

test check-several-fail {one open ring fails the whole run} -body {
    lassign [run_check [list ELAPRIM_LAYOUTS [list [case check_ring_gap] [case check_ring_closed]]]] \
        status lines
    list $status [lindex $lines end]
} -result {1 {FAIL, 2 cells checked, 3 findings}}

# generated cells
test check-guardring-gap {a 5 nm gap set on a generated ntap ring is found} -body {
    elaprim::guardring guardring_check_gap {kind ntap inner {0 0 5 5} width 0.6 gap 0.005}
    lassign [run_check [list ELAPRIM_LAYOUTS [file join $elaprim::build mag guardring_check_gap.mag]]] \
        status lines
    list $status [lsearch -all -inline $lines "*ring open*"]
} -result {1 {{guardring_check_gap: ring open: ntap ring 'well' breaks in diffusion from (5.0000, 2.5000) to (5.6000, 2.5050) um} {guardring_check_gap: ring open: ntap ring 'well' breaks in contact from (5.0000, 2.5000) to (5.6000, 2.5050) um} {guardring_check_gap: ring open: ntap ring 'well' breaks in metal1 from (5.0000, 2.5000) to (5.6000, 2.5050) um}}}

test check-resarray-order {a resarray in centroid order passes} -body {
    elaprim::resarray resarray_check_order {units {{rppd 3} {rppd 2}} order {1 2 1 2 1} ring ptap}
    run_check [list ELAPRIM_LAYOUTS [file join $elaprim::build mag resarray_check_order.mag]]
} -result {0 {{resarray_check_order: pass, 1 ring closed, 2 groups aligned} {pass, 1 cell checked, 0 findings}}}

test check-resarray-swap {two units of different strings swapped are found} -body {
    elaprim::resarray resarray_check_swap {units {{rppd 3} {rppd 2}} order {2 1 1 2 1}}
    lassign [run_check [list ELAPRIM_LAYOUTS [file join $elaprim::build mag resarray_check_swap.mag]]] \
        status lines
    list $status [llength [lsearch -all $lines "*: centroid off: *"]]
} -result {1 2}

cleanupTests
