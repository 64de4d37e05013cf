# Pecsel build, tests and sign-off

SHELL := /bin/bash
export TMPDIR := /tmp

BENCHES := array64 rows16 access sense wakeup sleep read50 resetread writes

# each whole-macro run holds about 3 GB, so seven at once fit in 24 GB
JOBS ?= 7
STIMULI := $(addprefix build/stim/,$(addsuffix .inc,array64 rows16 access read50 wakeup sleep resetread writes))

.PHONY: all array stim test signoff check array64 clean

all: array stim ctrl build/cells/pecsel_cosim.sp

# array level, typed out by its script
array: cells/pecsel_array.sp
cells/pecsel_array.sp: scripts/gen_array.tcl
	tclsh $<

stim: $(STIMULI)
build/stim/%.inc: benches/lib/stimulus.tcl benches/lib/pattern.tcl
	@mkdir -p build/stim
	tclsh benches/lib/stimulus.tcl $* $@

# the macro with the Icarus sequencer, for array64
build/cells/pecsel_cosim.sp: cells/pecsel.sp
	@mkdir -p build/cells
	sed -e 's/^\.subckt pecsel /.subckt pecsel_cosim /' -e 's/ pecsel_ctrl$$/ pecsel_ctrl_cosim/' \
	    -e 's/^\.ends pecsel$$/.ends pecsel_cosim/' -e '1s/.*/* Generated from cells\/pecsel.sp by the Makefile: the sequencer runs in Icarus/' $< > $@

# sequencer: RTL bench, gate netlist as SPICE of kit cells, and the vvp that d_cosim runs
CTRL_RTL := rtl/pecsel_ctrl.sv

.PHONY: ctrl ctrl_tb

ctrl: build/ctrl/pecsel_ctrl.sp build/ctrl/pecsel_ctrl.vvp

ctrl_tb: build/ctrl/pecsel_ctrl_tb.vvp
	vvp -n $< | tee build/ctrl/ctrl_tb.log
	@grep -q '^failures = 0$$' build/ctrl/ctrl_tb.log && grep -q '^reset_unknowns = 0$$' build/ctrl/ctrl_tb.log

build/ctrl/pecsel_ctrl_tb.vvp: $(CTRL_RTL) tests/ctrl/pecsel_ctrl_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s pecsel_ctrl_tb -o $@ $^

build/ctrl/pecsel_ctrl.vvp: $(CTRL_RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s pecsel_ctrl -o $@ $<

build/ctrl/pecsel_ctrl.v: $(CTRL_RTL) flow/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c flow/synth.tcl

build/ctrl/pecsel_ctrl.sp: build/ctrl/pecsel_ctrl.v flow/write_spice.tcl
	tclsh flow/write_spice.tcl $< $@

test: all
	tclsh tests/run.tcl
	$(MAKE) -s ctrl_tb

signoff: all
	signoff run -j $(JOBS) signoff/pecsel.toml

# the README's test command: build, own tests, sign-off, open items
check: all
	tclsh tests/run.tcl
	$(MAKE) -s ctrl_tb
	signoff run -j $(JOBS) signoff/pecsel.toml | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)'

# the main job: the whole 64-word pattern at typical
array64: all
	signoff sim signoff/pecsel.toml array64 --corner tt

clean:
	rm -rf build
