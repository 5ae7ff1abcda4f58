PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main gmid test pytest check signoff clean

all: main

include rtl/rtl.mk

# MAIN JOB
# the whole circuit at typical in both bands: frequency, amplitude, count and power
main: rtl
	$(SIGNOFF) sim signoff/fintank.toml run_low --corner tt --samples 0
	$(SIGNOFF) sim signoff/fintank.toml run_high --corner tt --samples 0

gmid:
	$(PYTHON) tools/gmid.py

# TESTS
test: pytest rtl-test

pytest:
	$(PYTHON) -m pytest -q tests

check: rtl test signoff

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
