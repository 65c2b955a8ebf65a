# Smirel: build and run.
#   make            the main job: Python packages, netlists, logic, the whole circuit at tt, plots
#   make deps       the Python packages that the project imports (also run by .ci/run)
#   make netlists   xschem netlists of the seven leaf cells (build/xschem/NAME.spice)
#   make rtl        the calibration logic compiled for ngspice's d_cosim (build/rtl/sar_cal.vvp)
#   make test       what CI runs: build, the project's own tests, signoff run on every configuration
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELLS := eq_core in_short cmfb_ota bias_gen slope_dac offset_dac strongarm
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= $(shell nproc)
# Python packages that the project imports: measurements and plots (numpy, matplotlib), tests (pytest).
PY_PACKAGES := numpy pytest matplotlib

.PHONY: all deps build netlists rtl test unit signoff main plots clean
all: main

deps:
	@echo "== deps: $(PY_PACKAGES) =="
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES)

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
unit: deps build
	@echo "== unit: the project's own tests =="
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "== signoff: every bench at every corner, one line as each run ends (this takes minutes) =="
	signoff run signoff/smirel.toml -j $(JOBS)

test: unit signoff
	@echo "== signoff/pending =="; cat signoff/pending

# The main job: the whole circuit at the typical corner. signoff prints its figures when a call
# ends, so each bench is its own call, announced before it starts.
MAIN_SIM = signoff sim signoff/smirel.toml --corner tt -j $(JOBS)
main: deps build
	@echo "== main 1/4: peaking at tt (under a minute) =="
	$(MAIN_SIM) peaking --out build/main/peaking
	@echo "== main 2/4: eye at tt, eight codes (minutes) =="
	$(MAIN_SIM) eye --out build/main/eye
	@echo "== main 3/4: top at tt, the whole circuit with its calibration (the longest step) =="
	$(MAIN_SIM) top --out build/main/top
	@echo "== main 4/4: plots doc/eye_tt.png, doc/peaking_tt.png =="
	$(PYTHON) tools/plots.py build/main/eye/spec/eye/tt build/main/peaking/spec/peaking/tt doc

clean:
	rm -rf build
