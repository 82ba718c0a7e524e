package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# bad keys and values
set cases {
    unknown-key        {colour red}                              {key 'colour': unknown key*}
    not-a-dict         {kind}                                    {key 'dict': *}
    kind               {kind ptapc}                              {key 'kind': 'ptapc' is not one of: ptap, ntap}
    width-below        {width 0.155}                             {key 'width': 0.155 um is outside 0.16 to 5.0 um}
    width-past         {width 5.005}                             {key 'width': 5.005 um is outside 0.16 to 5.0 um}
    width-off-grid     {width 0.162}                             {key 'width': 0.162 um is off the 5 nm grid}
    width-text         {width wide}                              {key 'width': 'wide' is not a length in um}
    ntap-width-below   {kind ntap width 0.315}                   {key 'width': 0.315 um is under 0.32 um*}
    inner-three        {inner {0 0 10}}                          {key 'inner': '0 0 10' is not a box*}
    inner-off-grid     {inner {0 0 10.002 10}}                   {key 'inner x1': 10.002 um is off the 5 nm grid}
    inner-text         {inner {0 zero 10 10}}                    {key 'inner y0': 'zero' is not a length in um}
    inner-narrow       {inner {0 0 2.495 10}}                    {key 'inner': width 2.495 um is outside 2.5 to 1000 um}
    inner-low          {inner {0 0 10 2.495}}                    {key 'inner': height 2.495 um is outside 2.5 to 1000 um}
    inner-long         {inner {0 0 1000.005 10}}                 {key 'inner': width 1000.005 um is outside 2.5 to 1000 um}
    inner-reversed     {inner {10 0 0 10}}                       {key 'inner': width -10 um is outside 2.5 to 1000 um}
    gap-zero           {gap 0}                                   {key 'gap': 0 um is outside 0.005 to 10 um}
    gap-past           {inner {0 0 10 4} gap 4.005}              {key 'gap': 4.005 um is outside 0.005 to 4 um}
    gap-off-grid       {gap 0.0075}                              {key 'gap': 0.0075 um is off the 5 nm grid}
    gap-text           {gap some}                                {key 'gap': 'some' is not a length in um}
}
foreach {name params pattern} $cases {
    test guardring-bad-$name "a bad dict stops the build and writes nothing" -body {
        bad_dict guardring guardring_bad $params
    } -match glob -result "guardring: $pattern"
}

# limits that pass
foreach {name params} {
    width-least     {width 0.16}
    width-most      {width 5.0}
    ntap-least      {kind ntap width 0.32}
    inner-least     {inner {0 0 2.5 2.5}}
    gap-least       {gap 0.005}
    gap-most        {inner {0 0 10 4} gap 4}
} {
    test guardring-limit-$name "a value at its limit builds" -body {
        elaprim::guardring guardring_limit $params
        lmap path [views_of guardring_limit] {file exists $path}
    } -result {1 1 1 1}
}

# eight sets or more of each kind
foreach kind {ptap ntap} {
    test guardring-sets-$kind "at least eight $kind sets" -body {
        set count 0
        foreach cell [elaprim::cells guardring] {
            lassign [dict get $elaprim::sets $cell] generator params
            if {[dict get [elaprim::params guardring [elaprim::guardring_spec] $params] kind] eq $kind} {
                incr count
            }
        }
        expr {$count >= 8}
    } -result 1
}

# the property elaprim_rings as written in the layout
proc rings_of {cell} {
    set channel [open [file join $elaprim::build mag $cell.mag]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^string elaprim_rings (.*)$} $text -> rings]} {
        return "no elaprim_rings"
    }
    return $rings
}

# lines of the subcircuit other than comments
proc subcircuit_lines {cell} {
    set channel [open [file join $elaprim::build spice $cell.spice]]
    set text [read $channel]
    close $channel
    return [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^\*}]
}

# every set builds its four views
foreach cell [elaprim::cells guardring] {
    lassign [dict get $elaprim::sets $cell] generator params
    set params [elaprim::params guardring [elaprim::guardring_spec] $params]
    set label [dict get {ptap sub ntap well} [dict get $params kind]]

    test guardring-views-$cell "$cell writes its four views" -body {
        elaprim::build $cell
        lmap path [views_of $cell] {file exists $path}
    } -result {1 1 1 1}

    test guardring-ports-$cell "subcircuit ports of $cell follow the layout labels" -body {
        list [subcircuit_ports $cell] [layout_ports $cell]
    } -result [list $label $label]

    test guardring-subcircuit-$cell "$cell has one port and no device" -body {
        subcircuit_lines $cell
    } -result [list ".subckt $cell $label" ".ends $cell"]

    test guardring-rings-$cell "$cell lists its ring in elaprim_rings" -body {
        rings_of $cell
    } -result [list [list [dict get $params kind] $label {*}[dict get $params inner] [dict get $params width]]]
}

# drawing helpers that the other generators call
test guardring-ring-draw {ring_draw returns the outer box of the contact} -body {
    elaprim::begin guardring_helper
    elaprim::ring_draw ptap 1 2 11 7 0.5 sub
} -result {0.5 1.5 11.5 7.5}

test guardring-substrate-tie-ring {substrate_tie with a ring lists it} -body {
    elaprim::begin guardring_helper
    dict get [elaprim::substrate_tie guardring_helper ptap 0 0 10 5] rings
} -result {{ptap sub -1.0 -1.0 11.0 6.0 0.6}}

test guardring-substrate-tie-plain {substrate_tie without a ring lists none} -body {
    elaprim::begin guardring_helper
    dict get [elaprim::substrate_tie guardring_helper none 0 0 10 5] rings
} -result {}

# latch-up reach of tap strips
foreach {name ties spans reach} {
    one-below       {{-1 0}}              {{0 10}}          10.0
    one-above       {{30 31}}             {{0 10}}          30.0
    inside          {{-1 12}}             {{0 10}}          0.0
    two-middle      {{-1 0} {30 31}}      {{0 30}}          15.0
    two-reversed    {{30 31} {-1 0}}      {{0 30}}          15.0
    spans-reversed  {{-1 0}}              {{20 25} {0 10}}  25.0
    middle-outside  {{-1 0} {30 31}}      {{0 5} {25 30}}   5.0
} {
    test guardring-reach-$name "tie reach with ties $ties over spans $spans" -body {
        elaprim::tie_reach $ties $spans
    } -result $reach
}

test guardring-reach-no-tie {a reach without ties is refused} -body {
    elaprim::tie_reach {} {{0 10}}
} -returnCodes error -result {elaprim: tie_reach needs at least one tie}

# A strip 1 um below a box leaves its diffusion top 0.9 um below it, and
# one 1 um above leaves its bottom 0.9 um above.
foreach {name type top strips} {
    one-inside      nmos 19.0  1
    one-past        nmos 19.2  2
    two-inside      pmos 38.0  2
} {
    test guardring-strips-$name "a $type box $top um tall takes $strips tap strips" -body {
        elaprim::begin guardring_strips
        llength [elaprim::bulk_strips mirror $type 0 0 10 $top 1.0 [list [list 0 $top]]]
    } -result $strips
}

foreach {name type top rule tap} {
    nmos  nmos 38.4 LU.b ptap
    pmos  pmos 38.4 LU.a ntap
} {
    test guardring-strips-past-$name "a $type box just too tall for two strips is refused" -body {
        elaprim::begin guardring_strips
        elaprim::bulk_strips diffpair $type 0 0 10 $top 1.0 [list [list 0 $top]]
    } -returnCodes error -result "diffpair: key 'ring': none leaves a diffusion 20.10 um from\
        the nearest tap strip, past the 20.0 um of $rule; use a $tap ring"
}

cleanupTests
