# Smirel: build and run.
#   make            the main job: Python packages, netlists, logic, the whole circuit at tt, plots
#   make deps       the Python packages that the project imports (also run by .ci/run)
#   make netlists   xschem netlists of the nine leaf cells (build/xschem/NAME.spice)
#   make rtl        the controller compiled for ngspice's d_cosim (build/rtl/smirel_ctrl.vvp), the
#                   calibration logic alone (build/rtl/sar_cal.vvp), and the controller's timing for the
#                   analog benches (build/rtl/ctrl_timing.spice)
#   make layout     the drawn blocks (build/layout/NAME.gds: eq_core, strongarm, eye_slicer, offset_dac)
#                   and eq_core's LVS netlist (build/lvs/eq_core.spice)
#   make check-wells  reads the extracted eq_core for its well junctions (after signoff extract)
#   make logic-bench  the controller's self-checking bench (Icarus)
#   make reset-test   the controller's reset test with unknown inputs (Icarus)
#   make flow         the controller through the stock OpenROAD flow, timed at slow and fast
#   make layout-plot  doc/NAME_layout.png of each drawn block from its built GDS
#   make test       what CI runs: build, the project's own tests, signoff run on every configuration
#   make body-compare  the isolated device's body floating (the product) against tied to VSS (a patched copy)
#   make model-offset  offset after calibration, model with the DAC's unit mismatch, 10,000 draws a code
#                      at tt, ss_cold and ff_hot (doc/offset_hist_model.png); model-offset-C: one corner
#   make model-eye     PRBS15 eye and bit errors at the slicer, model, tt (after model-offset-tt)
#   make model-psrr    PSRR 10-500 MHz, model, 20 mismatch samples (doc/psrr_model.png)
#   make calib-corners  calibration at ss_cold and ff_hot, 20 mismatch samples each (outside CI: its CPU)
#   make model-adapt   adaptive slope on the model at tt, ss_cold, ff_hot over channels of 6-12 dB
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELLS := eq_core in_short cmfb_ota bias_gen slope_dac offset_dac strongarm eye_slicer eye_dac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
JOBS ?= $(shell nproc)
# Python packages that the project imports: measurements and plots (numpy, matplotlib), the model
# (numpy, scipy), tests (pytest, pytest-xdist to run them side by side), reading and drawing the layout (klayout).
PY_PACKAGES := numpy scipy pytest pytest-xdist matplotlib klayout

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build netlists rtl layout check-wells layout-plot test unit signoff main plots clean \
	logic-bench reset-test flow body-compare calib-corners \
	model-params model-offset model-offset-plot model-eye model-psrr model-adapt
all: main

deps:
	@echo "== deps: $(PY_PACKAGES) =="
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PY_PACKAGES)

build: netlists rtl layout

netlists: $(CELLS:%=build/xschem/%.spice)

.SECONDEXPANSION:
build/xschem/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath build/xschem) -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# ---- the drawn blocks ----
# Each block's Magic script (layout/NAME.tcl) draws it with the kit's device generators; the blocks
# after eq_core share the procedures in layout/common.tcl, and the two comparators their geometry.
DRAWN := eq_core strongarm eye_slicer offset_dac
layout: $(DRAWN:%=build/layout/%.gds) build/lvs/eq_core.spice build/pex/offset_dac.spice

# Magic draws and checks each; a Magic DRC error fails the build. The script prints its area.
build/layout/%.gds: layout/%.tcl $(filter-out $(DRAWN:%=layout/%.tcl),$(wildcard layout/*.tcl))
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 \
	  || { tail -20 build/layout/$*.log; rm -f $@; exit 1; }
	@test -f $@ || { tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1; }
	@grep -q '^MAGIC DRC COUNT: 0$$' build/layout/$*.log \
	  || { grep '^MAGIC DRC' build/layout/$*.log; rm -f $@; exit 1; }
	@grep '^BBOX_UM\|^AREA_UM2' build/layout/$*.log

# offset_dac's netlist for simulation (its `extracted` key): Magic's capacitance-only extraction
# with parallel devices merged (tools/pex_merged.tcl). With one device a unit (346 MOS where the
# schematic has 109, some with m), the whole circuit's calibration run at tt took 315 s instead
# of 172 s; merged, they are one device a group again. Each merged device of M units gets the
# kit's mult = M, which scales its mismatch draw to M units' area as xschem's netlist does (without
# it, the major carry's sigma read 0.172 step against 0.057 on the schematic). signoff checks
# that the netlist matches the schematic and holds Magic's capacitance.
build/pex/%.spice: build/layout/%.gds tools/pex_merged.tcl
	@mkdir -p build/pex
	cd build/pex && PEX_GDS=$(abspath $<) PEX_CELL=$* PEX_OUT=$(abspath $@) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath tools/pex_merged.tcl) > $*.log 2>&1 \
	  || { tail -20 build/pex/$*.log; rm -f $@; exit 1; }
	@grep -q '^PEX DONE' build/pex/$*.log || { grep 'PEX ERROR' build/pex/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }
	sed -i -E 's/ M=([0-9.]+)$$/ M=\1 mult=\1/' $@
	@test $$(grep -c ' M=' $@) -eq $$(grep -c ' mult=' $@) || { echo "$@: a merged device without mult"; rm -f $@; exit 1; }

# The netlist LVS compares: the schematic less its two well-junction diodes (XDPW, XDNW), which
# the extraction holds as capacitances; simulations of the schematic keep the diodes.
build/lvs/eq_core.spice: build/xschem/eq_core.spice
	@mkdir -p build/lvs
	{ echo '* Generated by make from build/xschem/eq_core.spice: eq_core for LVS, without the well-junction'; \
	  echo '* diodes XDPW and XDNW (the extracted layout holds those junctions as capacitances).'; \
	  awk '/^X/ {drop = ($$1 == "XDPW" || $$1 == "XDNW")} /^[^+]/ && !/^X/ {drop = 0} !drop' $<; } > $@
	@test $$(grep -c '^XD[PN]W ' $<) -eq 2 || { echo "eq_core schematic lacks XDPW or XDNW"; rm -f $@; exit 1; }
	@! grep -q '^XD[PN]W ' $@ || { echo "well diodes left in $@"; rm -f $@; exit 1; }

# The project's own reading of its extraction: vbody carries its p-well junction to VDD, and the
# deep n-well its junction to VSS, as capacitors of roughly the drawn area times the kit's
# 120 aF/um2 (tools/check_wells.py).
check-wells: layout
	signoff extract signoff/eq_core.toml eq_core
	$(PYTHON) tools/check_wells.py build/extracted/eq_core.spice build/layout/eq_core.gds eq_core

# The datasheet's pictures of the drawn blocks (tools/layout_png.py, KLayout's Python module).
layout-plot: $(DRAWN:%=build/layout/%.gds)
	@for c in $(DRAWN); do \
	  echo "$(PYTHON) tools/layout_png.py build/layout/$$c.gds $$c doc/$${c}_layout.png 700"; \
	  $(PYTHON) tools/layout_png.py build/layout/$$c.gds $$c doc/$${c}_layout.png 700 || exit 1; \
	done

CTRL_RTL := rtl/sar_cal.sv rtl/slope_adapt.sv rtl/smirel_ctrl.sv

rtl: build/rtl/smirel_ctrl.vvp build/rtl/sar_cal.vvp build/rtl/ctrl_timing.spice

build/rtl/smirel_ctrl.vvp: $(CTRL_RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -s smirel_ctrl -o $@ $(CTRL_RTL)

# The calibration logic alone, its adaptation inputs tied off (benches/sar_cosim.spice).
build/rtl/sar_cal.vvp: rtl/sar_cal.sv rtl/tb/sar_cal_alone.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s sar_cal_alone -o $@ $^

# The RTL's timing constants as ngspice parameters (charge window, the SAR's wait, first decision).
build/rtl/ctrl_timing.spice: rtl/smirel_ctrl.sv rtl/sar_cal.sv tools/ctrl_timing.py
	@mkdir -p build/rtl
	$(PYTHON) tools/ctrl_timing.py --rtl-dir rtl --out $@

# The controller: its Icarus benches (tools/rtl_bench.py) and the stock OpenROAD flow
# (flow/run.sh, NUM_CORES from the environment, default 2), each runnable alone.
logic-bench:
	$(PYTHON) tools/rtl_bench.py logic --out build/tb

reset-test:
	$(PYTHON) tools/rtl_bench.py reset --out build/tb

flow:
	flow/run.sh $(abspath build/flow)

# The project's own tests: measurement tools, the channel.
unit: deps build
	@echo "== unit: the project's own tests =="
	$(PYTHON) -m pytest -q -n $(JOBS) tests

# Every configuration in signoff/ (the .limits.toml files are the lock's copies, which they include).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c: every check at every corner (this takes minutes) =="; \
	  signoff run $$c -j $(JOBS) || rc=1; \
	done; exit $$rc

# What CI runs. The whole circuit's configuration is the longest, so it starts first, in the
# background (its output in build/ci/smirel.log, printed when it ends); the project's tests and the
# shorter configurations run beside it on a share of the cores.
SIDE_JOBS := $(shell echo $$(( $(JOBS) > 4 ? $(JOBS) / 4 : 1 )))
test: deps build check-wells
	@mkdir -p build/ci; rc=0; \
	echo "== signoff run signoff/smirel.toml: every check at every corner, in the background (the longest step) =="; \
	signoff run signoff/smirel.toml -j $(JOBS) > build/ci/smirel.log 2>&1 & pid=$$!; \
	echo "== unit: the project's own tests =="; \
	$(PYTHON) -m pytest -q -n $(SIDE_JOBS) tests || rc=1; \
	for c in $(filter-out signoff/smirel.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c: every check at every corner =="; \
	  signoff run $$c -j $(SIDE_JOBS) || rc=1; \
	done; \
	echo "== waiting for signoff run signoff/smirel.toml (build/ci/smirel.log) =="; \
	wait $$pid || rc=1; \
	cat build/ci/smirel.log; \
	echo "== signoff/pending =="; cat signoff/pending; \
	exit $$rc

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
	$(PYTHON) tools/plots.py build/main/eye/spec/eye/tt build/main/peaking/spec/peaking/tt doc "4 drawn blocks extracted"

# ---- Body comparison (outside CI): the product against a copy whose isolated device has its body
# tied to VSS (compare/body_tied.patch). Both trees run the same benches at tt on the schematic
# (--schematic: eq_core's LVS netlist): peaking, PSRR over BODY_SAMPLES seeds, THD and the body
# bench at codes 0-7; THD and the body bench also on the product with eq_core extracted. The table:
# build/body_compare/table.md; the plot: doc/thd_vs_code.png.
BODY_TREE := build/body_tied
BODY_OUT := $(CURDIR)/build/body_compare
BODY_SAMPLES ?= 20
BODY_CODES := 0,1,2,3,4,5,6,7
BODY_SIM = signoff sim compare/body.toml --corner tt -j $(JOBS)
body-compare: deps build
	@echo "== body-compare 1/5: copy with the body tied ($(BODY_TREE)) =="
	rm -rf $(BODY_TREE) $(BODY_OUT)
	mkdir -p $(BODY_TREE) $(BODY_OUT)
	cp -r Makefile cells benches spice signoff tools rtl layout compare $(BODY_TREE)/
	patch -p1 -d $(BODY_TREE) < compare/body_tied.patch
	$(MAKE) -C $(BODY_TREE) netlists rtl layout
	@! grep -q '^XMDEG .* vbody ' $(BODY_TREE)/build/lvs/eq_core.spice || { echo "body not tied in the copy"; exit 1; }
	@grep -q '^XMDEG .* vbody ' build/lvs/eq_core.spice || { echo "product's body not on vbody"; exit 1; }
	@echo "== body-compare 2/5: peaking and PSRR, schematic, body floating then tied =="
	$(BODY_SIM) --schematic peaking --out $(BODY_OUT)/floating/peaking
	cd $(BODY_TREE) && $(BODY_SIM) --schematic peaking --out $(BODY_OUT)/tied/peaking
	$(BODY_SIM) --schematic psrr --samples $(BODY_SAMPLES) --out $(BODY_OUT)/floating/psrr
	cd $(BODY_TREE) && $(BODY_SIM) --schematic psrr --samples $(BODY_SAMPLES) --out $(BODY_OUT)/tied/psrr
	@echo "== body-compare 3/5: THD and the body bench at codes 0-7, schematic, floating then tied (minutes) =="
	$(BODY_SIM) --schematic thd body_cm --at code=$(BODY_CODES) --out $(BODY_OUT)/floating/codes
	cd $(BODY_TREE) && $(BODY_SIM) --schematic thd body_cm --at code=$(BODY_CODES) --out $(BODY_OUT)/tied/codes
	@echo "== body-compare 4/5: THD and the body bench at codes 0-7 on the product, eq_core extracted (minutes) =="
	$(BODY_SIM) thd body_cm --at code=$(BODY_CODES) --out $(BODY_OUT)/extracted/codes
	@echo "== body-compare 5/5: table and plot =="
	$(PYTHON) tools/body_compare.py $(BODY_OUT) doc/thd_vs_code.png

# ---- Long records on the model (model/smirel_model.py, tools/model_records.py) ----
# Block simulations through signoff (eq_core, strongarm, eye_slicer and offset_dac extracted, the
# other blocks schematic), then the model; results in build/model/*.json and printed.
# model-offset runs at each of MODEL_CORNERS in turn: the stage fit, .noise, the stage's and the
# comparator's offsets and the offset DAC's currents (20 mismatch samples each), then 10,000 draws
# a slope code with the DAC's unit mismatch (build/model/offset_C.json); then the plot of the three
# corners.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SAMPLES ?= 20
MODEL_SIM = signoff sim signoff/smirel.toml -j $(JOBS)
MODEL_PARAMS_AT = build/model/$(1)/bench/spec/model/$(1)/model_params.json
MODEL_PARAMS = $(call MODEL_PARAMS_AT,tt)
MODEL_REC = $(PYTHON) tools/model_records.py

model-params: deps build
	@echo "== model: stage fixture, peaking and fit at tt; noise densities from .noise =="
	rm -rf build/model/tt/bench build/model/tt/noise
	$(MODEL_SIM) model --corner tt --out build/model/tt/bench
	$(MODEL_SIM) model_noise --corner tt --out build/model/tt/noise

model-offset: deps build
	@for c in $(MODEL_CORNERS); do $(MAKE) --no-print-directory model-offset-$$c || exit 1; done
	$(MAKE) --no-print-directory model-offset-plot

model-offset-%: deps build
	@echo "== model-offset at $*: stage fit, .noise; $(MODEL_SAMPLES) samples of stage, comparator and DAC (~10 min on 3 cores) =="
	rm -rf build/model/$*
	$(MODEL_SIM) model --corner $* --out build/model/$*/bench
	$(MODEL_SIM) model_noise --corner $* --out build/model/$*/noise
	$(MODEL_SIM) model_mismatch --corner $* --samples $(MODEL_SAMPLES) --out build/model/$*/mismatch
	$(MODEL_SIM) model_cmp --corner $* --samples $(MODEL_SAMPLES) --out build/model/$*/cmp
	$(MODEL_SIM) model_dac --corner $* --samples $(MODEL_SAMPLES) --out build/model/$*/dac
	@echo "== model-offset at $*: 10,000 draws a slope code, the DAC's unit mismatch drawn =="
	$(MODEL_REC) offset --params $(call MODEL_PARAMS_AT,$*) --mismatch build/model/$*/mismatch \
	  --cmp build/model/$*/cmp --noise build/model/$*/noise --dac build/model/$*/dac --out build/model/offset_$*.json

model-offset-plot:
	$(MODEL_REC) offset-plot --json $(MODEL_CORNERS:%=build/model/offset_%.json) --png doc/offset_hist_model.png

model-eye: model-offset-tt
	@echo "== model-eye: PRBS15 through the channel, the stage, noise and the worst residual offset =="
	$(MODEL_REC) eye --params $(MODEL_PARAMS) --noise build/model/tt/noise --offset build/model/offset_tt.json \
	  --out build/model/eye.json

model-psrr: deps build
	@echo "== model-psrr: VDD to differential output, 20 mismatch samples, fitted and swept =="
	$(MODEL_SIM) model_supply --corner tt --samples 20 --out build/model/supply
	$(MODEL_REC) psrr --supply build/model/supply --out build/model/psrr.json --png doc/psrr_model.png

# ---- Adaptive slope on the model (outside CI): the model fitted at each corner as model-params
# fits it at tt, then the controller's scan (model/slope_adapt.py) over channels of 6, 8, 10 and
# 12 dB at one clock phase with comparator offsets from fixed seeds (tools/model_adapt.py); table
# printed and in build/model/adapt.json. ADAPT_STEP_<corner>: the eye monitor's threshold step
# referred to outp - outn, mV: the threshold bench's mean step at that corner (the clean-clone CI run).
ADAPT_CORNERS := tt ss_cold ff_hot
ADAPT_STEP_tt ?= 13.28
ADAPT_STEP_ss_cold ?= 14.61
ADAPT_STEP_ff_hot ?= 12.24
ADAPT_SEEDS ?= 20
ADAPT_JOBS ?= 2
ADAPT_PARAMS = build/model/bench_$(1)/spec/model/$(1)/model_params.json

model-adapt: deps build
	@echo "== model-adapt 1/2: stage fixture, peaking and fit at $(ADAPT_CORNERS), $(ADAPT_JOBS) at once (20-60 s each) =="
	$(MAKE) --no-print-directory -j $(ADAPT_JOBS) $(ADAPT_CORNERS:%=model-fit-%)
	@echo "== model-adapt 2/2: the scan over the eight codes, channels of 6-12 dB, $(ADAPT_SEEDS) seeds =="
	$(PYTHON) tools/model_adapt.py --seeds $(ADAPT_SEEDS) --out build/model/adapt.json \
	  --params $(foreach c,$(ADAPT_CORNERS),$(c)=$(call ADAPT_PARAMS,$(c))) \
	  --step $(foreach c,$(ADAPT_CORNERS),$(c)=$(ADAPT_STEP_$(c)))

model-fit-%:
	@echo "== model fit at $* =="
	rm -rf build/model/bench_$*
	signoff sim signoff/smirel.toml model --corner $* -j 1 --out build/model/bench_$*

clean:
	rm -rf build

# ---- Calibration off the typical corner (outside CI: 40 transient runs, about 2 and 1.5 times a tt
# seed's CPU each). signoff prints each row's worst sample; the runs stay in build/calib_corners/.
CALIB_CORNERS := ss_cold ff_hot
CALIB_SAMPLES ?= 20
calib-corners: deps build
	@for c in $(CALIB_CORNERS); do \
	  echo "== calib-corners: calib at $$c, $(CALIB_SAMPLES) mismatch samples (tens of minutes) =="; \
	  rm -rf build/calib_corners/$$c; \
	  signoff sim signoff/smirel.toml calib --corner $$c --samples $(CALIB_SAMPLES) -j $(JOBS) \
	    --out build/calib_corners/$$c || exit 1; \
	done
