# the core first, then every generator; check.tcl and build.tcl are scripts
package ifneeded elaprim 0.1 [list apply {{dir} {
    foreach file {elaprim draw guardring} {
        source [file join $dir $file.tcl]
    }
    foreach path [lsort [glob -directory $dir *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name ni {elaprim draw guardring pkgIndex build check}} {
            source $path
        }
    }
}} $dir]
