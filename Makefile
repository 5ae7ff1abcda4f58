PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main gmid layout extract layout-png datasheet-plots test pytest check signoff crossings clean

all: main

include rtl/rtl.mk
include flow/flow.mk

# MAIN JOB
# the whole circuit at typical in both bands (frequency, amplitude, count and power), then the
# calibration logic around the typical model, with a few of its targets shown
MAIN := build/main

main: rtl extract
	$(SIGNOFF) sim signoff/fintank.toml run_low --corner tt --samples 0 --out $(MAIN)/run_low
	$(SIGNOFF) sim signoff/fintank.toml run_high --corner tt --samples 0 --out $(MAIN)/run_high
	$(SIGNOFF) sim signoff/fintank.toml cal --corner tt --samples 0 --out $(MAIN)/cal
	@grep -h "^target" $(MAIN)/cal/spec/cal/tt/command.log

gmid:
	$(PYTHON) tools/gmid.py

# LAYOUT
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/fintank_core.gds

build/layout/fintank_core.gds: layout/fintank_core.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/fintank_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no GDS written"; exit 1; }

# signoff's own extraction of the drawn core, with each MOS's parallel fingers merged for the
# whole-circuit benches, which run about four times faster on it
extract: build/extracted/fintank_core_merged.spice

build/extracted/fintank_core_merged.spice: build/layout/fintank_core.gds ip/fintank_core.spice tools/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml fintank_core
	$(PYTHON) tools/merge_fingers.py build/extracted/fintank_core.spice $@

# the committed plot of the drawn core, made again after a layout change
layout-png: layout
	$${PYTHON_EXE:-$(PYTHON)} tools/layout_png.py

# the datasheet's plots, from the run folders of a signoff run on signoff/fintank.toml
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py

# TESTS
test: pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

check: rtl test signoff

signoff: rtl extract
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# CROSSINGS
# each block's shortest bench at the four crossings, outside CI
crossings: extract
	SIGNOFF=$(SIGNOFF) $(PYTHON) tools/crossings.py

clean:
	rm -rf build spec
