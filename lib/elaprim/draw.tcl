namespace eval elaprim {
    variable terminals [dict create]
    variable port_index 0
    variable current ""
}

# painting

proc elaprim::coords {x0 y0 x1 y1} {
    set list {}
    foreach v [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                   [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]] {
        # snap to the 5 nm grid, as Magic's internal unit is 5 nm
        lappend list [format %.3fum [expr {round($v / 0.005) * 0.005}]]
    }
    return $list
}

proc elaprim::rect {layer x0 y0 x1 y1} {
    box {*}[coords $x0 $y0 $x1 $y1]
    paint $layer
}

# a straight wire of the given width between two points on one axis
proc elaprim::wire {layer width x0 y0 x1 y1} {
    set h [expr {$width / 2.0}]
    if {abs($y1 - $y0) < 1e-9} {
        rect $layer [expr {min($x0, $x1) - $h}] [expr {$y0 - $h}] \
            [expr {max($x0, $x1) + $h}] [expr {$y0 + $h}]
    } elseif {abs($x1 - $x0) < 1e-9} {
        rect $layer [expr {$x0 - $h}] [expr {min($y0, $y1) - $h}] \
            [expr {$x0 + $h}] [expr {max($y0, $y1) + $h}]
    } else {
        error "elaprim: wire from ($x0 $y0) to ($x1 $y1) is not straight"
    }
}

# A contact area in Magic stands for the cuts and both metals' enclosure,
# so one square of the via type joins the two layers.
proc elaprim::via {type x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Stacked vias from metal FROM up to metal TO at one point. The metals in
# between get a 0.4 um square, since a lone via square is under their
# minimum area (M2.d and up, 0.144 um2).
proc elaprim::stack {from to x y {size 0.3}} {
    set types {via1 via2 via3 via4}
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        via [lindex $types [expr {$level - 1}]] $x $y $size
    }
}

# ports

proc elaprim::pin {name layer x0 y0 x1 y1 {direction inout}} {
    variable port_index
    box {*}[coords $x0 $y0 $x1 $y1]
    paint $layer
    label $name c $layer
    incr port_index
    port make $port_index
    port class [dict get {in input out output inout bidirectional} $direction]
}

# kit devices

# Places a kit device with its lower-left corner at (x, y) and returns its
# instance name. The first use of a size draws it with magic::gencell; later
# uses place the same cell, renamed after its parameters so that every
# build names it alike.
proc elaprim::device {kind instance x y params} {
    variable terminals
    set name $kind
    foreach key [lsort [dict keys $params]] {
        set value [dict get $params $key]
        if {[string is double -strict $value]} {
            set value [string map {. p - m} [format %g $value]]
        }
        append name _$key$value
    }
    box {*}[coords $x $y $x $y]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set defaults [sg13g2::${kind}_defaults]
        set before [cellname list allcells]
        magic::gencell sg13g2::$kind $instance {*}[dict merge $defaults $params]
        set after [cellname list allcells]
        set made [lindex [lmap c $after {expr {$c in $before ? [continue] : $c}}] 0]
        cellname rename $made $name
        terminals_of $name
    } else {
        getcell $name
        identify $instance
    }
    return $name
}

# Reads the labels of a device cell once, relative to its lower-left corner.
proc elaprim::terminals_of {name} {
    variable terminals
    variable current
    if {[dict exists $terminals $name]} {
        return [dict get $terminals $name]
    }
    load $name
    select top cell
    lassign [box values] llx lly urx ury
    set result [dict create bbox [list 0 0 [expr {$urx - $llx}] [expr {$ury - $lly}]]]
    foreach label [lsort -unique [lmap l [label_names] {set l}]] {
        findlabel $label
        lassign [box values] x0 y0 x1 y1
        dict set result $label [list [expr {($x0 + $x1) / 2.0 - $llx}] \
                                     [expr {($y0 + $y1) / 2.0 - $lly}]]
    }
    load $current
    dict set terminals $name $result
    return $result
}

proc elaprim::label_names {} {
    select top cell
    set names {}
    set index [port first]
    while {$index >= 0} {
        lappend names [port $index name]
        set index [port $index next]
    }
    return $names
}

# cell start and finish

# Each cell starts from an empty memory: Magic drops the pSD of an rppd from
# the GDS of a second cell that places an already written device cell.
# Magic's load reads a layout of the same name from the working folder, so
# the cells are made in memory before they are loaded.
proc elaprim::begin {cell} {
    variable port_index 0
    variable current $cell
    variable terminals [dict create]
    if {"elaprim_scratch" ni [cellname list allcells]} {
        cellname create elaprim_scratch
    }
    load elaprim_scratch -silent
    foreach old [cellname list allcells] {
        if {$old ni {elaprim_scratch (UNNAMED)}} {
            cellname delete $old
        }
    }
    cellname create $cell
    load $cell -silent
    select top cell
    return $cell
}

# Writes the four views through a scratch folder and moves them into the
# build folder only when all were written, so that a failed build leaves no
# view behind.
proc elaprim::finish {cell spice symbol properties} {
    variable library
    set python [python_command]
    set build [build_folder]
    set scratch [file join $build tmp $cell]
    load $cell
    select top cell
    dict for {key value} $properties {
        # line breaks become spaces, since Magic writes each property on one
        # line of the layout and a value across lines leaves it unreadable
        property $key [string map {\n " "} $value]
    }
    set children [cellname list children $cell]
    set here [pwd]
    file delete -force $scratch
    file mkdir $scratch
    try {
        # Magic saves the cell, its device cells and the GDS into its working
        # folder, and save with a path would rename the cell after the path,
        # so all are written from inside the scratch folder.
        cd $scratch
        save $cell
        foreach child $children {
            load $child
            save $child
        }
        load $cell
        gds write $cell.gds
        cd $here
        exec $python [file join $library gdsfix.py] [file join $scratch $cell.gds]
        write_text [file join $scratch $cell.spice] $spice
        write_text [file join $scratch $cell.sym] $symbol
        # every folder before the first move, so that a folder that cannot be
        # made stops the build with no view moved
        set kinds {mag *.mag gds *.gds spice *.spice xschem *.sym}
        foreach {folder pattern} $kinds {
            file mkdir [file join $build $folder]
        }
        foreach {folder pattern} $kinds {
            foreach path [glob -nocomplain -directory $scratch $pattern] {
                file rename -force $path [file join $build $folder [file tail $path]]
            }
        }
    } finally {
        cd $here
        file delete -force $scratch
    }
    return $cell
}

# Boxes of a device cell from its lower-left corner, of the keys asked for:
# the diffusion, the drawn extent, the gate pad, and the metal1 strip and
# metal2 landing over the diffusion.
proc elaprim::device_outline {name {keys {diffusion extent pad strip landing}}} {
    variable current
    load $name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set result [dict create]
    foreach {key layers} {
        diffusion hvndiff,hvpdiff,hvnmos,hvpmos,hvndiffc,hvpdiffc
        extent poly,polycont,metal1,metal2
        pad polycont
        strip metal1
        landing metal2
    } {
        if {$key ni $keys} {
            continue
        }
        set area [list $x0 $y0 $x1 $y1]
        if {$key in {strip landing}} {
            lassign [dict get $result diffusion] p0 q0 p1 q1
            set area [list [expr {$x0 + $p0}] [expr {$y0 + $q0}] [expr {$x0 + $p1}] [expr {$y0 + $q1}]]
        }
        box {*}[coords {*}$area]
        select clear
        select area $layers
        if {[catch {select bbox} found] || [llength $found] != 4} {
            load $current
            error "elaprim: device cell $name has no $layers"
        }
        lassign $found p0 q0 p1 q1
        dict set result $key [list [expr {$p0 - $x0}] [expr {$q0 - $y0}] \
                                   [expr {$p1 - $x0}] [expr {$q1 - $y0}]]
    }
    select clear
    load $current
    return $result
}
