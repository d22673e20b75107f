# sumwake build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard xschem/sumwake_*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists seq layout layout-plot deps test loop loop-inputs clean

all: netlists seq layout

netlists: $(NETLISTS)

# A cell's netlist holds its children too, so every schematic is a prerequisite.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc | build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@ $${HOME:-/tmp}/.xschem

# SEQUENCER
seq: build/seq/sumwake_seq.spice build/seq/sumwake_seq.vvp

build/seq/sumwake_seq.spice: rtl/sumwake_seq.sv scripts/synth_seq.tcl | build/seq
	yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/seq/sumwake_seq.vvp: rtl/sumwake_seq.sv | build/seq
	iverilog -g2012 -o $@ $<

build/seq:
	mkdir -p $@

# DRAWN FIRST INTEGRATOR
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/sumwake_int1.gds build/lvs/sumwake_int1.spice

build/layout/sumwake_int1.gds: layout/sumwake_int1.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/sumwake_int1.tcl > build/layout/sumwake_int1.log 2>&1
	@grep -q '^sumwake_int1 ' build/layout/sumwake_int1.log || { echo "magic stopped; see build/layout/sumwake_int1.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@ sumwake_int1

# The layout is compared with the schematic less its estimated wire loads,
# which the extraction replaces.
build/lvs/sumwake_int1.spice: build/xschem/sumwake_int1.spice
	mkdir -p build/lvs
	grep -v -i ' cparasitic ' $< > $@

# Picture of the drawn layout for the documents.
layout-plot: build/layout/sumwake_int1.gds
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< sumwake_int1 doc/plots/int1_layout.png

# SET-UP
# Debian packages that the benches and tests call, installed where missing.
DEBIAN_PACKAGES := tcl tcllib gnuplot-nox
deps:
	@missing=""; for package in $(DEBIAN_PACKAGES); do \
	    dpkg -s $$package >/dev/null 2>&1 || missing="$$missing $$package"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi

# TESTS
test: deps all
	tclsh tests/all.tcl
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; done

# MAIN JOB
LOOP_RUN := build/signoff/loop_record.sim.loop_tt/spec/loop_tt/typ_1p20V_27C
loop: deps all
	signoff sim signoff/record/loop_tt.toml loop_tt --corner typ_1p20V_27C -j 1 | tee build/loop_tt.log
	@figure=$$(sed -n 's/.*sndr_db=\([-0-9.e+]*\).*/\1/p' build/loop_tt.log | head -n 1); \
	test -n "$$figure" || { echo "loop_tt printed no sndr_db"; exit 1; }; \
	mkdir -p doc/plots; \
	tclsh benches/plot_spectrum.tcl $(LOOP_RUN)/bits.txt doc/plots/loop_tt_spectrum.png $$figure

# WHOLE LOOP AT MORE INPUTS
# Four inputs at typical and slow, 400 clocks each, outside CI.
loop-inputs: deps all
	signoff sim signoff/record/loop_inputs.toml loop_inputs --corner typ_1p20V_27C,slow_1p08V_0C \
	    --at case=1,2,3,4 -j 8 | tee build/loop_inputs.log

clean:
	rm -rf build
