# ==============================================================================
# Makefile    Build, typical-corner benches, tests and sign-off of perlim
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/perlim.toml
BENCHES := ac prbs_small prbs_large wake power gain_loop dcoc_loop

.PHONY: all build check-stimulus tt test pytest signoff tables clean

all: tt

# ------------------------------------------------------------------------------
# Generated sources
# ------------------------------------------------------------------------------

build: build/stimulus/prbs7.inc

build/stimulus/prbs7.inc: perlim/stimulus.py perlim/measure.py
	mkdir -p $(dir $@)
	$(PYTHON) -m perlim.stimulus --out $@

# The committed include must equal the one just built.
check-stimulus: build/stimulus/prbs7.inc
	cmp $< benches/prbs7.inc

tables:
	$(PYTHON) -m perlim.gmid --out perlim/tables

# ------------------------------------------------------------------------------
# Typical-corner benches
# ------------------------------------------------------------------------------

tt: build
	@set -e; for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: check-stimulus
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on FAIL and 2 on ERROR; OPEN and PASS exit 0.
signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
