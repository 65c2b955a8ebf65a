Smirel design review table
==========================

One row a finding: the review of the plan (R1-R10), the review of the first landing (D1-D9), a
second review of the plan (S1), the review of the adaptive slope plan (A1-A5), the review of the
drawn stage, the model and the logic's sign-off (D10-D11), the review of the eye monitor and the
adaptive slope as landed (D12, D13, S2) and the review of the offset trim and small-block plans
(T1-T5), the review of the start-up and power-down plan (P1-P5), and the review of the drawn output
blocks, strongarm, eye_slicer and offset_dac (L1-L7), and the review of the power-up instructions
(U1-U2). Each row gives the case that fails without the fix, its severity, the fix or the reason
for none, and the run that covers it. Runs are ``signoff run signoff/smirel.toml`` rows unless named
otherwise; a pending key is a row of ``signoff/pending``. A row whose run has not been made says
so and is open.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1. Offset DAC full scale 2-4x too small
     - Range = 31 I_u K/gm: with 31 I_u = 0.05 mA the range at code 0 is about +-8 mV; seeds past
       it saturate the search.
     - high: calibration fails
     - 31 I_u sized at code 0 at the highest-gm corner; the CMFB trim absorbs the DAC's common-mode
       current.
     - ``dac`` bench, row dac_range, every corner.
   * - R2. DAC step too coarse at the selected code; the SAR floors
     - Step = 2 I_u K/gm grows to ~5 mV at code 7; a keep/clear search leaves up to one step, so
       ~40 % of seeds exceed 3 mV.
     - high: offset row fails
     - I_u follows the slope code; a half-step unit on cal_short rounds the search.
     - ``calib``, rows offset_after_cal and cal_time, 20 seeds at tt; the logic's self-checking bench
       (row logic_bench: rounding with half-steps of 0.43-0.55 and carry errors of +-0.2 step);
       ``make model-offset`` (10,000 draws a code on the model with the DAC's unit mismatch, tt,
       ss_cold and ff_hot).
   * - R3. Peaking budgeted from its asymptote K; channel loss ambiguous
     - K = 3.5 with f_z at 300-400 MHz gives 6.2-7.4 dB at 1 GHz, ~5.9 dB at ff_hot; the 8 dB was
       not tied to a node.
     - high: peaking row fails
     - Budget by the three-corner expression, f_z <= 200 MHz; the channel's 8 dB from the TX's
       source voltage to the receiver pins.
     - ``peaking``, rows peaking_top and peaking_span, every corner; ``tests/test_channel.py``.
   * - R4. Operating point against gain, swing and load
     - gm R_L ~ 9-11: DC gain 5-7, +-0.3 V a side on long runs, pair near triode, output pole below
       2.5 GHz.
     - medium: eye and swing
     - gm R_L ~ 4-5, R_L ~ 450 ohm, output CM 1.3-1.4 V, wide tails.
     - ``peaking`` prints the output CM, the tails' V_DS and the pair's gain from gate-source voltage
       at every corner; ``eye``, ``thd``.
   * - R5. Slope generator not referred to the sources
     - A plain divider moves +-50-75 mV over supply, carries ripple to the triode gate, tracks
       neither V_th nor the input CM.
     - medium: span and PSRR
     - String on a diode-connected replica of the isolated device on vsrc; transmission-gate taps;
       code 7 turns the device off.
     - ``peaking`` span, every corner; ``psrr``.
   * - R6. CMFB OTA cannot reach the trim tail's gate at one corner
     - An NMOS-input OTA floors near 0.75-0.8 V at ff_hot where the trim tail needs 0.5-0.6 V.
     - high: CM loop fails
     - Sensed CM and vcm_ref divided alike towards VSS.
     - ``cmfb`` (prints the OTA's operating point), row cmfb_phase_margin; ``startup``, row
       bias_startup; every corner.
   * - R7. Supply ripple through the DAC
     - Gate capacitance of on switches couples VDD into one output: 25-32 dB against 30 dB.
     - medium: PSRR margin
     - Symmetric gate drive from a local RC-filtered supply; bias nets decoupled.
     - ``psrr``, DAC at codes 0, 16, 31, 20 seeds, row psrr.
   * - R8. Calibration before the bias settles; a new calibration from a stale code
     - Bit 4 decided ~130 ns after a ramp-end cal_en; dac reloaded only on reset.
     - high: wrong trim
     - Reload 10000 and clear cal_done on every rise of cal_en; 32 cycles of settling; benches raise
       cal_en at the end of the supply ramp.
     - ``top`` and ``calib``; the logic's self-checking bench re-raises cal_en mid-search and after
       done and resets at every state (row logic_bench); planted fault logic_last_vote.
   * - R9. Weak NMOS input short; its well could forward-bias
     - V_GS = 0.51 V at 1.71 V and V_th ~ 0.9 V with body at VSS: off at ss_cold.
     - high: calibration void at ss_cold
     - Transmission gate: LVT NMOS in its isolated p-well and a PMOS in its own n-well, both wells
       at the input CM through 200 kOhm.
     - ``top`` prints the on-resistance at every corner: 922 / 1299 / 602 ohm at tt / ss_cold /
       ff_hot (first landing's CI run, schematic).
   * - R10. Bench details that flatter the figures
     - Bridges at a fixed 1.8 V flatter gates at 1.71 V; a channel of kit resistors moves ~+-1 dB
       with the corner.
     - medium: figures flattered
     - Bridges' high level ``{vdd}`` with explicit delays; channel of ideal R and C.
     - ``benches/sar_cosim.spice``; ``tests/test_channel.py``; ``top``.
   * - D1. The whole circuit runs at slope code 4 at every corner
     - The eye's best code is 4 / 5 / 2 at tt / ss_cold / ff_hot, yet ``top`` fixes code 4.
     - high: binding row as specified
     - ``top`` is a command bench (``tools/top.py``): a scan of the eight codes through the same
       circuit, one PRBS7 period each, judged by ``tools/eye.py`` at the comparator input, then
       calibration and reception at the chosen code, which it prints.
     - Rows function_tt and function: codes 4 / 5 / 2 chosen at tt / ss_cold / ff_hot, 0 bit errors at
       each (clean-clone CI run, eq_core extracted); ``tests/test_top.py``.
   * - D2. eq_core's well junctions cannot pass LVS as drawn
     - The schematic instances the kit's parasitic diodes; Magic extracts capacitances instead, so
       LVS fails on two devices or the stage loses its VDD-to-vbody path.
     - high: blocks sign-off of the drawn stage
     - One source of each junction a view: the schematic keeps its diodes (at the drawn areas); LVS
       compares the layout with the schematic less those two diodes (``build/lvs/eq_core.spice``,
       written by the Makefile), and the extraction holds the junctions as capacitances.
     - ``signoff/eq_core.toml`` (LVS match; ``SIGNOFF PASS``); ``make check-wells`` reads the extracted
       netlist: C(vbody, VDD) 12.8 fF against 9.1 fF from the drawn p-well area; ``psrr`` on the
       extracted stage, 40.3 dB worst of 20 seeds (clean-clone CI run).
   * - D3. Benches read device internals that extraction renames
     - ``@m...[id]``, ``[gm]``, ``[vdsat]`` and ``@r...`` reads of eq_core fail or read another
       device once the stage is extracted; a run with an ngspice error is void.
     - high: void runs on the drawn stage
     - ``peaking``, ``startup`` and ``noise`` take eq_core's figures from node voltages and source
       currents; ``cmfb``, ``psrr``, ``power`` and ``thd`` read none of eq_core's devices; reads of
       cmfb_ota, slope_dac and bias_gen, which stay schematic, remain and say so. Peaking, span and
       noise are unchanged; start-up is judged on the tails' gates, a stricter test.
     - ``signoff sim signoff/smirel.toml BENCH --corner CORNER``, schematic: peaking 11.03 / 12.18 /
       9.65 dB and span 10.19 / 11.58 / 8.00 dB at tt / ss_cold / ff_hot, as before; startup 0.247 /
       0.321 / 0.179 us (0.193 / 0.263 / 0.127 before); noise 0.216 mV and cmfb 83.0 deg at tt, as
       before. A scratch copy with eq_core's devices renamed runs all three without an error. With
       eq_core drawn, every bench of ``signoff/smirel.toml`` runs on its extraction at every corner
       (clean-clone CI run).
   * - D4. Calibration shown at the typical corner only
     - The input-referred step reaches 4.9 mV at ff, 1.71 V, 105 C; half a step plus a carry error
       can pass 3 mV.
     - high: offset limit at corners
     - ``calib`` run outside CI at ss_cold and ff_hot: worst 2.91 mV of 20 seeds at ff_hot, skewed
       negative, because the half-step unit was 0.43-0.45 of a step; the unit was resized to half a
       step (project row half_step, max 0.05 step, every corner and crossing). Afterwards 2.52 mV worst
       of 20 seeds at ff_hot and 1.14 mV of 5 at ss_cold (eq_core extracted).
     - Design notes, "Offset DAC's half-step unit" (commands and residuals); row offset_after_cal at
       tt; row half_step.
   * - D5. CI has no room for what the specification still needs
     - CI takes 15-25 min on 8 cores with calib at 74 % of its CPU, before the drawn stage, the
       model, the flow and four faults, against a 30-minute aim.
     - medium: CI time
     - ``calib`` finds each offset by a binary search that the bench runs between decisions (21
       decisions, 1.0 us of transient; last step 4 uV after trim): ~76 s a seed instead of ~370 s.
       The planted faults aim at ``dac`` and ``model`` (circuits), LVS (layout) and ``logic``.
     - CI wall time 17 min 59 s on 8 cores with every configuration, the model, the flow and four
       faults (clean-clone CI run of that landing); ``tests/test_calib_search.py``.
   * - D6. Review table not where and what the specification says
     - The table was a Markdown file without a severity column, outside ``doc/``.
     - low: document
     - This table, with severity and the findings D1-D9 and S1.
     - Read against the specification's review-table paragraph.
   * - D7. ``make`` relies on packages it does not install
     - On a fresh machine ``make`` stops at the plots (numpy, matplotlib) after minutes of
       simulation, silent meanwhile.
     - medium: first command fails
     - ``make deps`` installs the packages the project imports; ``make`` and ``.ci/run`` both use it
       before they simulate; each long step says what it starts.
     - ``make main JOBS=1`` in a working tree, 2026-12-20: four announced steps, eye 585.4 mV at code
       4, 0 bit errors in ``top``, both plots (tt, schematic); ``make unit``: 38 tests pass. ``make``
       on a fresh machine not run yet.
   * - D8. Files open with summaries, against the project's style
     - ``rtl/sar_cal.sv`` opened with 30 lines of protocol and timing, the tools with their method,
       benches with their row lists.
     - low: style
     - Titles and short labels stay in the files; protocol, timing and method move to the datasheet,
       history to the design notes.
     - Read: ``rtl/sar_cal.sv``, ``tools/``, the benches ``peaking``, ``startup``, ``noise``,
       ``cmfb``.
   * - D9. What the body technique buys is not shown
     - Body floating or tied to VSS gives the same peaking to 0.01 dB, the same THD at 200 MHz and
       PSRR within 0.3 dB (schematic, tt); the THD row sits at code 7, where the device is off.
     - medium: unshown claim
     - ``make body-compare``: a copy of the sources in ``build/body_tied/`` patched with
       ``compare/body_tied.patch`` (body and p-well junction on VSS) against the product, the same
       benches on both at tt on the schematic: peaking, PSRR, THD at codes 0-7 (the ``thd`` deck takes
       the code as a parameter; its row stays at code 7), and ``benches/body_cm.sp`` for the device's
       common mode; ``tools/body_compare.py`` writes the table and ``doc/thd_vs_code.png``. The
       datasheet states what was measured, and the README claims no more.
     - ``make body-compare JOBS=3``, 2026-12-20, tt, schematic (eq_core's LVS netlist), floating against
       tied: peaking within 0.001 dB at every code; PSRR worst of 20 seeds 39.41 / 39.37 dB; THD
       0.12-0.37 dB lower floating at codes 0-6 (-31.07 / -30.94 dBc at code 0, -37.08 / -36.77 at
       code 4), within 0.01 dB at code 7 (-43.95 / -43.95); the device's V_SB for 1 V of input
       common mode at 1 GHz 0.32 floating against 0.77 tied (0.84 / 0.84 at 10 MHz; 0.34 floating
       with eq_core extracted); under the THD drive the body swings 4-16 mVpp and V_SB spans about the
       same range in both (349-402 / 352-405 mV at code 0). ``tests/test_body_compare.py``.
   * - S1. The half-step unit has no control signal, so the SAR floors instead of rounding
     - The plan's port table gave sar_cal only dac[4:0] towards the DAC: the half-step unit could not
       move when the search ends, so the residual stays up to a whole step.
     - high: offset row fails
     - offset_dac carries a cal_short port: its half-step unit (I_u/2) feeds outn while the inputs
       are shorted and moves to outp when the search ends, so the keep/clear search rounds.
     - ``dac`` bench, project row half_step (``signoff/smirel.toml``): the output change when
       cal_short falls, over one code step, is 0.446-0.450 at tt, within 0.063 of 0.5 at every code and
       corner (schematic, ``signoff sim signoff/smirel.toml dac --corner C``: worst 0.054 tt, 0.047
       ss_cold, 0.063 ff_hot), positive: the released unit acts as half a code upwards.
   * - A1. The second calibration runs with data on the inputs
     - The first draft recalibrated at the chosen code inside the adaptive sequence while PRBS7 ran:
       the input short (922 / 1299 / 602 ohm at tt / ss_cold / ff_hot) against 580 ohm of
       differential source leaves 51-69 % of the drive across the shorted pins, beyond the DAC's
       range: a random trim.
     - high: offset after calibration fails
     - The adaptation ends with the code latched, cal_done low and adapt_done high; you idle the
       transmitter and raise cal_en, as after any code change (datasheet, "Adaptive slope mode").
     - ``logic`` (self-checking bench): the A1 order, an adaptation, then an idle transmitter and
       cal_en, the calibration at the adapted code.
   * - A2. The threshold DAC centred on vcm_ref
     - vcm_ref is 0.75 of the output CM (about 0.89 V at ss_cold against 1.3-1.4 V on the signal
       pair): the threshold pair works near its threshold voltage, the range shrinks to about
       +-150 mV against eye edges of +-190-338 mV, every code saturates and code 0 is chosen.
     - high: wrong code
     - eye_dac keeps its own replica of the stage's output CM (res_high_po like the loads, so that
       its step follows the eye); the slicer's threshold pair matches its signal pair; range and step
       referred to outp - outn at every corner.
     - ``threshold`` at every corner, project rows threshold_range, threshold_step,
       threshold_monotonic: the clean-clone CI run, range 411.9 / 453.2 / 379.5 mV, largest step 13.40 /
       14.75 / 12.35 mV, no step of the wrong sign at tt / ss_cold / ff_hot; the slicer's threshold 0.7-2.8 %
       above thp - thn.
   * - A3. Lowering adapt_en reverted the code and kept the trim
     - The offset DAC's unit current follows the slope code: a trim made at code 2 is 12/16 of what
       code 4 needs, about 3.5 mV input-referred at ff_hot plus the rounding residual.
     - high: offset after calibration fails
     - The adapted code is latched until rst_n or the next rising adapt_en; any change of the
       controller's slope output clears cal_done.
     - ``logic``: adapt_en falling mid-scan and after done; a slope_in change clearing cal_done.
   * - A4. A free-running monitor kicks the data comparator during calibration
     - Clocked at threshold 0 in the fixed-code mode, the monitor flips during the last SAR bits on
       about 40 % of dies; its kick moves the data comparator's threshold by up to 1.2 mV
       input-referred against margins of 0.48-1.29 mV.
     - high: offset after calibration fails
     - mon_en holds the monitor in reset (no kick, fixed load) except while probing; the controller
       keeps it low in the fixed-code mode and during calibration.
     - ``calib`` (20 seeds at tt) and ``top`` (every corner) with the monitor in the circuit and
       mon_en low: the clean-clone CI run, offset after calibration 0.14-1.82 mV over 20 seeds
       (limit 3), 0 bit errors at every corner, mon_en_max_v = 0 in both.
   * - A5. A closed eye read as open
     - With each edge searched only on its own side of zero, a closed eye reads 0 on one side and the
       comparators' offset difference (sigma about 12 mV) on the other: about 20 % of dies report an
       opening and apply an arbitrary code.
     - high: wrong code
     - Each edge is searched over the whole signed range; an opening of zero or less is closed and
       slope_in is kept with eye_steps = 0.
     - ``logic``: every code closed, with offsets of both signs; planted fault
       ``logic_edge_one_side`` (the lower edge searched on its own side only), caught by row
       logic_bench; ``adapt`` at every corner.
   * - D10. CI over its aim
     - The clean-clone run of the landed commit took 32 minutes on 8 cores: ``top``'s receive deck
       (2.06 us with the SAR in d_cosim) took about 14 minutes a corner and is the critical path, and
       the adaptive slope adds benches.
     - medium: CI over its 30-minute aim
     - The receive deck takes calib's 50 ps largest step (the same 127 decisions, offset K, DAC code
       and calibration time as at 20 ps at tt, in 7 minutes instead of 14); ``top``'s scan runs its
       eight codes side by side; the monitor and adapt benches run their decks side by side; the
       project's tests and the short configurations run beside ``smirel.toml``; the offset and
       threshold DACs' units of one bit are one instance with the kit's mult (425 devices to 296). No
       bench or row is shortened. Not enough: the adaptive slope's monitor and benches added more.
     - CI's time from a clean clone, stated in the README and the datasheet ("CI and its cost"). The
       two runs so far, 42 min 3 s and 37 min 49 s of wall time (2026-12-21, 8 cores), were made on a
       loaded machine, so they do not settle the aim (D13). In them ``top`` started 21 and 19 minutes
       in, behind the 20 ``calib`` seeds in the locked rows' order, and its receive deck took about
       17 minutes a corner. The idle-machine run of D13 took 22 min 11 s: within the aim.
   * - D11. The first SAR decision 20-30 ns after the bias settles
     - At ss_cold the bias settles 0.321 us after the supply ramp and the first decision came
       0.34 us after cal_en, raised at the end of that ramp.
     - medium: bit 4 decided on a moving bias
     - The SAR waits 42 cycles instead of 32 before bit 4: the first decision 0.44 us after cal_en,
       1.37 times the slowest start-up; calibration 63-64 cycles, within 1 us.
     - ``startup`` at every corner and in ``crossings.toml``, project row startup_margin (at least
       1.3); ``calib`` prints first_decision_us and cal_time_us: the clean-clone CI run, decision_margin 1.78 / 1.37 / 2.49 at tt /
       ss_cold / ff_hot and 1.45-2.30 at the crossings; first_decision_us 0.445, cal_time_us 0.635.
   * - D12. A tail of dies near 3 mV at ff_hot
     - At ff_hot the DAC's step reaches 4.88 mV input-referred. The step at the major carry (code 15
       to 16, where about a fifth of the dies trim) is 0.65-1.16 of the mean step over 20 samples at
       tt and 0.69-1.13 at ff_hot, so a 3-sigma carry leaves about 3 mV. The model's offset record
       leaves the DAC's mismatch out and runs at tt only, so it cannot count the tail.
     - high: offset row on a tail of dies
     - Smirel architecture, section 9. The model's offset record draws the DAC's unit mismatch at
       three corners; on the first DAC it counted 1, 1 and 23 draws above 3 mV in 80,000 at tt,
       ss_cold and ff_hot. The carry's 12 % shortfall came from the unit sources' drains at their
       switches' sources (0.73-0.89 V): every bit is now cascoded at the units' density. Units of
       W=4 L=3 (six times the area). The step follows the stage (a triode tracking current at slope
       codes 0-6, fixed units at code 7): 2.19-2.99 mV over codes, corners and crossings.
     - ``dac_carry`` with 20 samples at tt (rows dac_carry_sigma and dac_carry): sigma 0.058, every
       sample 0.898-1.128. ``make model-offset`` on the new DAC: worst 2.01 / 2.16 / 2.26 mV at tt / ss_cold / ff_hot, no draw above 3 mV. ``make calib-corners``:
       worst of 20 seeds 1.09 mV at ss_cold and 1.38 mV at ff_hot (target 2.0 mV). ``calib`` at tt in CI: 0.14-1.18 mV over 20 seeds.
   * - D13. The README's CI time is not this design's
     - The README and the design notes gave 42 and 38 minutes of wall time and called the 30-minute
       aim missed. Both runs were made on a loaded machine. A clean clone of the same commit on an
       idle 8-core machine took 15 minutes (the review's run).
     - low: document
     - CI's time is stated as two figures from a clean-clone run: the wall time on an idle machine,
       and the sum of the run times, which does not depend on the load. The README and the datasheet
       ("CI and its cost") give the 42 and 38 minute runs as loaded-machine runs and no longer call
       the aim missed.
     - Clean clones of the redrawn offset DAC under ``/usr/bin/time`` on an idle 8-core machine:
       22 min 11 s and 155.3 CPU-minutes, and for the final commit 21 min 23 s and 152.0 CPU-minutes
       (the signoff runs' own wall times add up to 150.9 minutes). The commit before it, in a clean clone on the same machine while other
       simulations shared it: 153.0 CPU-minutes. README and datasheet ("CI and its cost").
   * - S2. Style of the top-level netlist and the README
     - ``spice/smirel.spice`` opened with a paragraph on its ports and cited the first plan. The
       README carried paragraphs of run facts after its results tables (how the CI run was made, what
       else it printed, calibration off the typical corner, CI's cost, body floating against tied).
     - low: style
     - The netlist begins with a title line and has a label above each group, and every wire load
       keeps its basis. The README keeps what the IP is, its diagram, its results tables with the run
       and netlist behind them, its departures, its set-up and the repository table. The run facts
       moved to the datasheet ("The CI run", "CI and its cost", "Layout"), which already held the
       calibration off the typical corner and the body comparison.
     - This restructure, read against the specification's style paragraph. A diff of
       ``spice/smirel.spice`` that ignores comment lines shows no netlist change.
   * - T1. A differential replica's own offset
     - A 1/24 replica of the half-stage within 0.15 mW has input devices of W = 2, L = 0.15 (8.7 mV
       sigma for the pair), and its tail copies add up to 12 mV at code 7 input-referred. With a drive
       of at most about 100 mV the step is off by 9-15 % on each die, differently at each code, and a
       -1 sigma die at the low-resistor crossing has a range under 30 mV. ``dac`` without samples
       cannot see it.
     - high: DAC range and offset on some dies (plan)
     - No replica of the half-stage is used: the tracking current comes from one triode device, its
       gate a resistor drop above its own threshold reference. What a die's unit reference shares
       over the bits is drawn once per die and code: the model fixture reads it at 4.9-5.1 % (sigma,
       tt; 3.5 % at code 7, where fixed units set I_u), against 4.0-4.5 % on the first DAC, after
       bias_gen's MBD, its copy Mr and the fixed PMOS units went to W=4 L=2 and Rx and Ry to twice
       the width (6.1 % before).
     - ``make model-offset`` at three corners with the DAC's mismatch: unit reference 4.9-5.9 % a die over tt and ss_cold, 4.0 % at ff_hot; worst 2.26 mV, no draw above 3 mV. ``dac_carry`` with 20
       samples at tt.
   * - T2. The resistor alone uses the band
     - A step set by a res_high_po moves with it by 1.20 over the three corners and 1.29 over the
       crossings. The range needs a step of at least 2.06 mV, and a residual of 1.5 mV needs one of
       at most 2.73 mV: a ratio of 1.33, which leaves 3 % for everything else.
     - medium: step band (plan)
     - Ratio target 1.5, residual target 2.0 mV, the band's low end checked at the low-resistor
       crossing (Smirel architecture, section 9). The tracking current's overdrive and V_DS are
       resistor drops, so it follows the slope string's resistor corner as the degeneration device
       does; at code 7 the fixed units leave the step to follow R_fix.
     - Rows dac_step_ratio (at most 1.5 at each corner), dac_step_min (at least 2.07 mV) and
       dac_step_max (at most 3.1 mV), which bound the band over all corners to 1.5, in
       ``signoff/smirel.toml`` and ``signoff/crossings.toml``: 2.19 mV at ss_rc_low, code 6, to
       2.99 mV at ff_rc_high, code 6, a band of 1.37; range 32.8 mV or more.
   * - T3. A replica's V_DS at ss_cold
     - With PMOS diode loads at 1.71 V a replica's drains sit near 0.61 V against the stage's 1.17 V,
       so its sources sit at least 34 mV below vsrc and its triode device sees 0.134 V of overdrive
       instead of 0.10 V at code 6. K(6) moves from 4.27 to about 4.0.
     - medium: step tracking (plan)
     - No replica of the half-stage is built. The tracking device's overdrive is referred to its own
       threshold reference at the same source potential (VSS), so neither the stage's V_SB nor its
       V_DS enters it; its V_DS is held at Ry's drop by a matched source follower pair.
     - ``dac`` at every corner and crossing, ss_cold and ss_rc_low at 1.71 V included (table in the
       datasheet, "Offset DAC"), and ``peaking`` at every corner.
   * - T4. Drawing breaks benches and LVS
     - ``startup`` and ``cmfb`` read drain currents of cmfb_ota, slope_dac and bias_gen devices, which
       extraction renames, so the runs are void once those blocks are drawn. slope_dac's segments
       (6:5:4:4:4:5:10 units of unequal length) fail LVS against a string of equal drawn units,
       because netgen sums series resistors' lengths against heads of about 718 ohm each. slope_dac
       and in_short hold well diodes, which the LVS netlist leaves out for eq_core only.
     - high: void runs and failed LVS once drawn (plan)
     - Benches read node voltages and source currents before a block is drawn; each drawn block's LVS
       netlist leaves out its well diodes; the string is drawn as the schematic has it, or the
       schematic is re-cut first (Smirel architecture, section 10).
     - ``cmfb`` reads node voltages and source currents only (the OTA's tail current from a supply
       source on its VDD pin; its V_dsat reads are gone): pm_deg 81.86 and 80.01 deg at tt and
       ss_cold against 81.90 and 80.06 before, the difference from the power-down switches
       (``signoff sim``, schematic blocks). ``startup`` watches eq_core's nodes, the supply's current
       and the gates vtail, vbn, vbdac, vslope and vcmfb (0.43 mV bands): the start-up from the ramp
       read 0.140434 / 0.140359 / 0.140441 us at tt / ss_cold / ff_hot with either set of reads
       (the CI run's decks, and scratch copies of them with the old device reads; the supply's
       current is the last signal). Open: every bench on a drawn block's extraction at every corner, and LVS of each
       drawn block.
   * - T5. CPU of the added seeds
     - ``calib`` seeds at ss_cold and ff_hot cost about 2 and 1.5 times a tt seed. Ten more in CI add
       about a fifth of CI's CPU, and 20 at each corner about as much again as all of CI.
     - medium: CI time
     - CI keeps ``calib`` at tt with 20 seeds. The off-typical seeds and the model's three-corner
       record are make targets with recorded results; the carry's 20 samples run in a short bench of
       their own (``dac_carry``, four operating points a sample).
     - ``make calib-corners``: worst of 20 seeds 1.09 mV at ss_cold and 1.38 mV at ff_hot, 101.6 CPU-minutes; with the charge path and power-down devices (other dies for the same seeds), 1.29 and 1.50 mV, 135.3 minutes of summed run time. ``make model-offset``: 81 CPU-minutes. CI's CPU: 152.0-155.3 CPU-minutes against 153.0 before the redrawn DAC.
   * - P1. pd does not power the stage down
     - With vbn off the OTA's tail stops and vcmfb floats at 0.76 V on CC, so the trim tails keep about
       0.6 mA through the pair and loads; the sensing path and the vcm_ref divider stay across the
       supply.
     - high: power-down current 0.72 mA against 2 uA (plan)
     - bias_gen clamps vtail, vbn, vbdac, ibth and vbref to VSS and vpg to VDD and opens RR2's return;
       cmfb_ota clamps vcmfb to VSS and opens RA's return (MSR2 and MSA twins, 0.42 % of RR2 and RA)
       and its mirror's supply, which the pair would otherwise feed into the vcmfb clamp (85 uA).
     - ``pd`` at every corner and crossing, rows pd_supply, pd_supply_all and pd_vcmfb; fault
       pd_vcmfb_floating (542 uA, vcmfb 0.75 V at tt). The current first fell as 1/t through the
       offset DAC's unclamped gate chain (0.39 uA at tt 2.8 us after pd); offset_dac's own pd now
       clamps vbu, vbg, vcas and vpf, vpt: 0.018 uA at tt, 1.93 uA at ff_hot (``signoff sim``).
   * - P2. The start-up sits in offset_dac's gate chain, and it is slew-limited
     - At ss_cold bias_gen's outputs settle by 0.09 us and vcmfb at 0.32 us, waiting for vbg (seven
       Rbg Cbg time constants); with every filter bypassed the chain still charges 0.3-2.2 pF from
       10-50 uA in turn, about 0.2 us at code 7; ``startup`` typed the first decision's time, so a
       shorter wait would print a false margin.
     - high: calibration on a moving bias (plan)
     - A hand count of the chain at code 7 set the targets (design notes). offset_dac's charge path
       is a shadow of its chain at the chain's densities (vpfk, vbuk, vcask), joined to vpf, vbu and
       vcas while kick is high (11 cycles), with Rbg bypassed while chg is high (14 cycles); opening
       the joins moves no current, and vbu sees only NMOS joins. ``startup`` reads the window, the
       wait and the first decision's count from the RTL's constants (``build/rtl/ctrl_timing.spice``,
       written by ``make rtl``). Ccas went to 0.5 pF, since the shadow charges vcas.
     - ``startup`` at every corner and crossing, rows bias_startup, startup_fast (0.140 us everywhere
       at code 7) and startup_margin (first decision 0.27 us, 1.92x); ``calib``, rows cal_time and
       cal_time_fast (0.465 us); ``psrr`` (40.2 dB at tt, 20 seeds, the 40 dB target met). Slope codes
       4 and 0 start in 0.18-0.32 and 0.27-0.45 us (printed rows; pending key
       target:startup_slope_codes), and the wake-up from pd misses 0.2 us (pending key
       smirel:spec:wake).
   * - P3. The controller sees pd only on clock edges
     - pd pulsed while the clock is stopped is never seen, so no charge window runs and the shorter
       wait decides on a moving bias; cal_en raised a cycle before the synchronised pd falls is
       consumed and no calibration starts.
     - high: a missed or wrong calibration after power-down (plan)
     - pd is asynchronous in smirel_ctrl: its rise sets chg and kick at once and stops both searches;
       its fall passes two flops that pd sets, and the window counts from there. A rising cal_en or
       adapt_en during pd or the window is kept and taken when chg falls.
     - ``logic`` (row logic_bench): a pd pulse with the clock stopped, the clock restarting before and
       after pd falls, cal_en two cycles before, with and two cycles after pd falls, chg and kick edge
       by edge against the RTL's counts; ``reset`` with pd unknown and at random; fault
       logic_start_dropped_in_window.
   * - P4. cal_done cannot tell a held trim from an interrupted one
     - pd during bit 3's test holds a DAC code up to 8 steps (about 26 mV) from the trim, and cal_done
       reads low as after a pd on a finished trim; clearing it after every pd also blocks an
       adaptation until a new calibration.
     - medium: a wrong trim taken for a finished one (plan)
     - A pd that finds the controller idle keeps cal_done and adapt_done; one that interrupts a search
       aborts it and leaves its flag low (an interrupted adaptation returns the slope to slope_in). No
       edge changes a flag together with the code that it vouches for, so a pd at any instant leaves
       no flag over a half-updated code (cal_done rises one edge after bit 0's majority).
     - ``logic``: pd in every state of both searches (each bit and vote of the SAR, every state of
       the adaptation) and with rst_n, the flags and codes checked after each.
   * - P5. A blocked reference current
     - The benches' ideal 50 uA source with 1 MOhm, blocked by an NMOS, drives iref to about 12 V;
       blocked by a PMOS, it forward-biases 50 uA into the n-well.
     - medium: a false power-down figure (plan)
     - The reference's owner switches it off with pd; every bench's source is 50 uA x (1 - pd/VDD),
       clipped to 0-50 uA, beside its 1 MOhm, and is 50 uA where pd is low.
     - ``pd`` prints iref's voltage: 14 mV at tt with pd high. With pd low the source is the plain one:
       the peaking bench's operating point drew the same supply current with either (scratch run, tt).
   * - L1. One device a drawn finger multiplies the whole circuit's cost
     - offset_dac's 116 schematic devices (109 MOS, many with m) extract as 404, one a finger. A scratch
       copy of ``calib``'s tt run with the DAC's MOS expanded to one device a unit (346) took 315 s
       against 172 s; ``calib``'s 20 samples were already 83.5 of CI's 204 run-minutes.
     - medium: CI over its 30 minutes
     - ``smirel.toml`` simulates a second extraction of the same GDS with parallel devices merged
       (``tools/pex_merged.tcl``, Magic's ``ext2spice merge aggressive``; 117 devices, capacitances
       under 0.1 fF left out, 0.8 % of the total), named by its ``extracted`` key, which signoff matches against the schematic. ``calib``'s
       two offset searches start 140 ns earlier, after the calibration's fixed 0.465 us, with a guard
       that voids a late one.
     - ``signoff run signoff/smirel.toml`` (pex, lvs of offset_dac); the CI run's time (README).
   * - L2. A merged device takes one unit's mismatch
     - Magic's merged device of 16 units has M = 16 and the kit's mult = 1, so its mismatch draw has
       one unit's sigma (the kit divides by sqrt(l w mult)); xschem's netlist writes mult = m. In the
       first CI run of the drawn blocks the major carry's sigma read 0.172 step (limit 0.08), and the
       DAC's own row 1.09-1.93 (limit 1.5).
     - high: two rows missed for a netlist artefact
     - The Makefile gives each merged device mult = M, so that its draw has the sigma of M units'
       area, as the schematic's units of one bit have.
     - ``dac_carry`` (rows dac_carry_sigma, dac_carry: 0.060, 0.865-1.093 at tt in a scratch run);
       ``offset_dac.toml`` (row dac_unit_steps: 1.05-1.26); CI.
   * - L3. The first drawn comparator: slow, with an offset above 1 mV
     - Every net of the first cut, the latch's too, went by track and spine: outa / outb 13.3 fF,
       outa-outb 2.26 fF, unequal couplings to the buffers' switching nodes. Decision at 1 mV 1.79 /
       2.84 ns at tt / ss_cold (0.73 / 1.28 on the schematic); at ff_hot no decision of one sign.
     - high: the data comparator's own row missed; a systematic offset that the trim must absorb
     - The core wired directly between stacked rows; local-interconnect stripes; the latch's cross
       and the input tracks twisted about the axis; two trims from the extraction. outa / outb 5.65 /
       5.63 fF; the inputs' spines only from the bottom edge to the pair (inp 14.9 to 8.3 fF).
     - ``strongarm.toml``, row cmp_decision at every corner (1.39 / 2.28 / 1.05 ns); its planted
       fault layout_pair_source_on_vss (LVS).
   * - L4. ``fet``'s PMOS outline is not the generator's
     - ``fet`` puts the PMOS guard ring 0.625 / 0.885 um out and uses a 0.48 um pitch for one-finger
       L = 0.15 devices; the generator draws 0.57 / 0.83 um and 0.44 um. Vias land 0.055-0.095 um off
       their stripes; met1.2 on one-finger PMOS.
     - low: DRC errors, asymmetric flips
     - ``gfet`` hands ``fet`` the generator's offsets; the comparators draw with ``gfet`` and
       ``cfet``, offset_dac with its own ``dev``, which reads the placed cell. ``fet``'s own defaults
       are left as they are: no script calls it directly.
     - Magic's DRC in ``make layout`` and the kit's deck in each block's configuration.
   * - L5. Schematic faults go unseen once a block is simulated from its layout
     - ``dac_msb_crossed`` and ``dac_tracking_gate_on_vth`` patched offset_dac's schematic alone; with
       its layout key the benches simulate the unchanged extraction, so neither row would fail.
     - high: two planted faults that no longer test anything
     - Each patch changes the schematic and the layout script alike (LVS still matches), and its build
       draws the layout again (``make netlists layout``).
     - Scratch copies with each patch: LVS matched, dac_range 19.9 mV (limit 30) and dac_step_ratio
       2.16 (limit 1.5) at tt; CI's faults check.
   * - L6. The drawn monitor loads the equalizer's outputs
     - The drawn slicer's input wiring (its four gate nets share the pair row's tracks) adds to its
       gates (about 4.8 fF) and the route (4 fF): 26.6 fF on the first cut, 21.5 fF after the inputs'
       spines were cut to the pair row, against the architecture's 10 fF.
     - medium: a slower output pole while the monitor is present
     - Not met: the target leaves about 1 fF for the block's own input wiring. Smaller slicer inputs
       or a buffered copy of the outputs would meet it; ``signoff/pending`` (smirel:spec:monitor_load).
     - ``threshold`` (row monitor_load); the peaking and eye rows with the slicer drawn.
   * - L7. The start-up charge path was sized on the schematic's capacitance
     - The charge path's copies match the gate chain's devices, not the drawn DAC's wiring on vbu,
       vbg and vcas; with offset_dac extracted the wake-up from a long power-down reads 0.36-0.68 us
       (0.34-0.62 us before), the start-up from the ramp 0.143-0.166 us (0.140 us), and the first
       decision 1.63 times the start-up at ss_cold (1.92).
     - low: a pending row further from its target
     - None here: the wake-up's cause is bias_gen's reference (``smirel:spec:wake``); the start-up
       from the ramp stays within its 0.2 us.
     - ``startup`` at every corner (rows startup_fast and wake).
   * - U1. Power-up calibration after a fast ramp
     - 10 ns ramp at ss_cold: 5 of 10 dies beyond 8 mV.
     - high: offset row fails
     - No circuit change; the datasheet requires a ramp of 100 ns or more.
     - ``calib``, row offset_after_fast_ramp (pending).
   * - U2. Start-up after a fast ramp counted from a fixed 210 ns
     - With trise = 10 ns the figure is 0.19 us short.
     - medium: a false figure in the datasheet
     - The deck counts from tr0+trise; 10 ns ramp figures rerun.
     - ``startup --at trise=10n`` at tt, ss_cold, ff_hot.
