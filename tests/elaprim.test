package require tcltest
namespace import ::tcltest::*

set spec {
    {size 1.0 length 0.5 10}
    {count 2 int 1 4}
    {kind a choice {a b}}
    {pair {1 2} size {1 5 1 5}}
}

test params-defaults {missing keys take their defaults} -body {
    elaprim::params gen $spec {count 3}
} -result {size 1.0 count 3 kind a pair {1 2}}

test params-grid-edge {a value on the 5 nm grid at the limit passes} -body {
    dict get [elaprim::params gen $spec {size 10.000}] size
} -result 10.000

foreach {name params result} {
    just-past-max   {size 10.005} {gen: key 'size': 10.005 um is outside 0.5 to 10 um}
    just-below-min  {size 0.495}  {gen: key 'size': 0.495 um is outside 0.5 to 10 um}
    off-grid        {size 1.001}  {gen: key 'size': 1.001 um is off the 5 nm grid}
    int-past        {count 5}     {gen: key 'count': 5 is outside 1 to 4}
    int-below       {count 0}     {gen: key 'count': 0 is outside 1 to 4}
    choice          {kind c}      {gen: key 'kind': 'c' is not one of: a, b}
    pair-length     {pair {1}}    {gen: key 'pair': '1' is not a pair {w l}}
    pair-l-past     {pair {1 5.005}} {gen: key 'pair l': 5.005 um is outside 1 to 5 um}
} {
    test params-$name "a bad value names its key" -body {
        elaprim::params gen $spec $params
    } -returnCodes error -result $result
}

test params-error-code {errors carry the generator and key} -body {
    catch {elaprim::params gen $spec {count 9}} message options
    dict get $options -errorcode
} -result {ELAPRIM gen count}

test spice-text {a subcircuit with its ports and kit instances} -body {
    elaprim::spice_text cell {a b} {{R1 {a b sub} rppd {w 0.5u l 1.5u}}}
} -result "* cell, written by elaprim from its parameter set\n.subckt cell a b\nXR1 a b sub rppd w=0.5u l=1.5u\n.ends cell\n"

test symbol-pin-order {symbol pins keep subcircuit order on both sides} -body {
    set text [elaprim::symbol_text cell {{a in} {y out} {b in}}]
    regexp -all -inline {name=(\S+) dir=\S+ sim_pinnumber=(\d)} $text
} -result {{name=a dir=in sim_pinnumber=1} a 1 {name=y dir=out sim_pinnumber=2} y 2 {name=b dir=in sim_pinnumber=3} b 3}

test define-twice {a set name may be defined once} -body {
    elaprim::define testgen once {}
    elaprim::define testgen once {}
} -returnCodes error -result {elaprim: set 'once' of testgen is defined twice}

test build-unknown {building an unknown cell fails} -body {
    elaprim::build nosuch_cell
} -returnCodes error -result {elaprim: no parameter set makes cell 'nosuch_cell'}


test fet-grid-width {a MOS width off the 10 nm grid names its key} -body {
    elaprim::check_fet gen {type nmos w 0.335 l 0.5 ring none}
} -returnCodes error -result {gen: key 'w': 0.335 um is not on the 10 nm grid of the kit's MOS generator}

test fet-grid-length {a MOS length off the 10 nm grid names its key} -body {
    elaprim::check_fet gen {type nmos w 0.34 l 0.455 ring none}
} -returnCodes error -result {gen: key 'l': 0.455 um is not on the 10 nm grid of the kit's MOS generator}

test fet-grid-on {sizes on the 10 nm grid pass} -body {
    elaprim::check_fet gen {type nmos w 0.34 l 0.45 ring ptap}
} -result {}

test fet-short-pmos {a pmos just under 0.4 um names l} -body {
    elaprim::check_fet gen {type pmos w 1.0 l 0.39 ring none}
} -returnCodes error -result {gen: key 'l': 0.39 um is under 0.4 um, the shortest sg13_hv_pmos}

test fet-ring-kind {a ring of the wrong kind names ring} -body {
    elaprim::check_fet gen {type pmos w 1.0 l 0.4 ring ptap}
} -returnCodes error -result {gen: key 'ring': 'ptap' does not tie the bulk of pmos devices (none or ntap)}

cleanupTests
