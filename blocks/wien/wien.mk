# oscillator cells: the schematic netlists with their library cells
WIEN_CELLS = build/stamp/resarray build/stamp/caparray

.PHONY: wien
wien: build/spice/wien_res.spice build/spice/wien_cap.spice build/spice/wien_amp.spice \
	build/spice/wien_reg.spice build/spice/wien_buf.spice build/spice/wien_osc.spice

# the transconductor also places mirrors and pairs
build/spice/wien_amp.spice: build/stamp/mirror build/stamp/diffpair

# the oscillator appends the netlists of its cells and of bias_gen
build/spice/wien_osc.spice: build/spice/wien_amp.spice build/spice/wien_res.spice \
	build/spice/wien_cap.spice build/spice/wien_reg.spice build/spice/wien_buf.spice \
	build/spice/bias_gen.spice blocks/wien/wien_osc.sch blocks/bias/bias_gen.sym

build/spice/wien_%.spice: blocks/wien/wien_%.sch blocks/wien/wien_%.sym blocks/wien/xschemrc \
		blocks/netlist.py $(WIEN_CELLS)
	$(PYTHON) blocks/netlist.py $< blocks/wien/xschemrc build/spice $@

# hand sizing of the transconductor at every corner and temperature
.PHONY: sizing
sizing:
	@mkdir -p build/sizing
	tclsh blocks/wien/sizing.tcl
