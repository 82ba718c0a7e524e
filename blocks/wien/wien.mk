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

# tempco of the oscillator with 0 to 8 rsil units in each arm, on the
# schematic at tt; the study's arrays are built apart, in build/study
.PHONY: study
study: wien
	@mkdir -p build/study
	ELAPRIM_BUILD=$(CURDIR)/build/study ELAPRIM_CELLS="cells/resarray.tcl blocks/wien/study.tcl" \
		$(MAGIC) lib/elaprim/build.tcl > build/study/build.log 2>&1 \
		|| { grep '^elaprim' build/study/build.log; exit 1; }
	set -o pipefail; $(PYTHON) blocks/wien/study.py | tee build/study/table.txt

# the mismatch row with 500 samples; its report and histogram are committed
# in doc/mc
.PHONY: mc
mc: wien
	@mkdir -p build/mc
	signoff sim signoff/wien.toml mc --samples 500 > build/mc/sim.log 2>&1 \
		|| { tail -5 build/mc/sim.log; exit 1; }
	$(PYTHON) spec/mc_report.py build/signoff/wien.sim.mc/spec/mc doc/mc
