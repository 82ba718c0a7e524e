# hand sizing of the transconductor at every corner and temperature
.PHONY: sizing
sizing:
	@mkdir -p build/sizing
	tclsh blocks/wien/sizing.tcl
