package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# bad keys and values
set cases {
    unknown-key      {units {{rppd 2}} colour red}              {key 'colour': unknown key*}
    not-a-dict       {units}                                     {key 'dict': *}
    off-grid-width   {unit_rppd {0.502 1.5}}                     {key 'unit_rppd w': 0.502 um is off the 5 nm grid}
    narrow-width     {unit_rppd {0.45 1.5}}                      {key 'unit_rppd w': 0.45 um is outside 0.5 to 10 um}
    long-rsil        {unit_rsil {0.5 50.005}}                    {key 'unit_rsil l': 50.005 um is outside 0.5 to 50 um}
    size-not-pair    {unit_rppd 0.5}                             {key 'unit_rppd': '0.5' is not a pair*}
    text-length      {unit_rppd {wide 1.5}}                      {key 'unit_rppd w': 'wide' is not a length in um}
    unit-kind        {units {{rhigh 2}}}                         {key 'units': string 1 has unit kind 'rhigh'*}
    unit-count       {units {{rppd 0}}}                          {key 'units': string 1 has count '0'*}
    unit-odd-list    {units {{rppd}}}                            {key 'units': string 1 'rppd' is not a list*}
    no-strings       {units {}}                                  {key 'units': gives 0 strings*}
    dummies-range    {dummies 5}                                 {key 'dummies': 5 is outside 0 to 4}
    dummies-text     {dummies two}                               {key 'dummies': 'two' is not a whole number}
    rows-divide      {units {{rppd 3}} rows 2}                   {key 'rows': 2 rows do not divide the 3 rppd units of string 1}
    two-odd          {units {{rppd 3} {rppd 5}}}                 {key 'units': 2 kinds of unit have an odd count*}
    ring-kind        {ring ntap}                                 {key 'ring': 'ntap' is not one of: none, ptap}
    order-token      {units {{rppd 2}} order {1 x}}              {key 'order': token 'x' is not N or Ns}
    order-count      {units {{rppd 2} {rppd 2}} order {1 2 2}}   {key 'order': holds 1 units of string:kind 1:rppd*}
}
foreach {name params pattern} $cases {
    test resarray-bad-$name "a bad dict stops the build and writes nothing" -body {
        bad_dict resarray resarray_bad $params
    } -match glob -result "resarray: $pattern"
}

# every set builds its four views
foreach cell [elaprim::cells resarray] {
    test resarray-views-$cell "$cell writes its four views" -body {
        elaprim::build $cell
        lmap path [views_of $cell] {file exists $path}
    } -result {1 1 1 1}

    test resarray-ports-$cell "subcircuit ports of $cell follow the layout labels" -body {
        expr {[subcircuit_ports $cell] eq [join [layout_ports $cell]]}
    } -result 1

    test resarray-layers-$cell "$cell has EXTBlock on every resistor and no nSD on rppd" -body {
        gds_layers_ok $cell
    } -match glob -result "*EXTBlock on each, no nSD on rppd"
}

# centroid order
test resarray-order-palindrome {one row is a palindrome of evenly spread pairs} -body {
    elaprim::resarray_row {units {{rppd 4} {rppd 2}} rows 1 order centroid} \
        [elaprim::resarray_strings {units {{rppd 4} {rppd 2}}}]
} -result {{{1 rppd} {2 rppd} {1 rppd} {1 rppd} {2 rppd} {1 rppd}}}

test resarray-order-two-rows {the second row mirrors the first} -body {
    set two [elaprim::resarray_row {units {{rppd 6} {rppd 2}} rows 2 order centroid} \
        [elaprim::resarray_strings {units {{rppd 6} {rppd 2}}}]]
    list [llength $two] [expr {[lindex $two 1] eq [lreverse [lindex $two 0]]}]
} -result {2 1}

test resarray-nominal {nominal unit resistance from the kit's tt values} -body {
    format %.1f [elaprim::resistance rppd 0.5 1.5]
} -result 901.7

test resarray-dict-lines {a dict written over several lines is stored on one line} -body {
    elaprim::resarray resarray_lines "units {\n    {rppd 2}\n    {rppd 2}\n}"
    set channel [open [file join $elaprim::build mag resarray_lines.mag]]
    set text [read $channel]
    close $channel
    regexp -line {^string elaprim_dict (.*)$} $text -> stored
    lrange [dict get $stored units] 0 end
} -cleanup {
    foreach path [views_of resarray_lines] {
        file delete $path
    }
} -result {{rppd 2} {rppd 2}}

test resarray-subcircuit-no-m {no m= on a project subcircuit, repeated instances} -body {
    set channel [open [file join $elaprim::build spice resarray_pair.spice]]
    set text [read $channel]
    close $channel
    list [regexp -line {^X\S+ .* resarray_} $text] [llength [regexp -all -inline -line {^XR} $text]]
} -result {0 8}

cleanupTests
