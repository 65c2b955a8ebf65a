# Smirel: build and run.
#   make            the main job: netlists, logic, the whole circuit at tt (calibration and the PRBS7 eye), plots
#   make netlists   xschem netlists of the seven leaf cells (build/xschem/NAME.spice)
#   make rtl        the calibration logic compiled for ngspice's d_cosim (build/rtl/sar_cal.vvp)
#   make test       what CI runs: build, the project's own tests, signoff run on every configuration
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELLS := eq_core in_short cmfb_ota bias_gen slope_dac offset_dac strongarm
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all build netlists rtl test unit signoff main plots clean
all: main

build: netlists rtl

netlists: $(CELLS:%=build/xschem/%.spice)

.SECONDEXPANSION:
build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath build/xschem) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

rtl: build/rtl/sar_cal.vvp

build/rtl/sar_cal.vvp: rtl/sar_cal.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The project's own tests: measurement tools, the channel.
unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/smirel.toml -j $(JOBS)

test: unit signoff
	@echo "== signoff/pending =="; cat signoff/pending

# The main job: the whole circuit at the typical corner.
main: build
	signoff sim signoff/smirel.toml top eye peaking --corner tt -j $(JOBS) --out build/main
	$(PYTHON) tools/plots.py build/main doc

clean:
	rm -rf build
