# ------------------------------------------------------------------------
# Makefile    netlists, sequencer build, main job and tests
# ------------------------------------------------------------------------
SHELL       := /bin/bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG      := signoff/dogwood.toml
LONG        := benches/long.toml
JOBS        ?= $(shell nproc)

LEVELS      := build/xschem/dogwood_core.spice build/xschem/dogwood.spice
TRANSISTOR  := build/xschem/dogwood_tr.spice
SEQUENCER   := build/rtl/dogwood_seq.vvp
BLOCKS      := gm_block trim_block osc_block dac_block fdc_block seq_block
INPUTS      := -10 0 10

.PHONY: all build main long test clean setup fdc-delays

all: main

build: $(LEVELS) $(TRANSISTOR) $(SEQUENCER)

# ---------------------------------------------------------------- tools
setup:
	@python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --quiet pytest

# ---------------------------------------------------------------- sequencer
$(SEQUENCER): rtl/dogwood_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- xschem levels
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $< > $(@D)/$*.log 2>&1
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

# ---------------------------------------------------------------- transistor-FDC levels
# Both levels again as dogwood_tr and dogwood_core_tr, with the FDC as kit-cell transistors
# instead of its event view, so that the power bench counts the logic's VDDD current.
$(TRANSISTOR): build/xschem/dogwood.spice
	sed -e 's/^\.subckt dogwood /.subckt dogwood_tr /' \
	    -e 's/^\.subckt dogwood_core /.subckt dogwood_core_tr /' \
	    -e 's/ dogwood_core$$/ dogwood_core_tr/' \
	    -e 's/ dogwood_fdc_event$$/ dogwood_fdc/' $< > $@
	grep -q '^\.subckt dogwood_tr ' $@
	grep -q '^\.subckt dogwood_core_tr ' $@
	grep -q '^xcore .* dogwood_core_tr$$' $@
	grep -q '^xfdc .* dogwood_fdc$$' $@
	! grep -q 'dogwood_fdc_event' $@

# ---------------------------------------------------------------- FDC event delays
fdc-delays:
	python3 scripts/fdc_delays.py cells/dogwood_fdc_event.spice

# ---------------------------------------------------------------- main job
# About 2 hours of CPU for each input (1,859 clocks at 3.2 s to 4.5 s), the three run side by side.
main: setup build
	signoff sim $(LONG) convert --corner tt --at iin=-10,0,10 \
	    | grep -E '^convert|^Not' | sed 's/, /\n    /g' | grep -E '^convert|converted_na|target_na|error_na|wake_us|settle_us|comparator_miss|fdc_miss'

# ---------------------------------------------------------------- long testbenches
long: setup build
	signoff sim $(LONG) offset --corner tt --at vref=0.6,0.85,1.1
	signoff sim $(LONG) untrimmed --corner tt --at vref=0.6,0.85,1.1
	signoff sim $(LONG) psrr --corner tt --at iin=0,8

# ---------------------------------------------------------------- tests
# A block testbench fails the tests when it crashes or prints no figures. A
# row that it misses is judged, with the pending list, by signoff run.
test: setup build
	python3 -m pytest -q tests
	@status=0; for bench in $(BLOCKS); do \
	    echo "== $$bench"; \
	    signoff sim $(CONFIG) $$bench --corner tt > build/$$bench.log 2>&1; rc=$$?; \
	    cat build/$$bench.log; \
	    grep -q "^$$bench tt: .*=" build/$$bench.log || status=1; \
	    grep -qi 'error\|no line\|void\|time-out\|timed out' build/$$bench.log && status=1; \
	    if [ $$rc -ne 0 ] && ! grep -q '^row .* missed' build/$$bench.log; then status=1; fi; \
	done; exit $$status

clean:
	rm -rf build
