# xschem's own devices, the kit's devices and the symbols that make cells
# writes; blocks/netlist.py names the folder of the cells it netlists against
# in ELAPRIM_SYMBOLS
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
if {[info exists env(PDK_ROOT)]} {
    append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem
} else {
    append XSCHEM_LIBRARY_PATH :/opt/pdk/ihp-sg13g2/libs.tech/xschem
}
if {[info exists env(ELAPRIM_SYMBOLS)]} {
    append XSCHEM_LIBRARY_PATH :$env(ELAPRIM_SYMBOLS)
} else {
    append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. .. build xschem]]
}
# the oscillator places the other cells of this folder and bias_gen
append XSCHEM_LIBRARY_PATH :[file normalize [file dirname [info script]]]
append XSCHEM_LIBRARY_PATH :[file normalize [file join [file dirname [info script]] .. bias]]
