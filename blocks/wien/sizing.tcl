namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable folder [file join $root build sizing]

    # corners of signoff/wien.limits.toml
    variable corners {
        tt {process tt vdd 3.3 res typ cap typ}
        ss {process ss vdd 3.0 res wcs cap wcs}
        ff {process ff vdd 3.6 res bcs cap bcs}
        sf {process sf vdd 3.3 res typ cap typ}
        fs {process fs vdd 3.3 res typ cap typ}
    }
    variable temperatures {-40 27 125}

    # transconductor, decided by its designer
    variable input {w=20u l=0.5u ng=4}
    variable lower_cascode {w=6u l=0.5u ng=2}
    variable upper_cascode {w=8u l=0.5u ng=2}
    variable switch {w=4u l=0.5u}
    # local tail mirror: two reference fingers take 2 uA of the 3 uA from
    # bias_gen, the boosters' third finger the rest
    variable sink {w=0.75u l=1.5u}
    variable sink_fingers 16
    variable reference_fingers 2
    variable reference_current 2e-6
    variable rppd_unit {w=0.5u l=1.5u b=0}
    variable rsil_unit {w=0.5u l=10u b=0}
    variable arm_rppd 42
    variable arm_rsil 2
    variable rs_units 26
    variable segment_units 8

    # amplitude regulator, as wien_reg draws it
    variable long_rppd_unit {w=0.5u l=20u b=0}
    variable replica_units 24
    variable zero_units 18
    variable threshold {w=2u l=1u}
    variable threshold_sink {w=0.5u l=10u}
    variable pullup {w=1u l=1u}
    variable detector {w=1u l=1u}
    variable detector_diode {w=0.5u l=2u}
    variable pulldown {w=2u l=2u}
    variable limit {w=2u l=2.5u}
    # pull-down 2/2 um against the diode 0.5/2 um of the detector mirror
    variable mirror_gain 4
    variable integrator {w=17.5u l=17.5u}
    variable integrator_units 4
    variable ripple {w=12u l=12u}
    # detector drive, one side: the sweep about the regulated peak, and the
    # first burst of a ramp start (finding DR23), whose peaks stop at vdd
    variable detector_amplitudes {0.22 0.24 0.26 0.28 0.30 0.32}
    variable burst_amplitude 0.95
    # least envelope after the first peak over the settled amplitude, the
    # row envelope_min_ratio
    variable envelope_floor 0.3
    # an envelope step has settled once it stays within this fraction of its
    # change, as in spec/regloop.py
    variable settle_band 0.1

    # ideal gain boosters: 40 dB, one pole at 1 MHz
    variable booster_gain 100
    variable booster_pole 1e6

    # signal in regulation
    variable amplitude 0.275
    variable frequency 6e6
    variable low_frequency 1e5
    variable bridge_step 0.01

    # margins of the level rules; the cascodes' takes 10 mV for the
    # swings of d and c, which the operating point does not see
    variable sink_margin 0.1
    variable sink_trough 0.3
    variable input_margin 0.3
    variable cascode_margin 0.31
}

# points

proc sizing::parse_point {text} {
    variable corners
    variable temperatures
    if {![regexp {^([^,]+),([^,]+)$} $text -> corner temperature]} {
        error "bad point \"$text\": give CORNER,TEMPERATURE, for example tt,27"
    }
    if {![dict exists $corners $corner]} {
        error "unknown corner \"$corner\" in \"$text\": the corners are [dict keys $corners]"
    }
    if {$temperature ni $temperatures} {
        error "unknown temperature \"$temperature\" in \"$text\": the temperatures are\
            [join $temperatures {, }] C"
    }
    return [list $corner $temperature]
}

proc sizing::all_points {} {
    variable corners
    variable temperatures
    set points {}
    foreach temperature $temperatures {
        foreach corner [dict keys $corners] {
            lappend points [list $corner $temperature]
        }
    }
    return $points
}

proc sizing::point_name {point} {
    lassign $point corner temperature
    return "$corner $temperature C"
}

# ngspice runs

proc sizing::ngspice {} {
    global env
    if {[info exists env(WIEN_NGSPICE)]} {
        return $env(WIEN_NGSPICE)
    }
    return ngspice
}

# one run in its own folder
proc sizing::run {point analysis deck wanted} {
    variable folder
    global env
    lassign $point corner temperature
    set run "[point_name $point] $analysis"
    set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set spiceinit [file join $kit ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "$run: $spiceinit is missing (set PDK_ROOT)"
    }
    set here [file join $folder ${corner}_$temperature $analysis]
    file delete -force $here
    file mkdir $here
    file copy $spiceinit [file join $here .spiceinit]
    set channel [open [file join $here sizing.sp] w]
    puts $channel $deck
    close $channel
    # .spiceinit finds the compiled models through PDK_ROOT and PDK, and
    # this machine's own PDK names another kit
    set saved [array get env PDK*]
    set env(PDK_ROOT) $kit
    set env(PDK) ihp-sg13g2
    set start [pwd]
    cd $here
    set status [catch {exec [ngspice] -b sizing.sp < /dev/null > sizing.log 2>@1} failure]
    cd $start
    unset env(PDK_ROOT) env(PDK)
    array set env $saved
    if {$status} {
        error "$run: ngspice failed ([string trim $failure]), see [file join $here sizing.log]"
    }
    set channel [open [file join $here sizing.log]]
    set log [read $channel]
    close $channel
    return [parse_values $run $log $wanted]
}

proc sizing::parse_values {run log wanted} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^(?:\w+\.)?(\w+) = (\S+)$} [string trim $line] -> name number]} {
            dict set values $name $number
        }
    }
    set number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    foreach name $wanted {
        if {![dict exists $values $name]} {
            set first [lsearch -inline -regexp [split $log \n] {(?i)error}]
            error "$run: no value of $name in the ngspice log[expr {$first eq "" ? "" : ": $first"}]"
        }
        set number [dict get $values $name]
        if {![regexp $number_pattern $number] || abs($number) > 1e300} {
            error "$run: value of $name is not a number: $number"
        }
    }
    return [dict filter $values key {*}$wanted]
}

# decks

# an rppd unit other than the arms' may be given as rppd_size
proc sizing::resistor_string {name from to units {rppd_size ""}} {
    variable rppd_unit
    variable rsil_unit
    if {$rppd_size eq ""} {
        set rppd_size $rppd_unit
    }
    set lines {}
    set count 0
    foreach {kind number} $units {
        incr count $number
    }
    set node $from
    set index 0
    foreach {kind number} $units {
        set size [expr {$kind eq "rppd" ? $rppd_size : $rsil_unit}]
        for {set unit 0} {$unit < $number} {incr unit} {
            incr index
            set next [expr {$index == $count ? $to : "${name}_$index"}]
            lappend lines "x${name}_$index $node $next 0 $kind $size"
            set node $next
        }
    }
    return $lines
}

# transconductance, pole and buffer
proc sizing::booster {name reference source gate} {
    variable booster_gain
    variable booster_pole
    set resistance 1e5
    set capacitance [expr {1.0 / (2 * acos(-1) * $booster_pole * $resistance)}]
    return [list \
        "g$name 0 ${name}_pole $reference $source [expr {$booster_gain / $resistance}]" \
        "r$name ${name}_pole 0 $resistance" \
        "c$name ${name}_pole 0 $capacitance" \
        "e$name $gate 0 ${name}_pole 0 1"]
}

# The keys of drive say what the bench does: gates (1 V differential AC),
# outputs (arms, held at x, or driven with 1 V differential) and inject
# (1 A into the source nodes in antiphase).
proc sizing::circuit {point levels drive} {
    variable corners
    variable sink
    variable reference_fingers
    variable reference_current
    variable rs_units
    variable segment_units
    variable switch
    lassign $point corner temperature
    set setting [dict get $corners $corner]
    set lines [list "wien transconductor sizing, [point_name $point]" \
        ".lib cornerMOShv.lib mos_[dict get $setting process]" \
        ".lib cornerRES.lib res_[dict get $setting res]" \
        ".lib cornerCAP.lib cap_[dict get $setting cap]" \
        ".temp $temperature" \
        "vdd vdd 0 [dict get $setting vdd]" \
        "vbridge bridge 0 [dict get $levels bridge]" \
        "vdref dref 0 [dict get $levels dref]" \
        "vcref cref 0 [dict get $levels cref]"]
    # tail reference from bias_gen
    lappend lines "ireference vdd tail_gate $reference_current" \
        "xtail_reference tail_gate tail_gate 0 0 sg13_hv_nmos $sink m=$reference_fingers"
    foreach half {a b} phase {0 180} {
        lappend lines {*}[half $half $phase $levels $drive]
    }
    # degeneration and bridge
    lappend lines {*}[resistor_string rs sa sb [list rppd $rs_units]]
    lappend lines {*}[resistor_string segment_a sa ba [list rppd $segment_units]]
    lappend lines "xbridge ba bridge bb 0 sg13_hv_nmos $switch"
    lappend lines {*}[resistor_string segment_b bb sb [list rppd $segment_units]]
    if {[dict get $drive outputs] eq "arms"} {
        # probe copies of Rs and a segment
        set level [dict get $levels s]
        foreach {name units} [list rs_probe $rs_units segment_probe $segment_units] {
            lappend lines "v${name}_top ${name}_top 0 [expr {$level + 0.005}]" \
                "v${name}_bottom ${name}_bottom 0 [expr {$level - 0.005}]"
            lappend lines {*}[resistor_string $name ${name}_top ${name}_bottom \
                [list rppd $units]]
        }
    }
    return $lines
}

# one half with its bench
proc sizing::half {half phase levels drive} {
    variable frequency
    variable input
    variable lower_cascode
    variable upper_cascode
    variable sink
    variable sink_fingers
    variable arm_rppd
    variable arm_rsil
    set lines [list "* half $half" \
        "xtail_$half tail_$half tail_gate 0 0 sg13_hv_nmos $sink m=$sink_fingers" \
        "vtail_$half s$half tail_$half 0" \
        "xinput_$half d$half g$half s$half 0 sg13_hv_nmos $input" \
        "xlower_$half c$half lower_$half d$half 0 sg13_hv_nmos $lower_cascode" \
        "xupper_$half x$half upper_$half c$half 0 sg13_hv_nmos $upper_cascode"]
    lappend lines {*}[booster booster_lower_$half dref d$half lower_$half]
    lappend lines {*}[booster booster_upper_$half cref c$half upper_$half]
    set gate "vg$half g$half 0 dc [dict get $levels vbn]"
    if {[dict exists $drive swing]} {
        # large signal: each gate swings by swing, the halves in antiphase
        set swing [expr {$phase == 0 ? [dict get $drive swing] : -[dict get $drive swing]}]
        append gate " sin([dict get $levels vbn] $swing $frequency)"
    } elseif {[dict get $drive gates]} {
        append gate " ac 0.5 $phase"
    }
    lappend lines $gate
    switch [dict get $drive outputs] {
        arms {
            lappend lines "varm_$half vdd arm_$half 0"
            lappend lines {*}[resistor_string arm_$half arm_$half x$half \
                [list rsil $arm_rsil rppd $arm_rppd]]
        }
        held {
            lappend lines "vx$half x$half 0 dc [dict get $levels x]"
        }
        driven {
            lappend lines "vx$half x$half 0 dc [dict get $levels x] ac 0.5 $phase"
        }
    }
    if {[dict get $drive inject]} {
        lappend lines "iinject_$half 0 s$half dc 0 ac 1 $phase"
    }
    return $lines
}

# let and print each expression
proc sizing::measure {expressions} {
    set lines {}
    dict for {name expression} $expressions {
        lappend lines "let $name = $expression" "print $name"
    }
    return $lines
}

proc sizing::deck {circuit control} {
    return [join [concat $circuit [list .control "set num_threads=1"] $control \
        [list .endc .end]] \n]
}

# operating point

proc sizing::device {instance parameter} {
    return "@n.$instance.nsg13_hv_nmos\[$parameter\]"
}

proc sizing::operating_values {point levels pass} {
    set expressions [dict create \
        v_s v(sa) v_d v(da) v_c v(ca) v_x v(xa) v_lower v(lower_a) v_upper v(upper_a) \
        tail i(vtail_a) arm i(varm_a) \
        rs_probe "0.01 / i(vrs_probe_bottom)" \
        segment_probe "0.01 / i(vsegment_probe_bottom)" \
        input_ids [device xinput_a ids] input_gm [device xinput_a gm] \
        input_gmb [device xinput_a gmb] input_vgs [device xinput_a vgs] input_vdsat [device xinput_a vdss] \
        sink_vdsat [device xtail_a vdss] lower_vdsat [device xlower_a vdss] \
        upper_vdsat [device xupper_a vdss] switch_gds [device xbridge gds]]
    set deck [deck [circuit $point $levels {gates 0 outputs arms inject 0}] \
        [concat op [measure $expressions]]]
    return [run $point op_$pass $deck [dict keys $expressions]]
}

# |Y| R of the network at x, f0
proc sizing::network_admittance {} {
    package require math::complexnumbers
    set math ::math::complexnumbers
    set one [${math}::complex 1.0 0.0]
    set series [${math}::/ $one [${math}::complex 0.0 1.0]]
    set parallel [${math}::/ $one [${math}::complex 1.0 1.0]]
    set arm [${math}::/ $one [${math}::+ $series $parallel]]
    return [${math}::mod [${math}::+ $one $arm]]
}

# Level rules, from the last operating point:
#   s: the larger of the sink's saturation voltage plus sink_margin and
#   sink_trough, plus the source swing, so that the sink keeps both at the
#   trough of s;
#   vbn: the input device's Vgs at the tail current plus s;
#   d: vbn, lowered where the two cascodes would keep less than
#   cascode_margin each at the trough of x, but never below the input
#   device's saturation voltage plus input_margin at the peak of s;
#   c: mid-way between d plus the lower cascode's saturation voltage and the
#   trough of x less the upper cascode's saturation voltage.
# The source swing here is the quasi-static one at G R = 3; the headroom
# rows take it from the AC run instead.
proc sizing::rules {op} {
    variable amplitude
    variable sink_margin
    variable sink_trough
    variable input_margin
    variable cascode_margin
    variable booster_gain
    set resistance [dict get $op resistance]
    set current [expr {$amplitude * [network_admittance] / $resistance}]
    set gate_swing [expr {$current * $resistance / 3.0}]
    set gm [dict get $op input_gm]
    set swing [expr {($gm * $gate_swing - $current) / ($gm + [dict get $op input_gmb])}]
    set s [expr {max([dict get $op sink_vdsat] + $sink_margin, $sink_trough) + $swing}]
    set vbn [expr {[dict get $op input_vgs] + $s}]
    set trough [expr {[dict get $op v_x] - $amplitude}]
    set lower [dict get $op lower_vdsat]
    set upper [dict get $op upper_vdsat]
    set d [expr {max($s + $swing + [dict get $op input_vdsat] + $input_margin,
        min($vbn, $trough - $upper - $lower - 2 * $cascode_margin))}]
    set c [expr {($d + $lower + $trough - $upper) / 2.0}]
    # the boosters' finite gain leaves each node below its reference by the
    # cascode gate over the gain, so the references are raised by that much
    return [dict create s $s vbn $vbn \
        dref [expr {$d + [dict get $op v_lower] / $booster_gain}] \
        cref [expr {$c + [dict get $op v_upper] / $booster_gain}]]
}

# Operating points are repeated until the levels settle. The bridge is
# fully on here, so that the switch's conductance is that of start-up.
proc sizing::operating {point} {
    variable corners
    set vdd [dict get $corners [lindex $point 0] vdd]
    set levels [dict create s 0.3 vbn 1.1 dref 1.1 cref [expr {(0.5 + $vdd) / 2.0}] \
        bridge $vdd]
    for {set pass 1} {$pass <= 10} {incr pass} {
        set op [operating_values $point $levels $pass]
        dict set op resistance [expr {($vdd - [dict get $op v_x]) / [dict get $op arm]}]
        set next [rules $op]
        set change 0.0
        dict for {name value} $next {
            set change [expr {max($change, abs($value - [dict get $levels $name]))}]
        }
        if {$change < 2e-4} {
            return [dict merge $op $levels [dict create x [dict get $op v_x]]]
        }
        set levels [dict merge $levels $next]
    }
    error "[point_name $point] op: the levels did not settle in 10 passes"
}

# AC runs, all with x held by a source at its level

proc sizing::differential_current {} {
    return "i(vxb) - i(vxa)"
}

# G, bridge off and fully on
proc sizing::gain {point op} {
    variable corners
    variable low_frequency
    set control {}
    foreach {state gate} [list off 0 on [dict get $corners [lindex $point 0] vdd]] {
        lappend control "alter vbridge dc = $gate" "ac lin 1 $low_frequency $low_frequency"
        lappend control {*}[measure [dict create \
            g_${state}_real "real([differential_current])" \
            g_${state}_imag "imag([differential_current])"]]
    }
    set deck [deck [circuit $point $op {gates 1 outputs held inject 0}] $control]
    return [run $point gain $deck {g_off_real g_off_imag g_on_real g_on_imag}]
}

# G at f0 per bridge gate
proc sizing::bridge_sweep {point op analysis gates} {
    variable frequency
    set control {}
    set names {}
    foreach gate $gates {
        set name g_[llength $names]
        lappend control "alter vbridge dc = $gate" "ac lin 1 $frequency $frequency"
        lappend control {*}[measure [dict create $name "mag([differential_current])"]]
        lappend names $name
    }
    set deck [deck [circuit $point $op {gates 1 outputs held inject 0}] $control]
    set values [run $point $analysis $deck $names]
    set sweep {}
    foreach gate $gates name $names {
        lappend sweep $gate [dict get $values $name]
    }
    return $sweep
}

# interpolated crossing of target
proc sizing::crossing {sweep target} {
    lassign $sweep gate_before before
    if {$before >= $target} {
        return -code error "G R is [format %.3f [expr {3.0 * $before / $target}]] at the\
            first gate, $gate_before V, not below 3"
    }
    foreach {gate after} [lrange $sweep 2 end] {
        if {$after >= $target} {
            set fraction [expr {($target - $before) / ($after - $before)}]
            return [list $gate_before $gate [expr {$gate_before + $fraction * ($gate - $gate_before)}]]
        }
        set gate_before $gate
        set before $after
    }
    return -code error "G R stays below 3 up to a gate of $gate_before V"
}

# The gate is stepped by 0.1 V over the whole range and then by
# bridge_step across the crossing, since each AC point costs its own
# operating point and a fine sweep of the whole range took 9 s a point.
proc sizing::regulated_gate {point op} {
    variable corners
    variable bridge_step
    set vdd [dict get $corners [lindex $point 0] vdd]
    set target [expr {3.0 / [dict get $op resistance]}]
    set gates {}
    for {set step 0} {$step * 0.1 < $vdd + 1e-9} {incr step} {
        lappend gates [format %.3f [expr {$step * 0.1}]]
    }
    set steps [expr {int(round(0.1 / $bridge_step))}]
    foreach analysis {bridge bridge_fine} {
        set sweep [bridge_sweep $point $op $analysis $gates]
        if {[catch {crossing $sweep $target} found]} {
            error "[point_name $point] $analysis: $found"
        }
        lassign $found low high gate
        set gates {}
        for {set step 0} {$step <= $steps} {incr step} {
            lappend gates [format %.4f [expr {$low + $step * $bridge_step}]]
        }
    }
    # d(G R)/d(gate) across the crossing, the bridge's part of the loop
    set slope [expr {([dict get $sweep $high] - [dict get $sweep $low]) / ($high - $low)
        * [dict get $op resistance]}]
    return [list $gate $slope]
}

# G and node swings in regulation
proc sizing::regulation {point op gate} {
    variable frequency
    set expressions [dict create \
        g_real "real([differential_current])" g_imag "imag([differential_current])" \
        current_real "real(-i(vxa))" current_imag "imag(-i(vxa))"]
    foreach node {sa da ca} {
        dict set expressions ${node}_real "real(v($node))"
        dict set expressions ${node}_imag "imag(v($node))"
    }
    set control [concat [list "ac lin 1 $frequency $frequency"] [measure $expressions]]
    set deck [deck [circuit $point [dict replace $op bridge $gate] \
        {gates 1 outputs held inject 0}] $control]
    return [run $point regulation $deck [dict keys $expressions]]
}

# output admittance, outputs driven
proc sizing::output {point op gate} {
    variable frequency
    variable low_frequency
    set control {}
    foreach {band value} [list low $low_frequency f0 $frequency] {
        lappend control "ac lin 1 $value $value"
        lappend control {*}[measure [dict create output_${band}_real "real(-i(vxa) / 0.5)"]]
    }
    set deck [deck [circuit $point [dict replace $op bridge $gate] \
        {gates 0 outputs driven inject 0}] $control]
    return [run $point output $deck {output_low_real output_f0_real}]
}

# Capacitance of each source node, as Im(Y)/omega with a current injected
# into both nodes in antiphase, so that the middle of Rs is AC ground.
proc sizing::source_capacitance {point op gate} {
    variable frequency
    set omega [expr {2 * acos(-1) * $frequency}]
    set control [concat [list "ac lin 1 $frequency $frequency"] [measure [dict create \
        capacitance_a "imag(1 / v(sa)) / $omega" capacitance_b "imag(-1 / v(sb)) / $omega"]]]
    set deck [deck [circuit $point [dict replace $op bridge $gate] \
        {gates 0 outputs held inject 1}] $control]
    return [run $point nodecap $deck {capacitance_a capacitance_b}]
}

# Large-signal transconductance at the regulated gate: the fundamental of the
# differential output current over the differential gate swing, from a
# transient of four cycles after two. In the loop each gate carries a third
# of the output swing, since the network passes a third at f0. Its slope,
# -d(G R)/d(A) with A the output swing of one side, is the compression that
# sets the amplitude within a few cycles. Its slope over the bridge gate at
# the regulated swing is the bridge's part of the envelope gain, which lies
# below the AC slope since the sources' swing modulates the bridge switch.
proc sizing::large_signal {point op gate} {
    variable amplitude
    variable bridge_step
    set values {}
    foreach name {small large low high} scale {0.9 1.1 1.0 1.0} \
            offset [list 0.0 0.0 -$bridge_step $bridge_step] {
        set swing [expr {$scale * $amplitude / 3}]
        dict set values $name [describing_function $point $op [expr {$gate + $offset}] $swing $name]
    }
    set resistance [dict get $op resistance]
    return [dict create \
        compression [expr {-([dict get $values large] - [dict get $values small]) \
            * $resistance / (0.2 * $amplitude)}] \
        slope [expr {([dict get $values high] - [dict get $values low]) \
            * $resistance / (2 * $bridge_step)}]]
}

proc sizing::describing_function {point op gate swing name} {
    variable frequency
    set period [expr {1.0 / $frequency}]
    set control [list "tran [expr {$period / 400}] [expr {6 * $period}] [expr {2 * $period}]" \
        "linearize" "let phase = 2 * pi * $frequency * time" \
        "let current = [differential_current]" \
        "let inphase = 2 * mean(current * sin(phase))" \
        "let quadrature = 2 * mean(current * cos(phase))" \
        "let g_$name = sqrt(inphase ^ 2 + quadrature ^ 2) / [expr {2 * $swing}]" \
        "print g_$name"]
    set deck [deck [circuit $point [dict replace $op bridge $gate] \
        [dict create gates 0 outputs held inject 0 swing $swing]] $control]
    return [dict get [run $point large_signal_$name $deck g_$name] g_$name]
}

# regulator at its settled bridge gate: the pull-up current, the zero string,
# both capacitors, the detectors' average discharge at each amplitude of the
# sweep and of the burst, and the limit with the detector diode driven hard
proc sizing::regulator_op {point op gate} {
    variable frequency
    variable detector_amplitudes
    set period [expr {1.0 / $frequency}]
    set lines [regulator_circuit $point $op $gate]
    set amplitudes [concat $detector_amplitudes burst]
    for {set index 0} {$index < [llength $amplitudes]} {incr index} {
        lappend lines {*}[detector_copy $index [lindex $amplitudes $index] [dict get $op v_x] $gate]
    }
    set omega [expr {2 * acos(-1) * 1e5}]
    set control [concat op [measure [dict create \
        pullup "i(vbridge)" vrep "v(vrep)" zero "0.01 / -i(vzero_top)" \
        limit "-i(vdrain_hard)" \
        gm_id "@n.xthreshold.nsg13_hv_pmos\[gm\] / @n.xthreshold.nsg13_hv_pmos\[ids\]"]] \
        [list "ac lin 1 1e5 1e5"] [measure [dict create \
        integrator "imag(-i(vintegrator)) / $omega" ripple "imag(-i(vripple)) / $omega"]] \
        [list "tran [expr {$period / 200}] [expr {10 * $period}] [expr {2 * $period}]"]]
    # average over the last four cycles
    set names {}
    for {set index 0} {$index < [llength $amplitudes]} {incr index} {
        lappend names discharge_$index
        lappend control "meas tran average_$index avg i(vdrain_$index)\
            from=[expr {6 * $period}] to=[expr {10 * $period}]"
        lappend control {*}[measure [dict create discharge_$index "-average_$index"]]
    }
    return [run $point regulator [deck $lines $control] \
        [concat pullup vrep zero limit gm_id integrator ripple $names]]
}

# replica, threshold and pull-up at the tail of the op, the bridge held
proc sizing::regulator_circuit {point op gate} {
    variable corners
    variable sink
    variable sink_fingers
    variable long_rppd_unit
    variable replica_units
    variable zero_units
    variable threshold
    variable threshold_sink
    variable pullup
    variable integrator
    variable integrator_units
    variable ripple
    variable detector_diode
    variable pulldown
    variable limit
    lassign $point corner temperature
    set setting [dict get $corners $corner]
    set lines [list "wien regulator sizing, [point_name $point]" \
        ".lib cornerMOShv.lib mos_[dict get $setting process]" \
        ".lib cornerRES.lib res_[dict get $setting res]" \
        ".lib cornerCAP.lib cap_[dict get $setting cap]" \
        ".temp $temperature" \
        "vdd vdd 0 [dict get $setting vdd]" \
        "vbridge bridge 0 $gate" \
        "iline vdd tail_line [expr {[dict get $op tail] / $sink_fingers}]" \
        "xline tail_line tail_line 0 0 sg13_hv_nmos $sink" \
        "xreplica_sink vrep tail_line 0 0 sg13_hv_nmos $sink" \
        "xthreshold_sink vpk tail_line 0 0 sg13_hv_nmos $threshold_sink" \
        "xthreshold vpk vpk vrep vdd sg13_hv_pmos $threshold" \
        "xpullup bridge vpk vrep vdd sg13_hv_pmos $pullup" \
        "vzero_top zero_top 0 0.01" \
        "vzero_bottom zero_bottom 0 0" \
        "vintegrator integrator 0 dc 0 ac 1" \
        "xintegrator integrator 0 cap_cmim $integrator m=$integrator_units" \
        "vripple ripple_top 0 dc 0 ac 1" \
        "xripple ripple_top 0 cap_cmim $ripple"]
    lappend lines {*}[resistor_string replica vdd vrep [list rppd $replica_units] $long_rppd_unit]
    lappend lines {*}[resistor_string zero zero_top zero_bottom [list rppd $zero_units] \
        $long_rppd_unit]
    # detector diode driven hard: 20 uA, the limit alone holds the discharge
    lappend lines "idrive_hard vdd det_hard 20u" \
        "xdiode_hard det_hard det_hard 0 0 sg13_hv_nmos $detector_diode" \
        "xpulldown_hard limited_hard det_hard 0 0 sg13_hv_nmos $pulldown" \
        "xlimit_hard drain_hard tail_line limited_hard 0 sg13_hv_nmos $limit" \
        "vdrain_hard drain_hard 0 $gate"
    return $lines
}

# Detectors, diode, pull-down and limit of one amplitude, their drain held at
# the bridge gate. The burst's outputs stop at vdd, where the pair's current
# stops.
proc sizing::detector_copy {index amplitude level gate} {
    variable frequency
    variable burst_amplitude
    variable detector
    variable detector_diode
    variable pulldown
    variable limit
    set omega [expr {2 * acos(-1) * $frequency}]
    set lines {}
    foreach side {a b} sign {1 -1} {
        if {$amplitude eq "burst"} {
            lappend lines "bx${side}_$index x${side}_$index 0 v = min($level + $sign *\
                $burst_amplitude * sin($omega * time), v(vdd))"
        } else {
            lappend lines "vx${side}_$index x${side}_$index 0 dc $level sin($level\
                [expr {$sign * $amplitude}] $frequency)"
        }
        lappend lines "xpeak_${side}_$index det_$index vpk x${side}_$index vdd sg13_hv_pmos $detector"
    }
    lappend lines "xdiode_$index det_$index det_$index 0 0 sg13_hv_nmos $detector_diode" \
        "xpulldown_$index limited_$index det_$index 0 0 sg13_hv_nmos $pulldown" \
        "xlimit_$index drain_$index tail_line limited_$index 0 sg13_hv_nmos $limit" \
        "vdrain_$index drain_$index 0 $gate"
    return $lines
}

# The loop, from the detectors' average current to the bridge gate and
# through the oscillator's envelope back to the peaks, for s = j omega:
# L = D Z(s) k A omega0 / (2 (s + p)), where D is the detectors' slope,
# d(discharge)/d(A), and Z the zero string in series with the integrator,
# both beside the ripple capacitor. The envelope of a Wien loop of gain G R
# grows at (G R - 3) omega0 / 2, and the compression c = -d(G R)/d(A) puts its
# pole at p = c A omega0 / 2.
proc sizing::loop_gain {omega detector zero integrator ripple envelope {pole 0.0}} {
    # Z = 1 / (j w C2 + 1 / (Rz - j / (w C)))
    set real $zero
    set imag [expr {-1.0 / ($omega * $integrator)}]
    set size [expr {$real * $real + $imag * $imag}]
    set admittance_real [expr {$real / $size}]
    set admittance_imag [expr {-$imag / $size + $omega * $ripple}]
    set size [expr {$admittance_real ** 2 + $admittance_imag ** 2}]
    set z_real [expr {$admittance_real / $size}]
    set z_imag [expr {-$admittance_imag / $size}]
    # times detector * envelope / (pole + j omega)
    set scale [expr {$detector * $envelope / ($pole * $pole + $omega * $omega)}]
    set product_real [expr {$scale * ($z_real * $pole + $z_imag * $omega)}]
    set product_imag [expr {$scale * ($z_imag * $pole - $z_real * $omega)}]
    return [list $product_real $product_imag]
}

# crossover in rad/s by bisection in log omega, and the phase margin in degrees
proc sizing::crossover {detector zero integrator ripple envelope {pole 0.0}} {
    set low 1e2
    set high 1e9
    foreach bound [list $low $high] want {1 0} {
        lassign [loop_gain $bound $detector $zero $integrator $ripple $envelope $pole] re im
        if {(hypot($re, $im) > 1) != $want} {
            error "the regulator loop does not cross unity between $low and $high rad/s"
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $middle $detector $zero $integrator $ripple $envelope $pole] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [loop_gain $low $detector $zero $integrator $ripple $envelope $pole] re im
    return [list $low [expr {180.0 + atan2($im, $re) * 180 / acos(-1)}]]
}

# Regulated amplitude, one side, where the detectors' average discharge meets
# the pull-up, and the discharge's slope there, each taken between the two
# amplitudes of the sweep that bracket the pull-up with the discharge
# exponential between them.
proc sizing::detector_gain {regulator} {
    variable detector_amplitudes
    set pullup [dict get $regulator pullup]
    set before ""
    set index 0
    foreach amplitude $detector_amplitudes {
        set discharge [dict get $regulator discharge_$index]
        incr index
        if {$before ne "" && $discharge >= $pullup && [lindex $before 1] > 0} {
            lassign $before low low_discharge
            set rate [expr {log($discharge / $low_discharge) / ($amplitude - $low)}]
            set regulated [expr {$low + log($pullup / $low_discharge) / $rate}]
            return [list $regulated [expr {$pullup * $rate}]]
        }
        set before [list $amplitude $discharge]
    }
    error "the detectors' discharge does not reach the pull-up of\
        [format %.1f [expr {$pullup * 1e9}]] nA between the amplitudes $detector_amplitudes V"
}

proc sizing::regulator_figures {op slope large regulator} {
    variable frequency
    variable mirror_gain
    set two_pi [expr {2 * acos(-1)}]
    set compression [dict get $large compression]
    set large_slope [dict get $large slope]
    set omega0 [expr {$two_pi * $frequency}]
    set pullup [dict get $regulator pullup]
    set zero [dict get $regulator zero]
    set integrator [dict get $regulator integrator]
    set ripple [dict get $regulator ripple]
    lassign [detector_gain $regulator] amplitude slope_one_side
    # detector and envelope gains on the differential amplitude, as the bench
    # reads it: twice the swing of one side
    set detector [expr {$slope_one_side / 2}]
    set envelope [expr {$large_slope * 2 * $amplitude * $omega0 / 2}]
    set pole [expr {$compression * $amplitude * $omega0 / 2}]
    lassign [crossover $detector $zero $integrator $ripple $envelope] ideal_omega ideal_margin
    lassign [crossover $detector $zero $integrator $ripple $envelope $pole] omega margin
    lassign [envelope_step [expr {$detector * $envelope}] $pole $zero $integrator $ripple] \
        overshoot settle
    # narrow pulses at each peak: the fundamental is twice the average
    set conductance [expr {2 * $pullup / (2 * $mirror_gain) / $amplitude}]
    return [dict merge [dict create \
        bridge_slope $slope large_slope $large_slope pullup [expr {$pullup * 1e9}] vrep [dict get $regulator vrep] \
        regulated [expr {2 * $amplitude}] detector [expr {$detector * 1e6}] \
        threshold_detector [expr {$pullup * [dict get $regulator gm_id] / 2 * 1e6}] \
        integrator_gain [expr {$detector / $integrator / $two_pi / 1e3}] \
        envelope_gain [expr {$envelope / $two_pi / 1e3}] \
        zero [expr {1.0 / ($two_pi * $zero * $integrator) / 1e3}] \
        ripple_pole [expr {1.0 / ($two_pi * $zero * $ripple) / 1e3}] \
        compression $compression envelope_pole [expr {$pole / $two_pi / 1e3}] \
        ideal_crossover [expr {$ideal_omega / $two_pi / 1e3}] ideal_margin $ideal_margin \
        crossover [expr {$omega / $two_pi / 1e3}] phase_margin $margin \
        step_overshoot $overshoot step_settle [expr {$settle * 1e6}] \
        x_conductance [expr {$conductance * 1e9}] \
        x_conductance_r [expr {$conductance * [dict get $op resistance]}]] \
        [burst_figures $large_slope $amplitude $regulator]]
}

# Envelope after a unit current step into the integrator, as a fraction of
# its final change, for the loop G Z(s) / (s + pole) with G the detector gain
# times the envelope gain. States: the bridge gate, the integrator and the
# detectors' discharge, by fourth-order Runge-Kutta over 8 us in 1 ns steps.
# Returns the overshoot in percent and the end of the last excursion outside
# the settling band in s.
proc sizing::envelope_step {gain pole string integrator ripple} {
    variable settle_band
    set step 1e-9
    set state {0.0 0.0 0.0}
    set peak 0.0
    set settle 0.0
    for {set index 1} {$index <= 8000} {incr index} {
        set state [runge_kutta $state $step $gain $pole $string $integrator $ripple]
        set response [lindex $state 2]
        set peak [expr {max($peak, $response)}]
        if {abs($response - 1.0) > $settle_band} {
            set settle [expr {$index * $step}]
        }
    }
    return [list [expr {100.0 * max(0.0, $peak - 1.0)}] $settle]
}

proc sizing::derivative {state gain pole string integrator ripple} {
    lassign $state bridge top discharge
    set through [expr {($top - $bridge) / $string}]
    return [list [expr {($through - $discharge) / $ripple}] \
        [expr {(1.0 - $through) / $integrator}] \
        [expr {$gain * $bridge - $pole * $discharge}]]
}

proc sizing::runge_kutta {state step gain pole string integrator ripple} {
    set first [derivative $state $gain $pole $string $integrator $ripple]
    set second [derivative [lmap x $state d $first {expr {$x + $step / 2 * $d}}] \
        $gain $pole $string $integrator $ripple]
    set third [derivative [lmap x $state d $second {expr {$x + $step / 2 * $d}}] \
        $gain $pole $string $integrator $ripple]
    set fourth [derivative [lmap x $state d $third {expr {$x + $step * $d}}] \
        $gain $pole $string $integrator $ripple]
    return [lmap x $state a $first b $second c $third d $fourth {
        expr {$x + $step / 6 * ($a + 2 * $b + 2 * $c + $d)}}]
}

# The first burst of a ramp start against the burst-charge bound (finding
# DR23). While the burst lasts the limit holds the discharge, the integrator
# slews down at S and the bridge gate sits the release Vp = R I below it. The
# envelope peaks when the bridge gate passes its regulated level, and then
# falls by ln(burst / regulated) in T = sqrt(4 ln(burst / regulated) / (k w0 S)).
# The integrator then lies S T - Vp below its level, and the envelope keeps
# falling until the pull-up has brought it back, by k w0 U^2 / (4 Iu / C), so
# the undershoot U may reach sqrt(4 ln(1 / floor) Iu / (C k w0)).
proc sizing::burst_figures {slope amplitude regulator} {
    variable frequency
    variable burst_amplitude
    variable envelope_floor
    variable detector_amplitudes
    set omega0 [expr {2 * acos(-1) * $frequency}]
    set pullup [dict get $regulator pullup]
    set integrator [dict get $regulator integrator]
    set burst [dict get $regulator discharge_[llength $detector_amplitudes]]
    set net [expr {$burst - $pullup}]
    set slew [expr {$net / $integrator}]
    set release [expr {$net * [dict get $regulator zero]}]
    set decay [expr {sqrt(4 * log($burst_amplitude / $amplitude) / ($slope * $omega0 * $slew))}]
    set undershoot [expr {$slew * $decay - $release}]
    set bound [expr {sqrt(4 * log(1.0 / $envelope_floor) * $pullup / ($integrator * $slope * $omega0))}]
    return [dict create limit [expr {[dict get $regulator limit] * 1e9}] \
        burst_discharge [expr {$burst * 1e9}] slew [expr {$slew * 1e-6}] \
        release [expr {$release * 1e3}] decay [expr {$decay * 1e6}] \
        undershoot [expr {$undershoot * 1e3}] undershoot_bound [expr {$bound * 1e3}] \
        undershoot_margin [expr {($bound - $undershoot) * 1e3}]]
}

# figures of one point

proc sizing::point {point} {
    set op [operating $point]
    set gain [gain $point $op]
    lassign [regulated_gate $point $op] gate slope
    set regulation [regulation $point $op $gate]
    set output [output $point $op $gate]
    set capacitance [source_capacitance $point $op $gate]
    set regulator [regulator_op $point $op $gate]
    set large [large_signal $point $op $gate]
    return [dict merge [gain_figures $point $op $gain $output] \
        [signal_figures $op $gate $regulation] \
        [regulator_figures $op $slope $large $regulator] \
        [dict create capacitance_a [expr {[dict get $capacitance capacitance_a] * 1e15}] \
            capacitance_b [expr {[dict get $capacitance capacitance_b] * 1e15}]]]
}

# levels, resistors, the input device, G and the output resistance
proc sizing::gain_figures {point op gain output} {
    variable corners
    set resistance [dict get $op resistance]
    set rs [dict get $op rs_probe]
    set segment [dict get $op segment_probe]
    set gm [dict get $op input_gm]
    set gmb [dict get $op input_gmb]
    set switch [expr {1.0 / [dict get $op switch_gds]}]
    set branch [expr {2 * $segment + $switch}]
    set effective [expr {$rs * $branch / ($rs + $branch)}]
    set g_off [dict get $gain g_off_real]
    set g_on [dict get $gain g_on_real]
    return [dict create \
        vdd [dict get $corners [lindex $point 0] vdd] \
        resistance [expr {$resistance / 1e3}] rs [expr {$rs / 1e3}] \
        segment [expr {$segment / 1e3}] switch [expr {$switch / 1e3}] \
        effective [expr {$effective / 2e3}] tail [expr {[dict get $op tail] * 1e6}] \
        s [dict get $op v_s] vbn [dict get $op vbn] dref [dict get $op dref] \
        d [dict get $op v_d] cref [dict get $op cref] c [dict get $op v_c] \
        x [dict get $op v_x] gm [expr {$gm * 1e6}] gmb [expr {$gmb * 1e6}] \
        gm_id [expr {$gm / [dict get $op input_ids]}] \
        gm_r [expr {$gm * $resistance}] gm_rs [expr {$gm * $rs / 2}] \
        g_off [expr {$g_off * 1e6}] g_off_r [expr {$g_off * $resistance}] \
        g_on [expr {$g_on * 1e6}] \
        g_formula [expr {1e6 * $gm / (1 + ($gm + $gmb) * $effective / 2)}] \
        startup [expr {$g_on * $resistance / 3}] \
        rout_low [expr {1.0 / ([dict get $output output_low_real] * $resistance)}] \
        rout_f0 [expr {1.0 / ([dict get $output output_f0_real] * $resistance)}]]
}

# phase, current peak and headroom in regulation
proc sizing::signal_figures {op gate regulation} {
    variable amplitude
    set peak [expr {$amplitude * [network_admittance] / [dict get $op resistance]}]
    # swings at the signal peak
    set scale [expr {$peak / [magnitude $regulation current]}]
    set source [expr {$scale * [magnitude $regulation sa]}]
    set input [expr {$scale * [difference $regulation da sa]}]
    set lower [expr {$scale * [difference $regulation ca da]}]
    # x is not in the AC run, so its swing is added to that of c in the
    # worst phase
    set upper [expr {$amplitude + $scale * [magnitude $regulation ca]}]
    set v_s [dict get $op v_s]
    set v_d [dict get $op v_d]
    set v_c [dict get $op v_c]
    set phase [expr {atan2([dict get $regulation g_imag], [dict get $regulation g_real])}]
    return [dict create \
        peak_tail [expr {$peak / [dict get $op tail]}] gate $gate \
        phase [expr {$phase * 180 / acos(-1)}] source_swing [expr {$source * 1e3}] \
        sink_trough [expr {$v_s - $source}] \
        sink_headroom [expr {$v_s - $source - [dict get $op sink_vdsat]}] \
        input_headroom [expr {$v_d - $v_s - $input - [dict get $op input_vdsat]}] \
        lower_headroom [expr {$v_c - $v_d - $lower - [dict get $op lower_vdsat]}] \
        upper_headroom [expr {[dict get $op v_x] - $v_c - $upper - [dict get $op upper_vdsat]}]]
}

proc sizing::magnitude {values node} {
    return [expr {hypot([dict get $values ${node}_real], [dict get $values ${node}_imag])}]
}

proc sizing::difference {values first second} {
    return [expr {hypot([dict get $values ${first}_real] - [dict get $values ${second}_real],
        [dict get $values ${first}_imag] - [dict get $values ${second}_imag])}]
}

# table

namespace eval sizing {
    # key, label and target, format
    variable rows {
        vdd "vdd, V" %.2f
        resistance "R, kOhm" %.2f
        rs "Rs, kOhm" %.2f
        segment "bridge segment, kOhm" %.2f
        switch "switch on, kOhm" %.3f
        effective "Reff/2 on, kOhm [about 4.9]" %.2f
        tail "tail, uA [15, 5% of 27 C]" %.2f
        s "s, V" %.3f
        vbn "vbn, V" %.3f
        dref "dref, V" %.3f
        d "d, V" %.3f
        cref "cref, V" %.3f
        c "c, V" %.3f
        x "x, V [vdd - 0.6]" %.3f
        gm "gm, uS [about 200]" %.1f
        gmb "gmb, uS" %.1f
        gm_id "gm/Id, 1/V" %.2f
        gm_r "gm R" %.2f
        gm_rs "gm Rs/2 [about 3]" %.2f
        g_off "G off, uS" %.1f
        g_off_r "G off R [at most 2.4]" %.3f
        g_on "G on, uS" %.1f
        g_formula "G on by formula, uS" %.1f
        startup "GR/3 on [1.2 to 1.6]" %.3f
        peak_tail "peak/tail [at most 0.75]" %.3f
        rout_low "rout/R, 100 kHz [at least 1000]" %.3g
        rout_f0 "rout/R, 6 MHz [size at least 1000]" %.3g
        gate "bridge gate at GR = 3, V" %.3f
        phase "phase at 6 MHz, deg [spread 0.15]" %.3f
        source_swing "s swing, mV" %.1f
        sink_trough "sink Vds at trough, V [at least 0.3]" %.3f
        sink_headroom "sink headroom, V [at least 0.1]" %.3f
        input_headroom "input headroom, V [above 0]" %.3f
        lower_headroom "lower cascode headroom, V [0.3]" %.3f
        upper_headroom "upper cascode headroom, V [0.3]" %.3f
        capacitance_a "sa, fF [at most 50]" %.1f
        capacitance_b "sb, fF [at most 50]" %.1f
        bridge_slope "d(G R)/d(gate), 1/V" %.2f
        large_slope "... at the regulated swing, 1/V" %.2f
        pullup "regulator pull-up, nA" %.2f
        vrep "replica level, V" %.3f
        regulated "regulated amplitude, V" %.3f
        detector "detector gain, uA/V" %.3f
        threshold_detector "... as Iu gm/Id, uA/V" %.3f
        integrator_gain "integrator pole at 0, gain, kHz/V" %.1f
        envelope_gain "envelope gain, kHz/V" %.0f
        compression "compression -d(G R)/d(A), 1/V" %.2f
        envelope_pole "envelope pole, kHz" %.0f
        zero "regulator zero, kHz" %.1f
        ripple_pole "ripple pole, kHz" %.0f
        ideal_crossover "crossover, envelope pole at 0, kHz" %.1f
        ideal_margin "margin, envelope pole at 0, deg" %.1f
        crossover "crossover, kHz [near 50]" %.1f
        phase_margin "phase margin, deg [at least 60]" %.1f
        step_overshoot "integrator step, overshoot, %" %.1f
        step_settle "integrator step, settling, us" %.2f
        limit "limit, detector diode hard, nA" %.0f
        burst_discharge "discharge in the burst, nA" %.0f
        slew "integrator slew in the burst, V/us" %.3f
        release "proportional release, mV" %.1f
        decay "envelope decay from the burst, us" %.3f
        undershoot "integrator undershoot, mV" %.1f
        undershoot_bound "undershoot bound, mV" %.1f
        undershoot_margin "... bound less undershoot, mV" %.1f
        x_conductance "regulator conductance at x, nS" %.2f
        x_conductance_r "... times R" %.5f
    }
    variable label_width 36
    variable column_width 10
}

# one block of columns per temperature
proc sizing::table {results} {
    variable rows
    variable label_width
    variable column_width
    set lines {}
    foreach temperature [lsort -unique -integer [lmap point [dict keys $results] {lindex $point 1}]] {
        set points [lsearch -all -inline -index 1 [dict keys $results] $temperature]
        set header [format %-*s $label_width "$temperature C"]
        foreach point $points {
            append header [format %*s $column_width [lindex $point 0]]
        }
        lappend lines $header [string repeat - [string length $header]]
        foreach {key label form} $rows {
            set line [format %-*s $label_width $label]
            foreach point $points {
                append line [format %*s $column_width [format $form [dict get $results $point $key]]]
            }
            lappend lines $line
        }
        lappend lines ""
    }
    return [join [concat $lines [summary $results]] \n]
}

# summary

namespace eval sizing {
    # key, words of the plan, lowest, highest
    # At f0 the boosters' pole turns the real part of the output admittance
    # negative, so that row is judged by its size beside 1/R.
    variable targets {
        g_off_r "G off R at most 2.4" {} 2.4
        startup "GR/3 fully on 1.2 to 1.6" 1.2 1.6
        peak_tail "AC current peak to tail at most 0.75" {} 0.75
        rout_low "rout/R at least 1000, 100 kHz" 1000 {}
        rout_f0 "|rout/R| at least 1000, 6 MHz" magnitude 1000
        sink_trough "sink drain at least 0.3 V at the trough" 0.3 {}
        sink_headroom "sink saturation voltage plus 0.1 V at the trough" 0.1 {}
        input_headroom "input device saturated at the trough" 0.0 {}
        lower_headroom "lower cascode headroom at least 0.3 V" 0.3 {}
        upper_headroom "upper cascode headroom at least 0.3 V" 0.3 {}
        capacitance_a "source node sa at most 50 fF" {} 50
        capacitance_b "source node sb at most 50 fF" {} 50
        phase_margin "regulator phase margin at least 60 deg" 60 {}
        undershoot_margin "integrator undershoot after the first burst within its bound" 0 {}
    }
    variable phase_spread 0.15
    variable tail_spread 0.05
}

# margin, negative when missed
proc sizing::margin {value low high} {
    if {$low eq "magnitude"} {
        return [expr {abs($value) - $high}]
    }
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc sizing::verdict {words misses count worst value} {
    set state [expr {$misses ? "not met at $misses of $count points" : "met at $count of $count points"}]
    return "$words: $state; worst [point_name $worst], $value"
}

proc sizing::summary {results} {
    variable rows
    variable targets
    variable phase_spread
    set points [dict keys $results]
    set count [llength $points]
    set forms {}
    foreach {key label form} $rows {
        dict set forms $key $form
    }
    set lines {}
    foreach {key words low high} $targets {
        set misses 0
        set worst ""
        foreach point $points {
            set margin [margin [dict get $results $point $key] $low $high]
            if {$margin < 0} {
                incr misses
            }
            if {$worst eq "" || $margin < $least} {
                set least $margin
                set worst $point
            }
        }
        lappend lines [verdict $words $misses $count $worst \
            [format [dict get $forms $key] [dict get $results $worst $key]]]
    }
    set ordered [lsort -real -index 1 [lmap point $points {
        list $point [dict get $results $point phase]}]]
    lassign [lindex $ordered 0] lowest low
    lassign [lindex $ordered end] highest high
    set spread [expr {$high - $low}]
    set state [expr {$spread <= $phase_spread ? "met" : "not met"}]
    lappend lines [format "phase spread at most %.2f deg: %s, %.3f deg over %d points;\
        lowest %s, highest %s" $phase_spread $state $spread $count \
        [point_name $lowest] [point_name $highest]]
    lappend lines [phase_verdict $results]
    lappend lines [tail_verdict $results]
    return $lines
}

# phase against its value at tt 27 C, which the trim absorbs (row amp_phase)
proc sizing::phase_verdict {results} {
    variable phase_spread
    set words [format "phase within %.2f deg of tt 27 C" $phase_spread]
    if {![dict exists $results {tt 27}]} {
        return "$words: not judged, no tt 27 C run"
    }
    set reference [dict get $results {tt 27} phase]
    set misses 0
    set worst ""
    foreach point [dict keys $results] {
        set change [expr {[dict get $results $point phase] - $reference}]
        if {abs($change) > $phase_spread} {
            incr misses
        }
        if {$worst eq "" || abs($change) > abs($largest)} {
            set largest $change
            set worst $point
        }
    }
    return [verdict $words $misses [dict size $results] $worst [format %+.3f $largest]]
}

# tail against its 27 C value
proc sizing::tail_verdict {results} {
    variable tail_spread
    set words "tail within [expr {round($tail_spread * 100)}]% of 27 C from -40 to 125 C"
    set misses 0
    set judged 0
    set worst ""
    set unjudged 0
    foreach point [dict keys $results] {
        set reference [list [lindex $point 0] 27]
        if {![dict exists $results $reference]} {
            incr unjudged
            continue
        }
        incr judged
        set change [expr {[dict get $results $point tail] / [dict get $results $reference tail] - 1}]
        if {abs($change) > $tail_spread} {
            incr misses
        }
        if {$worst eq "" || abs($change) > abs($largest)} {
            set largest $change
            set worst $point
        }
    }
    if {$unjudged} {
        return "$words: not judged at $unjudged points, whose corner has no 27 C run"
    }
    return [verdict $words $misses $judged $worst [format %+.2f%% [expr {100 * $largest}]]]
}

# command line

proc sizing::main {arguments} {
    variable folder
    set points {}
    set status [catch {
        foreach {option value} $arguments {
            if {$option ne "--point" || $value eq ""} {
                error "usage: sizing.tcl \[--point CORNER,TEMPERATURE\]..."
            }
            lappend points [parse_point $value]
        }
        set whole [expr {[llength $points] == 0}]
        if {$whole} {
            set points [all_points]
        }
        set results {}
        foreach point $points {
            puts stderr "sizing: [point_name $point]"
            dict set results $point [point $point]
        }
    } message]
    if {$status} {
        puts stderr "sizing: $message"
        return 1
    }
    set text [join [list "wien transconductor, hand sizing: one column per point, the\
        plan's targets in brackets" "" [table $results]] \n]
    puts $text
    if {$whole} {
        set channel [open [file join $folder table.txt] w]
        puts $channel $text
        close $channel
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizing::main $argv]
}
