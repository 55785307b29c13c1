# ------------------------------------------------------------------------------
# Makefile   electrum-sigma build, benches and sign-off
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIG     := signoff/electrum_sigma.toml

LEAVES     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists layout layout_png plots main model sine sine_leaf test pytest signoff typical slow fast mc ron cmp_spread reversed clean

all: main

# ------------------------------------------------------------------------------
# Netlists from the xschem leaves
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

# es_count in the kit's standard cells, as the transistor benches simulate it
netlists: build/synth/es_count.spice

build/synth/es_count.spice: rtl/es_count.sv flow/synth_count.tcl
	@rm -rf $(@D); mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -p "tcl flow/synth_count.tcl $(@D)" >/dev/null
	@test -s $@ || { echo "yosys wrote no $@ (see $(@D)/yosys.log)"; exit 1; }

# es_count's RTL compiled for Icarus, which the testmode deck runs beside the
# transistors through ngspice's d_cosim
netlists: build/cosim/es_count.vvp

build/cosim/es_count.vvp: rtl/es_count.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $< >$(@D)/iverilog.log 2>&1 || { echo "iverilog failed (see $(@D)/iverilog.log)"; exit 1; }

# ------------------------------------------------------------------------------
# Layout of the first integrator (Magic, kit device generators)
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/es_int1.gds build/lvs/es_int1.spice build/pex/done

build/layout/es_int1.gds: mag/es_int1.tcl
	@rm -rf build/layout; mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) mag/es_int1.tcl >build/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/magic.log)"; exit 1; }

# the drawn cells' netlists that the benches simulate (parallel fingers merged;
# signoff compares each with its schematic and its own extraction)
build/pex/done: build/layout/es_int1.gds mag/extract.tcl
	@rm -rf build/pex; mkdir -p build/pex
	magic -dnull -noconsole -rcfile $(MAGICRC) mag/extract.tcl >build/pex/magic.log 2>&1 </dev/null
	@test -s build/pex/es_ota1.spice -a -s build/pex/es_sc1.spice || { echo "magic wrote no build/pex netlists (see build/pex/magic.log)"; exit 1; }
	@touch $@

# the same extraction with the parasitic capacitors in reverse order: a second
# element order for the density bench (make reversed)
build/pex_reversed/done: build/layout/es_int1.gds mag/extract.tcl
	@rm -rf build/pex_reversed; mkdir -p build/pex_reversed
	EXTRACT_ORDER=reversed magic -dnull -noconsole -rcfile $(MAGICRC) mag/extract.tcl >build/pex_reversed/magic.log 2>&1 </dev/null
	@test -s build/pex_reversed/es_ota1.spice -a -s build/pex_reversed/es_sc1.spice || { echo "magic wrote no build/pex_reversed netlists (see build/pex_reversed/magic.log)"; exit 1; }
	@touch $@

# picture of the layout for the datasheet (committed)
layout_png: build/layout/es_int1.gds
	@mkdir -p doc/plots
	$(PYTHON_EXE) mag/es_int1_png.py $< $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/plots/es_int1_layout.png

# the netlist that es_int1's layout is checked against: the level and its leaves
build/lvs/es_int1.spice: spice/es_int1.spice build/xschem/es_ota1.spice build/xschem/es_sc1.spice
	@mkdir -p $(@D)
	cat $^ >$@

# ------------------------------------------------------------------------------
# Main job: the model at the typical corner, parameters from block simulations
# ------------------------------------------------------------------------------

main: netlists layout
	signoff sim $(CONFIG) model --corner tt | tee build/model_tt.txt
	$(PYTHON) -m measure.report model build/signoff/electrum_sigma.sim.model/spec/model build/model_tt_spectrum.png build/model_tt_ntf.png

# the model alone from a parameter file (make model PARAMS=tests/cases/ideal.params)
PARAMS ?= tests/cases/ideal.params

model:
	tclsh benches/model.tcl --params $(PARAMS) --dir build/model

# SNDR against input level: the model bench's block simulations at each locked
# corner, then es_model with each corner's parameters and with the ideal
# loop's from -100 dBFS to full scale (benches/levels.tcl, JOBS runs side by
# side, one thread each); the figures (measure.levels) into OUT/figures.txt
# and the plot doc/plots/levels.png. 9 minutes with JOBS=8 (2026-12-25)
.PHONY: levels
levels: JOBS = 4
levels: OUT ?= build/levels
levels: netlists layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(OUT)/blocks
	tclsh benches/levels.tcl --blocks $(OUT)/blocks/spec/model --out $(OUT) --jobs $(JOBS)
	set -o pipefail; $(PYTHON) -m measure.levels $(OUT) | tee $(OUT)/figures.txt
	$(PYTHON) -m measure.report levels $(OUT) doc/plots/levels.png

# the transistor record of the tone (104.6 minutes at tt on one thread, 2026-12-27)
sine: netlists layout
	signoff sim signoff/electrum_sigma_sine.toml sine --corner tt | tee build/sine_tt.txt
	$(PYTHON) -m measure.report sine build/signoff/electrum_sigma_sine.sim.sine/spec/sine/tt doc/plots/sine_tt_spectrum.png

# the record with one drawn leaf extracted and the other from its schematic
# (LEAF=es_ota1 or es_sc1; signoff/trace/sine_LEAF.toml), a trace of the loss
# between the schematic and the extracted record (doc/notes/sine-second-harmonic.md)
LEAF ?= es_sc1

sine_leaf: netlists layout
	@test -f signoff/trace/sine_$(LEAF).toml || { echo "no trace configuration signoff/trace/sine_$(LEAF).toml"; exit 1; }
	signoff sim signoff/trace/sine_$(LEAF).toml sine --corner tt | tee build/sine_$(LEAF)_tt.txt

# datasheet plots from the records of the last `make test` (committed)
RECORDS := build/signoff/electrum_sigma/spec

plots: layout_png
	$(PYTHON) -m measure.report model $(RECORDS)/model doc/plots/model_spectrum.png doc/plots/ntf.png
	$(PYTHON) -m measure.report bode $(RECORDS)/ota1_ac/tt doc/plots/ota1_bode.png
	$(PYTHON) -m measure.report sine build/signoff/electrum_sigma_sine/spec/sine/tt doc/plots/sine_tt_spectrum.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration; signoff/es_library.toml is their shared library part
CONFIGS    := signoff/electrum_sigma_sine.toml signoff/electrum_sigma.toml signoff/es_int1.toml

# the configurations run side by side, each into its own log, printed whole after;
# their twelve workers share the 8 cores: the sine configuration's four, one
# for the sine record (one ngspice thread, 104.6 minutes on 2026-12-27) and three for the
# int1_tone records (25 to 35 minutes a corner, side by side), the main
# configuration's runs and faults seven at the lower priority below, and
# es_int1's checks one (a few minutes)
JOBS_electrum_sigma_sine := 4
JOBS_electrum_sigma      := 7
JOBS_es_int1             := 1

# the sine configuration's records are the longest chain: the others run at a
# lower priority and take the cores that the records leave
NICE_OTHERS              := 10

signoff: netlists layout
	@echo "---- signoff/pending"; cat signoff/pending; echo "----"
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in \
	    electrum_sigma_sine) jobs=$(JOBS_electrum_sigma_sine); niceness=0 ;; \
	    electrum_sigma) jobs=$(JOBS_electrum_sigma); niceness=$(NICE_OTHERS) ;; \
	    *) jobs=$(JOBS_es_int1); niceness=$(NICE_OTHERS) ;; \
	  esac; \
	  ( nice -n $$niceness signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "---- signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Corner and mismatch runs while designing
# ------------------------------------------------------------------------------

# one bench at one corner; AT=NAME=VALUES sets or sweeps a parameter, such as
# AT=vin=0.3 for one density input
BENCH ?= density
AT    ?=
AT_ARG = $(if $(AT),--at $(AT))

typical: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner tt $(AT_ARG)

slow: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner ss_cold $(AT_ARG)

fast: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner ff_hot $(AT_ARG)

mc: netlists layout
	signoff sim $(CONFIG) testmode --corner tt

ron: netlists layout
	signoff sim $(CONFIG) ron_tg --corner ss_cold

# the comparator's mismatch spread, 16 seeded draws at one corner (CORNER=tt),
# mean and sigma referred to y; the model bench takes one draw
CORNER ?= tt

cmp_spread: netlists layout
	signoff sim $(CONFIG) cmp_spread --corner $(CORNER)

# density at tt, its three inputs, on the extraction with the capacitors in
# reverse order (build/pex_reversed, through es_library.toml's [vars] pex);
# outside CI, JOBS runs side by side (about 7 minutes each on one thread)
JOBS ?= 1

reversed: netlists layout build/pex_reversed/done
	signoff sim $(CONFIG) density --corner tt -D pex=pex_reversed -j $(JOBS) --out build/signoff/density_reversed

# ------------------------------------------------------------------------------
# Crossings outside the locked corners, run once and recorded in doc/crossings.md
# ------------------------------------------------------------------------------

CROSSINGS        := signoff/crossings/crossings.toml
CROSS_CORNERS    := slow_cold fast_hot_low ss_rc_low ff_rc_high
CROSS_BENCHES    := startup ota1_ac ota1_loop ota2_loop ron_tg clkgen dr7_decision density

.PHONY: crossings

# one worker a bench, its corners in turn: a bench's run folder is shared by its corners
crossings: netlists layout
	@mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do \
	  ( for corner in $(CROSS_CORNERS); do \
	      signoff sim $(CROSSINGS) $$bench --corner $$corner; \
	    done > build/crossings/$$bench.txt 2>&1 ) & \
	done; wait
	@grep -h "^row\|failed\|Error" build/crossings/*.txt

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Counter logic: Icarus bench and the stock OpenROAD flow
# ------------------------------------------------------------------------------

.PHONY: rtl flow

rtl:
	tclsh benches/rtl.tcl

flow:
	tclsh flow/es_count.tcl
