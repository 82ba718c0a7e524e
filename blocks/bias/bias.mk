# bias block: the schematic netlist with its library cells, and the layout
# placed from the built cells
BIAS_CELLS = build/stamp/mirror build/stamp/resarray

.PHONY: bias
bias: build/spice/bias_gen.spice build/gds/bias_gen.gds

build/spice/bias_gen.spice: blocks/bias/bias_gen.sch blocks/bias/bias_gen.sym blocks/bias/xschemrc \
		blocks/netlist.py $(BIAS_CELLS)
	$(PYTHON) blocks/netlist.py $< blocks/bias/xschemrc build/spice $@

build/gds/bias_gen.gds: blocks/bias/layout.tcl blocks/bias/compare_cells.py $(LIBRARY) $(BIAS_CELLS)
	@mkdir -p build/log
	$(MAGIC) blocks/bias/layout.tcl > build/log/bias_gen.log 2>&1 \
		|| { grep '^bias' build/log/bias_gen.log; exit 1; }
	@grep '^bias' build/log/bias_gen.log
