SHELL = /bin/bash
PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK
KIT_RC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(KIT_RC)
LIBRARY = $(wildcard lib/elaprim/*.tcl lib/elaprim/*.py)
GENERATORS = $(basename $(notdir $(wildcard cells/*.tcl)))

.PHONY: all cells
all: cells

# parameter sets, one Magic run per file of sets
cells: $(GENERATORS:%=build/stamp/%)

build/stamp/%: cells/%.tcl $(LIBRARY)
	@mkdir -p build/stamp build/log
	ELAPRIM_CELLS=$< $(MAGIC) lib/elaprim/build.tcl > build/log/$*.log 2>&1 \
		|| { grep '^elaprim' build/log/$*.log; exit 1; }
	@grep '^elaprim' build/log/$*.log
	@touch $@

.PHONY: test-tcl
test-tcl:
	$(MAGIC) tests/run.tcl 2>&1 | tee build/log/test-tcl.log | grep -v '^$$' | tail -n 40; \
		exit $${PIPESTATUS[0]}
