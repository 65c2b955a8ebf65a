# Smirel: a self-calibrating receive equalizer for a 2 Gb/s die-to-die link (SKY130)

Smirel is a continuous-time linear equalizer (CTLE) for the receive end of a 2 Gb/s die-to-die link on
an accelerator chip, in SKY130 (1.71-1.89 V, -20 to 105 C, input common mode 1.2 V). One
resistor-loaded NMOS pair with RC source degeneration peaks at 1 GHz; the degeneration resistor is an
`nfet_01v8` in triode inside a deep n-well tied to VDD, its isolated p-well body returned to ground
through a 10 kOhm `res_high_po`, so that above a few hundred megahertz the body follows the device's
common mode. A run against a copy with the body tied to VSS (datasheet, "The body technique: floating
against tied") shows the body following the device's common mode at 1 GHz, and the differential
figures (peaking, PSRR, THD) moving by less than 0.4 dB. A 3-bit slope code sets that
device's gate voltage and with it the peaking. At power-up a successive-approximation loop in
SystemVerilog shorts the inputs and trims the offset of stage and comparator with a 5-bit current DAC,
deciding with a StrongARM comparator clocked at 100 MHz.

## Block diagram

```
 TX (PRBS7, 50 ohm a side) -> lumped channel (8 dB at 1 GHz) -> inp, inn
                                                                  |
   +--[in_short]<-cal_short                                       v
   |                 +---------------------------[eq_core]---------------- outp, outn --+--> [strongarm] --------------> cmp
   |                 |  pair, R_L loads, per-side tails (mirrored + CMFB-trimmed),        |        ^ clk 100 MHz
   |                 |  C_s || R_fix || isolated nfet in a deep n-well (body: 10 kOhm)    +--> [eye_slicer] <- thp, thn --> mon
   |            vtail| vcmfb ^        vslope ^      | vcm_s   | vsrc                    |        ^ mon_en   ^
   |                 |       |               |      v         v                         |                   [eye_dac] <- thr[5:0]
   |  iref -->  [bias_gen]  [cmfb_ota] <--vcm_ref  [slope_dac] <-- slope[2:0]           +<-- [offset_dac] <-- dac[4:0], slope, cal_short, chg, kick
   |              vtail vbn vcm_ref ibstr vbdac ibth -----------------------------------------------^------------------^ ibth
   |               ^ pd        ^ pd                                                             ^ pd
   +-- [smirel_ctrl] (SystemVerilog: sar_cal + slope_adapt)
        clk rst_n cal_en adapt_en slope_in[2:0] cmp mon pd
          -> slope[2:0] dac[4:0] cal_short cal_done thr[5:0] mon_en adapt_done eye_steps[6:0] chg kick
```

Leaf cells are xschem schematics (`cells/NAME/NAME.sch`, netlisted by `make netlists`); the level above
is hand-written SPICE (`spice/smirel.spice`); the logic is `rtl/smirel_ctrl.sv` (the calibration
`rtl/sar_cal.sv` and the slope adaptation `rtl/slope_adapt.sv`), run inside ngspice by d_cosim with
Icarus (`benches/ctrl_cosim.spice`). Benches are plain ngspice decks in `benches/`.

In the fixed-code mode you set the slope code on slope_in, and the specification's rows judge this
mode. In the adaptive mode (adapt_en) the eye monitor, a second StrongARM with a threshold pair on
thp and thn from a signed 6-bit threshold DAC, measures the vertical opening at each of the eight
codes, and the controller keeps the widest.

## Results

Every figure below comes from one clean-clone CI run (`.ci/run`, 2026-12-22, 8 cores, commit
d88865d); every figure that these documents quoted from the run of 2026-12-21 (commit 93def8f) read
the same. Four blocks are drawn and simulated from their extractions: eq_core, and the blocks on its
outputs, strongarm, eye_slicer and offset_dac ("4 drawn extracted" in the Netlist column); the other
five are schematic transistors. The Netlist column names what each row simulated. Corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.89 V,
105 C, low), and rows with samples run 20 fixed-seed mismatch samples at tt (the fast-ramp
calibration row 10 at ss_cold). The run ended with `SIGNOFF PASS` for `eq_core`, `strongarm`,
`eye_slicer` and `offset_dac`, `SIGNOFF OPEN crossings`, open only on the project's row wake, and
`SIGNOFF OPEN smirel`, open only on project rows that `signoff/pending` lists: the wake-up from a
long power-down (0.36-0.68 us against its 0.2 us target), the load that the drawn eye monitor adds
on outp and outn (21.6 fF against 10 fF), the monitor's two disagreement rows at ss_cold, which the
monitor bench cannot measure there because the drawn comparators sample about 300 ps after the clock
edge, and power-up calibration after a 10 ns supply ramp at ss_cold (5 of 10 dies beyond 8 mV); the
project's 312 tests passed. No row of the specification is pending; `signoff/pending` also lists one
target of the project's own that no row judges: the start-up at slope codes 0-6. The datasheet's
section "The CI run" tells you how the run was made and what else it printed.

The specification's rows judge the fixed-code mode:

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Peaking at code 7 (1 GHz over 20 MHz) | >= 6 dB | 10.69 | 11.69 | 9.42 | peaking | 4 drawn extracted |
| Peaking span over the 8 codes | >= 3 dB | 10.32 | 11.73 | 8.09 | peaking | 4 drawn extracted |
| Drawn stage alone, peaking at code 7 (`eq_core.toml`) | >= 6 dB | 11.07 | 12.16 | 9.75 | core_ac | eq_core extracted |
| Vertical eye at the comparator input, PRBS7, best code | >= 100 mV | 557 (code 4) | 658 (code 5) | 456 (code 2) | eye | 4 drawn extracted |
| Offset after calibration, worst of 20 seeds, monitor present, mon_en low | <= 3 mV | 1.37 (0.21-1.37) | - | - | calib | 4 drawn extracted, controller in d_cosim |
| Calibration time, worst of 20 seeds | <= 1 us | 0.465 | - | - | calib | 4 drawn extracted, controller in d_cosim |
| Offset before trim (printed) | - | 1.31-15.56 mV | - | - | calib | 4 drawn extracted |
| DAC range, input-referred, least side and code | >= 30 mV | 37.3 | 35.3 | 38.7 | dac | 4 drawn extracted |
| PSRR 10-500 MHz, slope code 7, DAC 0/16/31, worst of 20 seeds | >= 30 dB | 41.5 | - | - | psrr | 4 drawn extracted |
| CMFB phase margin | >= 55 deg | 81.8 | 79.9 | 84.2 | cmfb | 4 drawn extracted |
| Bias start-up after a 200 ns supply ramp | <= 1 us | 0.143 | 0.166 | 0.146 | startup | 4 drawn extracted |
| Supply power, monitor in reset | <= 7 mW | 4.56 | - | - | power | 4 drawn extracted |
| Whole circuit, bit errors over 127 decisions (tt row) | 0 | 0 (code 4) | - | - | top | 4 drawn extracted, controller in d_cosim |
| Whole circuit, bit errors over 127 decisions (every corner) | 0 | 0 (code 4) | 0 (code 5) | 0 (code 2) | top | 4 drawn extracted, controller in d_cosim |
| THD, 500 mVppd 200 MHz, code 7 (stretch) | <= -35 dBc | -43.1 | - | - | thd | 4 drawn extracted |
| Input noise to 1 GHz, code 7, estimated from .noise (stretch) | <= 0.5 mV | 0.210 | - | - | noise | 4 drawn extracted |
| eq_core DRC errors, the kit's KLayout deck and Magic's full rules | 0 | 0 | | | `eq_core.toml` | layout |
| eq_core LVS, against the schematic less its two well-junction diodes | match | match (17 devices, 12 ports) | | | `eq_core.toml` | layout |
| eq_core area, bounding box (reported) | - | 4815 um2 (53.0 x 90.8 um) | | | `eq_core.toml` | layout |
| Model peaking at 1 GHz less the stage's, worst of 8 codes | <= 0.5 dB | 0.216 | 0.283 | 0.147 | model | model against 4 drawn extracted |
| Controller's self-checking bench, failures | 0 | 0 (of 10,760 checks) | - | - | logic | RTL, Icarus |
| Controller's reset test, unknown outputs | 0 | 0 | - | - | reset | RTL, Icarus |
| Controller's flow, detailed-route violations | 0 | 0 | - | - | flow | sky130_fd_sc_hd, routed |
| Controller's setup / hold slack, slow Liberty (ss 100 C 1.60 V), 5 % derate | >= 0 ns | 0.754 / 0.712 | - | - | flow | routed, extracted RC |
| Controller's setup / hold slack, fast Liberty (ff -40 C 1.95 V), 5 % derate | >= 0 ns | 3.820 / 0.094 | - | - | flow | routed, extracted RC |

The PSRR row is judged at slope code 7, where the psrr bench ties the code. At the lower slope codes
the DAC's unit current is larger and a full-scale DAC code lands more of the supply's ripple on one
output: at slope code 0 at ss_cold, DAC codes 0 and 31 fail the specification's 30 dB (26.8 dB; the
datasheet's "Figures" names the run).

The project's own rows (not in the specification; the monitor's and the adaptation's limits are the
architecture's targets):

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Half-step unit against half a code step | <= 0.05 step | 0.010 | 0.018 | 0.007 | dac | 4 drawn extracted |
| Offset DAC's step over the slope codes, least and largest (largest over least) | 2.07-3.1 mV (<= 1.5) | 2.48-2.81 (1.132) | 2.35-2.86 (1.215) | 2.58-2.93 (1.137) | dac | 4 drawn extracted |
| Offset DAC's step from code 15 to 16 over the mean step, 20 samples, slope code 4: sigma, and every sample | <= 0.08; 0.8-1.2 | 0.060; 0.865-1.093 | - | - | dac_carry | 4 drawn extracted |
| Bias start-up from a 200 ns supply ramp at slope code 7, charge window from the RTL's constants | <= 0.2 us | 0.143 | 0.166 | 0.146 | startup | 4 drawn extracted |
| SAR's first decision (0.27 us after cal_en) over the bias start-up, 200 ns ramp | >= 1.3 | 1.89 | 1.63 | 1.85 | startup | 4 drawn extracted |
| Calibration time, worst of 20 seeds | <= 0.5 us | 0.465 | - | - | calib | 4 drawn extracted, controller in d_cosim |
| Offset after calibration after a 10 ns supply ramp released at its end, code 4, 10 seeds (pending) | <= 3 mV | - | **5 of 10 beyond 8** | - | calib, `tramp` = 10 ns | 4 drawn extracted, controller in d_cosim |
| Wake-up from a long power-down (operating point with pd high), slope code 7 (pending) | <= 0.2 us | **0.573** | **0.681** | **0.359** | startup | 4 drawn extracted |
| Start-up at slope code 4 / 0, 200 ns ramp (printed) | - | 0.243 / 0.358 | 0.343 / 0.460 | 0.185 / 0.283 | startup | 4 drawn extracted |
| Supply current with pd high, clock stopped, reference off (tt; printed at the other corners) | <= 2 uA | 0.020 | 0.012 | 1.94 | pd | 4 drawn extracted |
| vcmfb with pd high | <= 50 mV | 0.002 | 0.001 | 0.61 | pd | 4 drawn extracted |
| Model's smallest peaking step between codes | >= 0.15 dB | 0.541 | 0.342 | 0.939 | model | model |
| Monitor's threshold range, referred to outp - outn | >= 360 mV | 403.0 | 442.8 | 369.5 | threshold | 4 drawn extracted |
| Monitor's largest threshold step | <= 16 mV | 13.25 | 14.54 | 12.18 | threshold | 4 drawn extracted |
| Monitor's threshold steps of the wrong sign | 0 | 0 | 0 | 0 | threshold | 4 drawn extracted |
| Power the monitor adds | <= 0.3 mW | 0.151 | - | - | threshold | 4 drawn extracted |
| Load the monitor adds on outp or outn, route included (pending) | <= 10 fF | **21.50** | **21.41** | **21.57** | threshold | 4 drawn extracted |
| Monitor's disagreements 3 steps inside the eye's edges (30 decisions each; ss_cold pending) | 0 | 0 | **not measured** | 0 | monitor | 4 drawn extracted |
| The same on the rails, the smaller count (ss_cold pending) | >= 1 | 5 | **not measured** | 7 | monitor | 4 drawn extracted |
| Adapted code's eye over the best code's, same clock phase (model figure, transistor inputs) | >= 0.95 | 1.000 (code 4) | 0.975 (code 4; best 5) | 1.000 (code 2) | adapt | 4 drawn extracted, controller in Icarus |
| Adaptation time | <= 140 us | 134.9 | 134.9 | 134.9 | adapt | RTL, Icarus |
| Controller area after the flow (reported) | - | 6974 um2, 705 cells | | | flow | routed |
| strongarm, eye_slicer, offset_dac: DRC errors, the kit's KLayout deck and Magic's full rules | 0 | 0, 0, 0 | | | `strongarm.toml`, `eye_slicer.toml`, `offset_dac.toml` | layout |
| The same three: LVS against their schematics | match | match (37 devices and 6 ports; 53 and 9; 116 and 17) | | | the same | layout |
| Data comparator alone, 1 mV through 450 ohm a side: clock edge to cmp, longest of three | <= 2.5 ns | 1.39 | 2.28 | 1.05 | cmp_delay (`strongarm.toml`) | strongarm extracted |
| Monitor's comparator alone, thp - thn = +-400 mV: flip point, smaller side | >= 360 mV | 400.3 | 397.6 | 401.9 | slicer_fs (`eye_slicer.toml`) | eye_slicer extracted |
| Offset DAC alone into outputs held at 1.3 V: largest code step over the smallest, worst slope code, 20 samples | <= 1.5 | 1.259 (1.047-1.259) | - | - | dac_step (`offset_dac.toml`) | offset_dac extracted, merged |
| Areas, bounding boxes (reported): strongarm, eye_slicer, offset_dac | - | 1099 um2 (26.8 x 41.0 um), 1494 um2 (35.0 x 42.6 um), 8926 um2 (112.6 x 79.3 um) | | | each block's `.toml` | layout |
| The four drawn blocks together, with eq_core's 4815 um2 (reported) | - | 16,334 um2 | | | the four `.toml` | layout |

At the crossings (`signoff/crossings.toml`, the project's own rows at the specification's limits,
every block schematic, with the same estimated wire loads between blocks as `smirel.toml`) the same
run ended with SIGNOFF OPEN, open only on the row wake:

| Corner | Peaking, code 7 | Span | DAC range | DAC step, least-largest (ratio) | CMFB PM | Start-up, 200 ns ramp | Half-step | First decision over start-up | Wake-up (pending) | pd current |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.06 dB | 10.19 dB | 37.7 mV | 2.52-2.82 mV (1.120) | 82.8 deg | 0.140 us | 0.010 | 1.92 | 0.455 us | 0.016 uA |
| ss_cold_rtyp (ss, 1.71 V, -20 C, passives typical) | 11.44 | 10.65 | 34.4 | 2.29-2.62 (1.141) | 82.3 | 0.140 | 0.017 | 1.92 | 0.549 | 0.009 |
| ff_hot_low (ff, 1.71 V, 105 C, passives low) | 9.44 | 7.76 | 38.3 | 2.55-2.94 (1.153) | 84.7 | 0.140 | 0.006 | 1.92 | 0.331 | 1.33 |
| ss_rc_low (ss, 1.71 V, -20 C, passives low) | 10.40 | 9.29 | 32.8 | 2.19-2.34 (1.071) | 83.5 | 0.140 | 0.015 | 1.92 | 0.420 | 0.009 |
| ff_rc_high (ff, 1.89 V, -20 C, passives high) | 12.32 | 12.02 | 34.2 | 2.28-2.99 (1.313) | 80.8 | 0.141 | 0.024 | 1.92 | 0.585 | 0.011 |

CI's time on an idle 8-core machine, from a clean clone of commit d88865d (`.ci/run` under
`/usr/bin/time -v`, the shared lock folder beside it, empty HOME, 2026-12-22; after it only
documents, one pending row's wording and the `startup` deck's reference time for a ramp other than
200 ns changed): 21 min 22 s of wall time and 158.0 CPU-minutes,
the user and system time of every process that `.ci/run` started, which does not depend on the load.
The simulation runs' own wall times (each run folder's log against its deck or command), summed over
187 runs: 177.1 minutes, of which the fast-ramp calibration row's 10 runs took 20.6. The run of
commit 93def8f (2026-12-21), before that row, took 21 min 12 s and 145.2 CPU-minutes; the last run
before the output blocks were drawn (commit 0b4179d) 24 min 39 s and 180.3 CPU-minutes, on the same
machine. The datasheet's section "CI and its cost" gives the time of each bench. A clean clone of
commit f5f254c ran the same way (`CI=true`, shared/ beside it, empty HOME, idle 8 cores): green in
23 min 14 s and 171.5 CPU-minutes, its simulation runs summing to 190.9 minutes over 187 runs (the
fast-ramp row's 25.1), with the same verdicts and the same figures. The final code, commit dbc782f
(the `startup` deck's reference time taken from its ramp), ran the same way on 2026-12-22: green in
46 min 44 s and 351.9 CPU-minutes (20,933 s user, 181 s system), its runs summing to 380.7 minutes
over 187 runs (the fast-ramp row's 62.3), with the same verdicts; the start-up, wake-up, fast-ramp
and PSRR figures read as quoted (the other figures were not compared). The same runs took twice the
CPU time of the f5f254c run with nothing else of the project's running, so the host ran slower that
day; its cause was not found. The last code, commit 9e8355c (documents only since dbc782f), ran the
same way: green in 45 min 27 s and 340.7 CPU-minutes, its runs summing to 370.3 minutes over 187
runs (the fast-ramp row's 57.5), with the same verdicts and the same start-up, wake-up, fast-ramp
and PSRR figures; 312 tests passed.

The datasheet is the user guide: interface, calibration, the figures by code with the runs that made
them, records outside CI, and the plots with the runs that drew them.

## Departures from the first plan

- `offset_dac` has one port more than the plan's table, `cal_short`, which steers its half-step unit
  (I_u/2) into outn during the search and into outp after it: the keep/clear search then rounds, and the
  residual is at most half a step. The SAR's "half-step rounding" is the fall of cal_short.
- `in_short` is a transmission gate, not an LVT NMOS alone: at 1.2 V input common mode an NMOS sees
  0.51 V of V_GS at 1.71 V, and an LVT device alone measured ~250 kOhm for W = 10 um at ss_cold. The LVT
  NMOS stays in its isolated p-well; a PMOS in its own n-well carries the on-resistance; both wells are
  held at the input common mode through 200 kOhm.
- The SAR reads cmp without a synchroniser (the comparator is clocked by the same clock and settles a
  cycle before the edge that reads it): 4 cycles a bit. After power-up and after power-down it waits
  for the offset DAC's charge window (14 cycles), then 12 cycles before bit 4: its first decision
  comes 27 cycles after a cal_en raised with the reset's release, at least 1.3 times the start-up
  target of 0.2 us that the startup bench holds after a 200 ns supply ramp; a calibration takes
  34-35 cycles from cal_en outside the window.
- The start-up charge path (architecture, section 11) is a shadow of the offset DAC's gate chain at
  the chain's own densities, joined to it while kick is high, rather than bypassed filters with
  boosted currents: opening the joins then moves no current, so the chain's nodes are settled when
  the window ends. Its reference (20 uA, 36 uW) keeps running in operation, because switching it
  would kick vbdac through its gate. offset_dac has a pin pd of its own, which clamps its unit and
  cascode gates, since clamping vbdac alone left its gate chain to float down for microseconds.
- The offset DAC's unit current follows the stage (architecture, section 9) instead of a fixed copy of
  the reference. At slope codes 0-6 it comes from a triode device whose gate sits a resistor drop above
  its own threshold reference, as the degeneration device's gate sits a string drop above slope_dac's
  replica; at code 7, where that device is off, a fixed set of units takes over. The device is not a
  replica of the half-stage (its source is at VSS and its overdrive is referred to its own threshold),
  so the stage's V_DS and V_SB do not enter it. The input-referred step is 2.19-2.99 mV over codes,
  corners and crossings (`dac`, eq_core extracted), a band of 1.37, against the plan's 2.4 mV at every
  code; the range is at least 32.8 mV. The unit sources are cascoded, W=4 L=3 (six times the first
  unit's area), and the half-step unit is 0.49-0.52 of a code step (project row half_step).
- Wire loads: `spice/smirel.spice` keeps its estimated loads on the nets between blocks (eq_core's
  ports to the comparator, DAC, short switch, bias and CM loop), since the level above is not drawn.
  The drawn blocks' own wiring comes from their extractions; on outp and outn the estimate is only the
  route between the four drawn blocks in a floorplan of them (8 fF a side to the comparator and the
  DAC, 4 fF more to the monitor), where it was 15 + 3 fF while the comparators and the DAC were
  schematics.
- offset_dac's extraction for simulation merges parallel unit devices (`tools/pex_merged.tcl`): its
  404 drawn devices, one a finger, become 117 (capacitances under 0.1 fF, 0.8 % of the total, left
  out), so the whole circuit's runs stay near the schematic's cost. A merged device of M units has the
  kit's mult = M, one mismatch draw with the sigma of M units' area, as the schematic's units of one
  bit have. Both `smirel.toml` and `offset_dac.toml` simulate it; signoff matches it against the
  schematic.
- The eq_core schematic keeps the kit's two well-junction diodes (p-well to deep n-well on vbody, deep
  n-well to substrate) at the drawn areas; LVS compares the layout with a netlist that the Makefile
  writes without them (`build/lvs/eq_core.spice`), because Magic extracts those junctions as
  capacitances. In `signoff/smirel.toml` that netlist is also what `--schematic` simulates.
- `top` is a command bench (`tools/top.py`): it runs a scan deck (`benches/top_scan.sp`, its eight codes
  side by side) and then the receive deck (`benches/top.sp`) at the code it chose.
- The plan's unit currents are separate instances. In offset_dac and eye_dac the units of one bit (and
  offset_dac's slope-switched PMOS units and diode banks) are one instance with the kit's mult = n: n
  copies of the unit's model, and one mismatch draw for the area of n units, as n units that always
  switch together give. It cut the top from 425 devices to 296 and the whole-circuit benches' CPU
  with it; the offset DAC's tracking current and cascodes brought it to 327, and the start-up charge path
  and the power-down switches to 367.
- The threshold DAC's thp and thn sit 9-23 mV below the stage's output common mode over the corners
  (`threshold`), because its bias comes through bias_gen's PMOS chain rather than the leg that sets the
  stage's common mode; the threshold's referral to outp - outn stays within 0.7-2.8 %.
- Offset after calibration off the typical corner (`make calib-corners JOBS=8`, outside CI, the
  quoted run's code, 20 samples each): worst 1.28 mV at ss_cold and 1.50 mV at ff_hot (limit 3 mV).
- The drawn comparators sample about 215 ps (data comparator) and 225 ps (monitor) after the clock
  edge's 50 % point at tt, 175 / 185 ps at ff_hot (`monitor`'s aperture deck), and about 300 ps at
  ss_cold, beyond the deck's range: their clock buffer and clkb's wiring switch the tail later than on
  the schematic (115-155 ps). The monitor bench places its clock by it; `top`'s receive deck places the
  clock's 50 % point at the scanned best delay, as before, so it decides that much past it.

Design failures met on the way, with their causes and fixes, are in the design notes. Each finding of
the design review, with its severity and the run that covers it, is in the design review table. The
datasheet, the design notes and the review table are in `doc/`.

## Set-up and use

Two commands do all the set-up on a fresh machine (with the tools listed below on PATH):

    make          # the main job: Python packages, build, peaking, eye and the whole circuit at tt, plots
    make test     # what CI runs: build, the well reading of the extracted stage, then `signoff run` on
                  # signoff/smirel.toml in the background (build/ci/smirel.log) beside the project's own
                  # tests and the other configurations in signoff/, pending list

Both start with `make deps`, which installs the Python packages that the project imports (numpy,
scipy, pytest, pytest-xdist, matplotlib, klayout) with pip; `.ci/run` runs it too, so the list lives in the Makefile alone. Each
long step prints a line (`== main 2/4: ...`) before it starts: `signoff` prints its figures only when
a call ends, so `make` runs the main job's benches one call at a time.

Tools the project needs: ngspice 45 (with XSPICE d_cosim and Icarus' ivlng), xschem, Icarus Verilog,
Magic, netgen and KLayout (the drawn stage's DRC, LVS and extraction), OpenROAD, Yosys and the
OpenROAD flow scripts under `$FLOW_HOME` (the logic's stock flow), the SKY130 kit under `$PDK_ROOT`,
Python 3 with pip, and **`signoff`**, the project's sign-off command
(`signoff help`). `signoff run` prints a last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists every row not met and every
part not built yet, with its reason.

Power-up: ramp VDD from 0 in **at least 100 ns** with 50 uA flowing into iref, hold rst_n low
through the ramp, and release it, with cal_en, at its end. Power-up calibration meets the offset row
under this condition, as `calib` (tt, in CI) and `make calib-corners` (ss_cold and ff_hot) run it. A
10 ns ramp released at its end fails at ss_cold (5 of 10 dies beyond +-3 mV; project row
offset_after_fast_ramp, pending). The datasheet's "Start-up and power-down" gives the sequence.

While designing, run one bench at one corner:

    make netlists rtl layout
    signoff sim signoff/smirel.toml peaking --corner tt
    signoff run signoff/eq_core.toml -j 2     # the drawn stage alone: DRC, LVS, extraction, core_ac
    signoff run signoff/strongarm.toml -j 2   # likewise each drawn block on the outputs: strongarm,
                                              # eye_slicer, offset_dac, each with its own row

Longer records, outside CI (the datasheet has their results and commands):

    make body-compare JOBS=3   # body floating against tied to VSS (a patched copy in build/body_tied/):
                               # peaking, PSRR, THD and the body bench at codes 0-7, tt; table in
                               # build/body_compare/table.md, plot doc/thd_vs_code.png (~12 min on 3 cores)
    make model-offset JOBS=3   # offset after calibration on the model with the DAC's unit mismatch, 10,000
                               # draws a code at tt, ss_cold and ff_hot (doc/offset_hist_model.png, ~30 min);
                               # model-eye: PRBS15 eye on the model after it
    make calib-corners         # calib at ss_cold and ff_hot, 20 mismatch samples each (~14 min on 8 cores)
    make model-psrr            # PSRR 10-500 MHz on the model, 20 mismatch samples (doc/psrr_model.png)
    make model-adapt           # adaptive slope on the model: fits at tt, ss_cold and ff_hot, then the controller's
                               # scan over channels of 6-12 dB with 20 offset seeds (build/model/adapt.json, ~2 min)
    make logic-bench reset-test flow   # the controller's bench, reset test and stock flow alone

## Layout of the repository

| Folder | What |
|---|---|
| `cells/` | the nine leaf cells, xschem schematics and symbols |
| `spice/smirel.spice` | the top level, hand-written |
| `layout/` | the drawn blocks, Magic scripts with the kit's device generators (`make layout`): `eq_core.tcl`; `strongarm.tcl` and `eye_slicer.tcl` on the comparators' shared geometry (`slicer_core.tcl`); `offset_dac.tcl` with its wiring procedures (`offset_dac_route.tcl`); `common.tcl`, the procedures the last three share |
| `rtl/smirel_ctrl.sv`, `rtl/sar_cal.sv`, `rtl/slope_adapt.sv`, `rtl/tb/` | the controller (calibration and slope adaptation); its self-checking bench, front-end and eye models, reset test and the adapt bench's driver (Icarus) |
| `flow/` | the controller's stock OpenROAD flow: configuration, constraints, the script and its timing at each Liberty |
| `model/` | the front end's model (numpy, scipy), fitted to block simulations, and the adaptation's algorithm on it |
| `benches/` | ngspice benches, the channel, the PRBS7 transmitter (generated by `tools/prbs7.py`), the logic's d_cosim wrapper |
| `tools/` | the project's own measurements (eye, THD, bit errors, flow reports), the top, monitor, adapt and model benches' commands, the model's long records, the RTL benches' runner, the well reading of the extraction, the PRBS7 generator, the body comparison, plots |
| `tests/` | tests of the measurements, the model, the logic's runner, the top, monitor and adapt commands, the well reading and the channel (`pytest`); `tests/cases/`: inputs the project writes; `tests/faults/`: the planted faults' patches |
| `signoff/` | sign-off configurations (`smirel`, `crossings`, and one for each drawn block: `eq_core`, `strongarm`, `eye_slicer`, `offset_dac`), the locked limits' copies, the pending list |
| `compare/` | the body comparison: its configuration (the product's plus the body bench) and the patch that ties the body to VSS in a copy |
| `doc/` | datasheet, review table, design notes, plots |
