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
SPLIT       := build/xschem/dogwood_split.spice
SLICES      := build/benches/slice_event.sp build/benches/slice_tr.sp
CROSSINGS   := benches/crossings.toml
CROSSED     := slow_cold_high fast_hot_low slow_passives_low fast_passives_high
CROSS_BENCHES := gm_block trim_block osc_block dac_block fdc_block seq_block curvature_block startup stability powerdown
SEQUENCER   := build/rtl/dogwood_seq.vvp
BLOCKS      := gm_block trim_block osc_block dac_block seq_block
INPUTS      := -10 0 10

.PHONY: all build main long convert tolerance loop-tr offset-seeds loop power crossings test clean setup fdc-delays

all: main

build: $(LEVELS) $(TRANSISTOR) $(SPLIT) $(SLICES) $(SEQUENCER)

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

# ---------------------------------------------------------------- FDC on a supply of its own
# The top level again as dogwood_split, whose FDC takes its VDDD from an extra
# port, so that the power bench counts the FDC from its transistor view alone.
$(SPLIT): build/xschem/dogwood.spice
	sed -e 's/^\.subckt dogwood \(.*\) VSS$$/.subckt dogwood_split \1 VSS VDDD_FDC/' \
	    -e 's/^\(xcore .*\) VDDA VDDD VSS dogwood_core$$/\1 VDDA VDDD_FDC VSS dogwood_core/' $< > $@
	grep -q '^\.subckt dogwood_split .* VSS VDDD_FDC$$' $@
	grep -q '^xcore .* VDDA VDDD_FDC VSS dogwood_core$$' $@
	! grep -q '^\.subckt dogwood ' $@

# ---------------------------------------------------------------- FDC event delays
fdc-delays:
	python3 scripts/fdc_delays.py cells/dogwood_fdc_event.spice

# ---------------------------------------------------------------- loop slices
# convert.sp cut to calibration and 150 clocks of conversion at 0 nA, writing
# BIT for a clock-by-clock comparison from PD release: once with the event FDC at the default
# setting, once with the transistor-FDC levels at the tight setting they need.
build/benches/slice_event.sp: benches/convert.sp
	@mkdir -p $(@D)
	sed -e 's|^\.include \.\./build/xschem/dogwood\.spice$$|.include ../xschem/dogwood.spice|' \
	    -e 's/^\.param twin=.*/.param twin={tstep + 30*tclk}/' \
	    -e 's/^\.param tend=.*/.param tend={tready + 150*tclk}/' \
	    -e 's/^wrdata integrity\.txt .*/&\nwrdata bits.txt v(bit)/' $< > $@
	grep -q '^wrdata bits.txt v(bit)$$' $@
	grep -q '^\.param tend={tready + 150\*tclk}$$' $@
	grep -q '^\.include \.\./xschem/dogwood\.spice$$' $@

build/benches/slice_tr.sp: build/benches/slice_event.sp $(TRANSISTOR)
	sed -e 's|^\.include \.\./xschem/dogwood\.spice$$|.include ../xschem/dogwood_tr.spice|' \
	    -e 's/^\(Xdut .*\) dogwood$$/\1 dogwood_tr/' \
	    -e 's/^\.param tight=0$$/.param tight=1/' $< > $@
	grep -q '^\.include \.\./xschem/dogwood_tr\.spice$$' $@
	grep -q '^Xdut .* dogwood_tr$$' $@
	grep -q '^\.param tight=1$$' $@

# ---------------------------------------------------------------- main job
# The whole macro converting -10, 0 and +10 nA at tt, the three runs side by side.
main: setup build
	signoff sim $(LONG) convert --corner tt --at iin=-10,0,10 --at vref=0.85 \
	    | grep -E '^convert|^Not' | sed 's/, /\n    /g' \
	    | grep -E '^convert|converted_na|target_na|error_na|drift_na|residual_mv|wake_us|settle_us|tau_us|wait_taus|ripple_mv|comparator_miss|fdc_miss'

# ---------------------------------------------------------------- long runs
# Recorded in the design notes, failures too. None of them gates CI.
long: convert tolerance loop-tr offset-seeds

# Every point of the convert rows: the three inputs at tt and 0.85 V, and
# -10 and +10 nA at both ends of the sweep at every corner, 15 runs.
convert: setup build
	signoff sim $(LONG) convert

tolerance: setup build
	signoff sim $(LONG) convert --corner tt --at iin=10 --at vref=0.85 --at tight=0,1

# Both slices side by side, then BIT compared clock by clock from READY on.
loop-tr: setup build
	rm -rf build/loop-tr
	signoff sim $(LONG) slice_event --corner tt --out build/loop-tr/event > build/loop-tr-event.log 2>&1 & \
	signoff sim $(LONG) slice_tr --corner tt --out build/loop-tr/tr > build/loop-tr-tr.log 2>&1; \
	wait
	grep -h '^slice_' build/loop-tr-event.log build/loop-tr-tr.log
	python3 benches/bitstream.py build/loop-tr/event/spec/slice_event/*/bits.txt \
	    build/loop-tr/tr/spec/slice_tr/*/bits.txt --supply 1.8 \
	    --start $$(python3 -c 'print(1e-6 + 1/6e6)') --stop $$(python3 -c 'print(1e-6 + 361/6e6)')

offset-seeds: setup build
	signoff sim $(LONG) offset --corner tt --samples 30

# The whole-loop and power testbenches as CI runs them.
loop: setup build
	signoff sim $(CONFIG) loop

power: setup build
	signoff sim $(CONFIG) power

# Each block's shortest testbench at the crossed corners.
crossings: setup build
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSSED); do \
	    signoff sim $(CROSSINGS) $$bench --corner $$corner | grep -v '^Not a sign-off'; \
	done; done

# ---------------------------------------------------------------- tests
# A block testbench fails the tests when it crashes or prints no figures. A
# row that it misses is judged, with the pending list, by signoff run. The
# testbenches run side by side, without mismatch samples. The transistor FDC's
# testbench, the longest, runs only under its row (fdc_density) in signoff run.
test: setup build
	python3 -m pytest -q tests
	@printf '%s\n' $(BLOCKS) | xargs -P $(JOBS) -I{} sh -c \
	    'signoff sim $(CONFIG) {} --corner tt --samples 0 --out build/test/{} > build/{}.log 2>&1; echo $$? > build/{}.rc'
	@status=0; for bench in $(BLOCKS); do \
	    echo "== $$bench"; \
	    cat build/$$bench.log; \
	    grep -q "^$$bench tt[ :].*=" build/$$bench.log || status=1; \
	    grep -qi 'error\|no line\|void\|time-out\|timed out' build/$$bench.log && status=1; \
	    if [ "$$(cat build/$$bench.rc)" -ne 0 ] && ! grep -q '^row .* missed' build/$$bench.log; then status=1; fi; \
	done; exit $$status

clean:
	rm -rf build
