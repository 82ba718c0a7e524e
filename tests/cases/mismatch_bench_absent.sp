an instance of a cell that has no netlist
xweak weak weak 0 0 mismatch_absent_cell
iweak 0 weak 0.1u
.end
