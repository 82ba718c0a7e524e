package require tcltest
namespace import ::tcltest::*

namespace eval sizing_test {
    variable script [file join $::root blocks wien sizing.tcl]
}
source $sizing_test::script
set sizing::folder [file join $elaprim::build tmp sizing]

# one point of the script, run once for the tests that read it
proc sizing_test::room {} {
    variable room
    if {![info exists room]} {
        set room [sizing::point {tt 27}]
    }
    return $room
}

# an ngspice stand-in from a shell body, named by WIEN_NGSPICE while body runs
proc sizing_test::with_fake {shell body} {
    set path [makeFile "#!/bin/sh\n$shell" fake_ngspice]
    file attributes $path -permissions 0755
    set ::env(WIEN_NGSPICE) $path
    set status [catch {uplevel 1 $body} result options]
    unset ::env(WIEN_NGSPICE)
    removeFile fake_ngspice
    return -options $options $result
}

# Drain current of the input device alone at the point's terminal voltages,
# with the gate moved by step; the kit's own operating-point value.
proc sizing_test::input_current {room step} {
    set gate [expr {[dict get $room vbn] + $step}]
    set deck [sizing::deck [list "input device alone" ".lib cornerMOShv.lib mos_tt" \
        ".temp 27" "vg g 0 $gate" "vs s 0 [dict get $room s]" "vd d 0 [dict get $room d]" \
        "xinput d g s 0 sg13_hv_nmos $sizing::input"] \
        [concat op [sizing::measure [dict create ids {@n.xinput.nsg13_hv_nmos[ids]}]]]]
    return [dict get [sizing::run {tt 27} hand_[expr {$step > 0 ? "up" : "down"}] $deck ids] ids]
}

# one operating point against hand figures

test sizing-g-formula {G fully on from the AC run is within 3% of the formula} -body {
    set room [sizing_test::room]
    set ratio [expr {[dict get $room g_on] / [dict get $room g_formula]}]
    list [expr {abs($ratio - 1) < 0.03}] [expr {[dict get $room g_on] > 50}]
} -result {1 1}

test sizing-gm-id {gm/Id agrees with a difference of the kit's drain currents} -body {
    set room [sizing_test::room]
    set step 2e-3
    set up [sizing_test::input_current $room $step]
    set down [sizing_test::input_current $room -$step]
    set hand [expr {($up - $down) / (2 * $step) / (($up + $down) / 2)}]
    set ratio [expr {[dict get $room gm_id] / $hand}]
    list [expr {abs($ratio - 1) < 0.02}] [expr {$hand > 5 && $hand < 30}]
} -result {1 1}

test sizing-levels {the levels follow the stated rules at tt, 27 C} -body {
    set room [sizing_test::room]
    list [expr {abs(min([dict get $room sink_headroom] - $sizing::sink_margin,
                        [dict get $room sink_trough] - $sizing::sink_trough)) < 0.005}] \
        [expr {abs([dict get $room d] - [dict get $room vbn]) < 0.002}] \
        [expr {abs([dict get $room x] - 2.7) < 0.1}] \
        [expr {abs([dict get $room startup] - [dict get $room g_on] * [dict get $room resistance] / 3e3) < 1e-9}]
} -result {1 1 1 1}

# points

test sizing-point {a known point is split into corner and temperature} -body {
    sizing::parse_point ss,-40
} -result {ss -40}

test sizing-point-corner {an unknown corner is refused and named} -body {
    sizing::parse_point nokit,27
} -returnCodes error -result {unknown corner "nokit" in "nokit,27": the corners are tt ss ff sf fs}

test sizing-point-temperature {an unknown temperature is refused and named} -body {
    sizing::parse_point tt,85
} -returnCodes error -match glob -result {unknown temperature "85" in "tt,85": *}

test sizing-point-form {a point without a temperature is refused} -body {
    sizing::parse_point tt
} -returnCodes error -match glob -result {bad point "tt": *}

test sizing-command-bad-point {the script stops with status 1 on a bad point} -body {
    set failed [catch {exec tclsh $sizing_test::script --point nokit,27} message options]
    list $failed [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
        [string match {*sizing: unknown corner "nokit"*} $message]
} -result {1 CHILDSTATUS 1 1}

# failed runs

test sizing-silent-ngspice {a run that prints nothing stops the script and names the run} -body {
    sizing_test::with_fake "exit 0" {
        sizing::operating {tt 27}
    }
} -returnCodes error -result {tt 27 C op_1: no value of v_s in the ngspice log}

test sizing-failing-ngspice {a run whose ngspice fails names the run} -body {
    sizing_test::with_fake "echo 'Error: no convergence'; exit 1" {
        sizing::operating {ss 125}
    }
} -returnCodes error -match glob -result {ss 125 C op_1: ngspice failed (*}

test sizing-main-failed-run {main returns 1 and prints no table after a failed run} -body {
    sizing_test::with_fake "exit 0" {
        sizing::main {--point tt,27}
    }
} -result 1 -errorOutput "sizing: tt 27 C\nsizing: tt 27 C op_1: no value of v_s in the ngspice log\n"

test sizing-garbled-value {a value that is not a number is refused} -body {
    sizing::parse_values {tt 27 C gain} "g_on_real = 1.2.3e-5\ng_off_real = 4e-5\n" \
        {g_off_real g_on_real}
} -returnCodes error -result {tt 27 C gain: value of g_on_real is not a number: 1.2.3e-5}

test sizing-nan-value {nan is not a value} -body {
    sizing::parse_values {ff -40 C nodecap} "capacitance_a = nan\n" capacitance_a
} -returnCodes error -result {ff -40 C nodecap: value of capacitance_a is not a number: nan}

test sizing-missing-value {a missing value names the first error of the log} -body {
    sizing::parse_values {sf 125 C output} \
        "output_low_real = 1e-13\nError: no such vector output_f0\n" {output_low_real output_f0_real}
} -returnCodes error \
    -result {sf 125 C output: no value of output_f0_real in the ngspice log: Error: no such vector output_f0}

test sizing-values {values keep their names and drop plot prefixes} -body {
    sizing::parse_values {tt 27 C op_1} "ac1.g_1 = 2.5e-05\nnoise\ng_2 = -1\n" {g_1 g_2}
} -result {g_1 2.5e-05 g_2 -1}

# helpers

test sizing-crossing {G R = 3 is interpolated between two gates} -body {
    lassign [sizing::crossing {0.0 1.0 0.1 2.0 0.2 4.0} 3.0] low high gate
    list $low $high [format %.4f $gate]
} -result {0.1 0.2 0.1500}

test sizing-crossing-never {a gain that never reaches 3/R is an error} -body {
    sizing::crossing {0.0 1.0 0.1 2.0} 3.0
} -returnCodes error -result {G R stays below 3 up to a gate of 0.1 V}

test sizing-crossing-above {a gain above 3/R with the bridge off is an error} -body {
    sizing::crossing {0.0 3.5 0.1 4.0} 3.0
} -returnCodes error -result {G R is 3.500 at the first gate, 0.0 V, not below 3}

test sizing-network {|Y| R of the Wien network at x at f0} -body {
    format %.6f [sizing::network_admittance]
} -result [format %.6f [expr {sqrt(1.8)}]]

# regulator loop by hand: with the zero string alone L = D E Rz / (j w), which
# crosses unity at D E Rz with 90 deg of margin; with the integrator alone
# L = -D E / (w^2 C), which crosses at sqrt(D E / C) with none
test sizing-loop-zero-alone {a loop of the zero string alone crosses at D E Rz} -body {
    lassign [sizing::crossover 2e-7 5e4 1e3 0.0 3e7] omega margin
    list [format %.4g $omega] [format %.2f $margin]
} -result {3e+05 90.00}

test sizing-loop-integrator-alone {a loop of the integrator alone has no margin} -body {
    lassign [sizing::crossover 3e-7 0.0 2e-12 0.0 6e7] omega margin
    list [format %.4g $omega] [format %.2f [expr {abs($margin)}]]
} -result [list [format %.4g [expr {sqrt(3e-7 * 6e7 / 2e-12)}]] 0.00]

test sizing-loop-zero-margin {the zero adds atan(w Rz C) of margin} -body {
    # at the crossing |L| = D E sqrt(1 + (w Rz C)^2) / (w^2 C) = 1
    lassign [sizing::crossover 1e-7 1e5 1e-11 0.0 5e7] omega margin
    set expected [expr {atan($omega * 1e5 * 1e-11) * 180 / acos(-1)}]
    set size [expr {1e-7 * 5e7 * hypot(1.0, $omega * 1e5 * 1e-11) / ($omega ** 2 * 1e-11)}]
    list [format %.4f $size] [expr {abs($margin - $expected) < 1e-6}]
} -result {1.0000 1}

test sizing-loop-envelope-pole {an envelope pole p moves the crossing to sqrt((D E Rz)^2 - p^2)} -body {
    lassign [sizing::crossover 2e-7 5e4 1e3 0.0 3e7 1e5] omega margin
    list [format %.4g $omega] [format %.2f $margin]
} -result [list [format %.4g [expr {sqrt(9e10 - 1e10)}]] \
    [format %.2f [expr {180 - atan(sqrt(8.0)) * 180 / acos(-1)}]]]

test sizing-loop-no-crossing {a loop below unity everywhere is an error} -body {
    sizing::crossover 1e-15 1.0 1e-9 0.0 1.0
} -returnCodes error -result {the regulator loop does not cross unity between 1e2 and 1e9 rad/s}

test sizing-detector-gain {the regulated amplitude and slope of an exponential discharge} -body {
    set regulator [dict create pullup 4e-8]
    set index 0
    foreach amplitude $sizing::detector_amplitudes {
        dict set regulator discharge_$index [expr {4e-8 * exp(($amplitude - 0.29) / 0.04)}]
        incr index
    }
    lassign [sizing::detector_gain $regulator] regulated slope
    list [format %.6f $regulated] [format %.6g $slope]
} -result [list 0.290000 [format %.6g [expr {4e-8 / 0.04}]]]

test sizing-detector-gain-short {a discharge below the pull-up at every amplitude is an error} -body {
    set regulator [dict create pullup 4e-8]
    set index 0
    foreach amplitude $sizing::detector_amplitudes {
        dict set regulator discharge_$index 1e-8
        incr index
    }
    sizing::detector_gain $regulator
} -returnCodes error -match glob -result {the detectors' discharge does not reach the pull-up of 40.0 nA*}

# with a loop far above the zero the envelope follows the string and the
# integrator alone, 1 / (1 + s R C), which leaves the band at R C ln(10)
test sizing-envelope-step {a fast loop's step settles as R C} -body {
    lassign [sizing::envelope_step 1e3 0.0 1e5 1e-11 1e-14] overshoot settle
    list [format %.1f $overshoot] [expr {abs($settle / (1e-6 * log(10)) - 1) < 0.02}]
} -result {0.0 1}

test sizing-envelope-step-ringing {a loop of little margin overshoots} -body {
    lassign [sizing::envelope_step 90.0 0.0 1e4 1e-11 1e-12] overshoot settle
    expr {$overshoot > 20}
} -result 1

test sizing-burst {burst figures by hand} -body {
    set regulator [dict create pullup 4e-8 integrator 2e-12 zero 2e5 limit 1e-6 \
        discharge_[llength $sizing::detector_amplitudes] 4.4e-7]
    set figures [sizing::burst_figures 9.0 0.27 $regulator]
    set omega0 [expr {2 * acos(-1) * $sizing::frequency}]
    set slew [expr {4e-7 / 2e-12}]
    set decay [expr {sqrt(4 * log($sizing::burst_amplitude / 0.27) / (9.0 * $omega0 * $slew))}]
    set bound [expr {sqrt(4 * log(1 / 0.3) * 4e-8 / (2e-12 * 9.0 * $omega0))}]
    list [format %.4f [dict get $figures slew]] [format %.2f [dict get $figures release]] \
        [expr {abs([dict get $figures decay] / ($decay * 1e6) - 1) < 1e-9}] \
        [expr {abs([dict get $figures undershoot] - ($slew * $decay - 0.08) * 1e3) < 1e-9}] \
        [expr {abs([dict get $figures undershoot_bound] / ($bound * 1e3) - 1) < 1e-9}]
} -result {0.2000 80.00 1 1 1}

test sizing-margin {a band's margin is to its nearer edge, negative outside} -body {
    list [sizing::margin 1.25 1.2 1.6] [sizing::margin 1.65 1.2 1.6] \
        [sizing::margin 1.0 1.2 1.6] [sizing::margin -2e5 magnitude 1000] \
        [sizing::margin 0.2 0.3 {}]
} -result [list [expr {1.25 - 1.2}] [expr {1.6 - 1.65}] [expr {1.0 - 1.2}] 199000.0 \
    [expr {0.2 - 0.3}]]

test sizing-summary-worst {the worst point is found whichever order the points come in} -body {
    set keys {g_off_r startup peak_tail rout_low rout_f0 sink_trough sink_headroom
        input_headroom lower_headroom upper_headroom capacitance_a capacitance_b phase tail
        phase_margin undershoot_margin}
    set good [dict create g_off_r 2.0 startup 1.4 peak_tail 0.6 rout_low 1e8 rout_f0 -1e5 \
        sink_trough 0.35 sink_headroom 0.15 input_headroom 0.5 lower_headroom 0.4 \
        upper_headroom 0.4 capacitance_a 20 capacitance_b 20 phase -0.3 tail 15 phase_margin 65 \
        undershoot_margin 10]
    set low [dict replace $good startup 1.19 phase -0.2]
    set lines {}
    foreach order [list [list {tt 27} $good {ss 125} $low] [list {ss 125} $low {tt 27} $good]] {
        set results {}
        foreach {point figures} $order {
            dict set results $point $figures
        }
        set summary [sizing::summary $results]
        lappend lines [lindex $summary 1] [lindex $summary end-2] [lindex $summary end-1]
    }
    lsort -unique $lines
} -result [list \
    {GR/3 fully on 1.2 to 1.6: not met at 1 of 2 points; worst ss 125 C, 1.190} \
    {phase spread at most 0.15 deg: met, 0.100 deg over 2 points; lowest tt 27 C, highest ss 125 C} \
    {phase within 0.15 deg of tt 27 C: met at 2 of 2 points; worst ss 125 C, +0.100}]

foreach {name phase verdict} {
    inside  -0.449 {met at 2 of 2 points; worst ss 125 C, -0.149}
    past    -0.451 {not met at 1 of 2 points; worst ss 125 C, -0.151}
    none    -0.300 {met at 2 of 2 points; worst tt 27 C, +0.000}
} {
    test sizing-phase-$name "phase $phase against -0.3 at tt 27 C" -body {
        sizing::phase_verdict [dict create {tt 27} {phase -0.3} {ss 125} [list phase $phase]]
    } -result "phase within 0.15 deg of tt 27 C: $verdict"
}

test sizing-phase-no-reference {without tt 27 C the phase is not judged} -body {
    sizing::phase_verdict [dict create {ss 125} {phase -0.3}]
} -result {phase within 0.15 deg of tt 27 C: not judged, no tt 27 C run}

cleanupTests
