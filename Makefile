SHELL = /bin/bash
PDK_ROOT ?= /opt/pdk
PDK = ihp-sg13g2
export PDK_ROOT PDK
KIT_RC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(KIT_RC)
PYTHON ?= python3
LIBRARY = $(filter-out lib/elaprim/check.tcl,$(wildcard lib/elaprim/*.tcl lib/elaprim/*.py))
GENERATORS = $(basename $(notdir $(wildcard cells/*.tcl)))
CONFIGS = prims bias wien

.PHONY: all cells check test test-tcl test-py check-layout signoff check-mismatch check-sizing \
	check-noise
all: cells bias wien

# parameter sets, one Magic run per file of sets
cells: $(GENERATORS:%=build/stamp/%)

build/stamp/%: cells/%.tcl $(LIBRARY)
	@mkdir -p build/stamp build/log
	ELAPRIM_CELLS=$< $(MAGIC) lib/elaprim/build.tcl > build/log/$*.log 2>&1 \
		|| { grep '^elaprim' build/log/$*.log; exit 1; }
	@grep '^elaprim' build/log/$*.log
	@touch $@

# unit tests, the layout check, sign-off of every configuration, then the
# mismatch rows, the start-up gain and the phase noise against their hand
# figures, each step timed
CHECK_STEPS = test check-layout signoff check-mismatch check-sizing check-noise

check:
	@for step in $(CHECK_STEPS); do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "check: $$step took $$(( $$(date +%s) - start )) s"; \
	done

test: test-tcl test-py

test-tcl:
	@mkdir -p build/log
	$(MAGIC) tests/run.tcl > build/log/test-tcl.log 2>&1; status=$$?; \
		grep -E '^(====|----|run.tcl:|tests:)' build/log/test-tcl.log; exit $$status

test-py:
	$(PYTHON) -m pytest -q tests

# rings closed and centroids aligned on every built cell
check-layout: cells
	@mkdir -p build/log
	@$(MAGIC) lib/elaprim/check.tcl > build/log/check-layout.log 2>&1; status=$$?; \
		grep '^check-layout' build/log/check-layout.log; exit $$status

signoff: cells bias wien
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

# hand mismatch figures against the sigma rows of the last prims sign-off
check-mismatch: cells
	@$(PYTHON) spec/mismatch.py

# the sizing's start-up gain at tt 27 C against the loopgain bench of the
# last wien sign-off, and its regulator loop against the regloop bench, which
# no row runs, so it runs here at tt 27 C
check-sizing:
	@mkdir -p build/log
	@signoff sim signoff/wien.toml regloop --corner tt --schematic > build/log/regloop.log 2>&1 \
		|| { tail -20 build/log/regloop.log; exit 1; }
	@$(PYTHON) spec/sizing_check.py

# each term of the pnoise bench of the last wien sign-off against equation
# (22) of the Wien-bridge paper, with the misses listed on signoff/pending
check-noise:
	@$(PYTHON) spec/noise_check.py

include blocks/bias/bias.mk
include blocks/wien/wien.mk
