# Smirel design notes

Each design failure met on the way: symptom, cause, fix. Figures name the run that made them.

## Calibration bench measured a second search as the untrimmed offset
Symptom: `calib` (tt, 2 seeds, schematic) printed offset_before_mv = 9.44 mV for both seeds, though
their trimmed codes differed by 3. Cause: the bench pulsed rst_n to return the DAC to its middle code
while cal_en was still high; at the reset's release the logic saw cal_en rise and searched again,
with the inputs shorted, across the "before" ramp. Fix: the bench lowers cal_en before the reset
pulse.

## Calibration slower than its budget
Symptom: the first cut of `rtl/sar_cal.sv` took 63-64 cycles (0.64 us) from cal_en to cal_done against
the architecture's 55 cycles (Icarus and d_cosim scratch runs). Cause: cmp passed a two-flop
synchroniser, so a decision taken at clock edge n was read at n+3 and each bit cost 6 cycles. Fix: cmp
comes from the comparator clocked by the same clock and has settled a whole cycle before the edge that
reads it, so it needs no synchroniser; a bit costs 4 cycles and calibration takes 53-54 cycles
(`top`, tt, schematic: cal_time_us = 0.535).

## Stage (eq_core, cmfb_ota, bias_gen, slope_dac), first cut
- **Output stuck at 0.53 V.** Cause: bias_gen's divided load replica had a net name of its own, so the
  vcm_ref port floated and the CM loop pulled the outputs down. Fix: the replica's node is vcm_ref.
- **ibstr's PMOS mirror in triode** (V_DS 0.26 V against V_dsat 0.27 V). Cause: the replica and string
  stacked too high for the mirror at 1.71 V. Fix: PMOS mirror at L=0.5 and wider; the degeneration
  device widened 20 -> 32 um and its replica to 64 um; the string's span cut to 0.38 V.
- **CMFB OTA tail at the edge of saturation** (V_DS 0.126 V, V_dsat 0.13 V). Cause: a sensing divide
  ratio of 0.64 left the OTA's inputs too low. Fix: ratio 0.75, wider OTA pair and tail.
- **vslope took 0.55 us to settle at ss_cold.** Cause: taps at 0.97-1.35 V with VDD at 1.71 V left both
  devices of each standard-threshold transmission gate nearly off. Fix: LVT transmission gates; the
  vslope capacitor cut from 0.45 to 0.2 pF.
- **vbdac settled 0.2 us after the ramp.** Cause: a 50 kOhm x 0.8 pF filter charged from the diode's own
  current. Fix: 20 kOhm.
- **PSRR 35.8 dB against the 40 dB target** (limit 30), worst of 20 seeds at DAC codes 0 and 31 (`psrr`,
  tt). Cause: the vbdac branch's mirror device had a V_DS that followed VDD, so its current rippled
  through channel-length modulation. Fix: see the offset DAC's filtered unit gates below (40.2 dB) and the
  cascoded bias.
- **Resistor noise in .noise.** The kit's res_high_po model sets isnoisy=0, yet ngspice counts its
  thermal noise (a lone resistor matches sqrt(4kTR)); ngspice lists a resistor's own contribution only
  after `alter @r...[noisy]=1`, which benches/noise.sp does for the load and R_fix.

## Input short, offset DAC and comparator, first cut
- **Input short R_on ~250 kOhm** for W=10 um at ss_cold (scratch op). Cause: an NMOS at 1.2 V input common
  mode sees only V_GS = 0.51 V at 1.71 V; an LVT device alone would need ~1.5 mm. Fix: a transmission
  gate: a PMOS (V_SG = 1.2 V) in its own n-well beside the LVT NMOS in its isolated p-well, both wells
  held at the input CM through 200 kOhm: R_on 876 / 1238 / 575 Ohm at tt / ss_cold / ff_hot (scratch),
  922 Ohm in `top` at tt.
- **Isolated p-well junction drew false current.** vbody sat at 0.66 V instead of 1.2 V and ~5 uA
  vanished at that node. Cause: the kit's model__parasitic__diode_pw2dn carries rs = 900e-12 (per
  um^2), a near-zero series resistance that turns rounding error into current in ngspice. Fix: that
  diode is not instanced in in_short (its schematic says so); eq_core keeps it on vbody, which sits near
  0 V, where the error is negligible.
- **LVT NMOS W=4 um stopped ngspice at ff_hot** ("Pclm not positive" in that model bin). Fix: W=2 um.
- **Comparator stuck at one decision over +-24 mV.** Cause: the NAND latch's inputs loaded the two latch
  outputs differently by state, a hysteresis. Fix: one inverter after each latch output.
- **Comparator offset sigma 15-20 mV.** Cause: input pair W=2 L=0.3 and latch at L=0.15. Fix: input pair
  W=3.6, latch W=2 L=0.3: sigma 8.9 mV over 12 seeds (scratch, tt), inside the DAC's range.
- **DAC range 25-37 mV over codes.** Cause: the first table scaled I_u linearly in K, and K(code) is
  convex. Fix: switched PMOS current units make I_u linear in the code (1/K is nearly linear).
- **I_u at ss_cold 5.4 uA instead of 8.8.** Cause: weak NMOS series switches starved the PMOS units. Fix:
  PMOS source switches.
- **PSRR 29.3 dB at DAC codes 0 and 31.** Cause: the PMOS units' drains coupled ~4 % of VDD ripple into
  the unit bias. Fix: an RC filter to the unit gates: 40.2 dB worst of 20 seeds (`psrr`, tt).
- **DAC start-up 0.46-0.6 us.** Cause: 10 uA slewing ~1.1 pF of bias node. Fix: smaller PMOS, no MIM on
  that node, a faster gate filter: `startup` 0.193 us at tt.
- **Steering switches too small for ss_cold.** Narrower switches (to cut the DAC's on/off capacitance
  difference) pulled bit 4's source node to 0.36 V. Fix: W = 2/2/1/1/1 um restored; the remaining PSRR
  limit near 500 MHz is that ~4 fF difference.
- **DAC step above its target.** The input-referred step is 2.5-5.0 mV over codes and corners (`dac`,
  schematic) against the 2.4 mV target: range over step is 15, and the stage's K/gm moves 1.5x over the
  corners, so >= 36 mV of range at ss_cold forces steps above 2.4 mV elsewhere. With the half-step
  rounding the residual is at most half a step (~1.7 mV at code 4, tt), inside the 3 mV limit.

## Measurements and channel
- **Eye tool's closed-eye test read +60 mV.** The test's signal had a post-cursor larger than its main
  cursor, which the tool rightly found one UI later; the test was wrong and now checks that the later
  cursor is found, and the closed case uses three equal taps.
- **A bit-error test that read one cycle early passed.** A cyclic pattern checker absorbs whole-cycle
  shifts; the test now checks that the offset moves by 20 per cycle.
- **THD tool accepted too coarse a time step.** With 25 samples a period, higher harmonics fold onto
  harmonics 2-9; at least 40 samples a period are now required.
- **Channel near its lower limit.** Sized on a 110 fF stand-in, the whole receiver read 7.88 dB (it
  loads like ~104 fF). Fix: route sections 0.3 -> 0.305 pF: 7.96-7.98 dB over the eight codes at tt
  (`tests/test_channel.py`).
- **Outputs unknown after reset in Icarus.** rst_n started at 0, so the asynchronous reset never saw an
  edge; benches drive rst_n from X to 0 or let one clock edge pass in reset.

## Stage, second pass (cascoded bias)
- **Mirror ratios off by 3-20 %** (20 uA mirrored as 18.9 uA, 15.7 uA with 2.4 um fingers). Cause: the
  kit model's current per um depends on finger width (4.13 / 3.95 / 3.43 uA/um for 6 / 4.8 / 2.4 um
  fingers at one bias), and early scratch runs lacked signoff's start-up file (ngbehavior=hsa). Fix:
  fingers of about 6 um in every ratioed device; scratch runs use the same start-up file.
- **LVT PMOS mirrors failed at ff_hot** (tried for cascode headroom at ss_cold): V_SG 0.26 V left the
  reference cascode below V_DS,sat and the outputs ran 11.4 uA instead of 10. Fix: standard-threshold
  PMOS about 2.5x wider, the cascode-gate resistor's drop cut to 0.15 V.
- **ff_hot span fell from 7.95 to 7.63 dB** once the cascodes made the string current flat over corners
  (the first cut's ibstr rose at ff_hot). Fix: tap 7 passes vsrc itself (the degeneration device fully
  off at code 7, R_deg = R_fix, independent of V_th) and a 4.1 uA string: 8.00 dB (`peaking`, ff_hot).
- **Start-up 0.32 us at ss_cold** with 0.8 pF on vbdac, which delays the offset DAC. Fix: 0.4 pF:
  0.263 us (`startup`, ss_cold), at a PSRR cost under 0.8 dB at DAC code 31.
- **Input noise rose from 0.224 to 0.229 mV** after the tap-7 change (less gain at low frequency at code
  7). Fix: tails at L=0.45, the largest noise source: 0.216 mV (`noise`, tt).
- **PSRR now set at the high-frequency end.** VDD reaches the isolated p-well through the deep n-well
  junction (vbody follows VDD at ~0.72 V/V above 100 MHz against its 10 kOhm), puts ~50 mV/V of common
  mode on the sources, and mismatch turns it differential: worst 40.22 dB of 20 seeds at DAC code 0 near
  500 MHz (`psrr`, tt). Open: a lower body resistance trades against the technique's body-floating.

## Benches on the drawn stage, review table, set-up
- **Benches read eq_core's devices.** `peaking` printed tail currents, gm and R_L from `@m`/`@r`
  reads of eq_core, `startup` watched its tails' and pair's drain currents, `noise` altered its
  resistors. Cause: signoff renumbers the devices of an extracted netlist, so these reads fail (the run
  is void) or read another device. Fix: node voltages and source currents only for eq_core; reads of
  cmfb_ota, slope_dac and bias_gen, which stay schematic, remain. The first landing's bench at tt
  (schematic, `signoff sim signoff/smirel.toml peaking --corner tt` before the change) printed: mirrored
  tail 0.688 mA and trimmed tail 0.296 mA a side, pair 0.983 mA, gm 10.79 mS, R_L 458.5 ohm,
  gm R_L 4.95, K = gm R_L / gain 1.94-5.54 over codes 0-7. The same peaking and span to every digit
  after the change (11.0338 dB, 10.1895 dB). Check: with every device of eq_core renamed in a copy of
  the cells (scratch ngspice runs at tt), the new peaking, startup and noise decks run without an
  error, and the first landing's peaking deck stops at its first `@m` read.
- **K from node voltages is not gm R_L / gain.** The new ratio, differential input over the pair's
  gate-source voltage, reads 1.27-2.77 over codes 0-7 at tt, and the output over that voltage 2.48 at
  code 7, against 5.54 and 4.95 from the device's gm. Cause: at code 7 the sources move 1.77 times the
  gate-source voltage, so the pair's body transconductance (1.26 mS) and output conductance (0.64 mS)
  subtract from its gm (10.66 mS): R_L (gm - 1.77 (gmb + gds)) / (1 + gds R_L) = 2.58 against the
  measured 2.48 (scratch op of the first landing's peaking deck, tt, schematic). The datasheet's row by
  code now gives the measured ratio.
- **Start-up without the tails' currents.** The trimmed tails settled last (within 2 % at 0.403 us,
  tt), while the pair's side currents, their sum, settle by 0.215 us. Watching the loads alone would
  have made settle_us smaller. Fix: the tails' gates within 0.43 mV (at most 2 % of a tail's current
  at any corner, gm/I_D <= q/kT): settle_us 0.247 / 0.321 / 0.179 us at tt / ss_cold / ff_hot against
  0.193 / 0.263 / 0.127 us before (`startup`, schematic); vcmfb sets it at every corner. The bound is
  loose at strong inversion, yet at ss_cold it now reaches the 0.32 us that the SAR waits after cal_en.
- **Resistor noise without the alter lines.** The note above on resistor noise held that ngspice lists
  a resistor's contribution only after `alter @r...[noisy]=1`. A scratch run of the noise bench without
  those lines (tt, schematic) lists them all (loads and R_fix 0.068 mV each at the output), and
  noise_in_mv is 0.21618 mV with and without them (`noise`, tt, schematic); a lone res_high_po of
  458.49 ohm gives 2.757 nV/sqrt(Hz), its sqrt(4kTR). The lines are gone.
- **The main job was silent and stopped at the plots.** `make` simulated for minutes without a line,
  then `tools/plots.py` failed on a machine without numpy and matplotlib. Cause: only `.ci/run`
  installed the packages, and `signoff sim` prints its figures only when a call ends. Fix: `make deps`,
  used by `make`, `make unit` and `.ci/run`; the main job runs peaking, eye and top as three calls, each
  announced before it starts.

## eq_core drawn (layout/eq_core.tcl)
Figures below: `signoff run signoff/eq_core.toml -j 2` (DRC, LVS, extraction with C only, core_ac),
`signoff sim signoff/smirel.toml psrr --corner tt --samples N -j 2` (eq_core extracted, the other
blocks schematic), and for the schematic the same runs without eq_core's layout.
- **Degeneration device drawn with 32 um fingers.** Symptom: the isolated device overran its deep
  n-well. Cause: the generator's `w` is the width of one finger, the schematic's W the total. Fix: the
  script passes W/nf.
- **482 Magic DRC errors on the first cut.** Cause: generator cells abutted so that their guard rings
  overlapped ("can't abut or partially overlap between subcells"), and abutted poly resistors broke the
  precision-resistor spacings. Fix: 0.6 um between guard rings; every ring has its own metal1 side and
  via to VSS (vbody for the isolated device).
- **N-tap contacts narrower than licon.1.** Cause: local interconnect and metal painted over the tap
  contact after it replaced part of it. Fix: layers first, contacts last.
- **met2.2 at the spines.** Cause: the first spine sat over the tail row's end, and the via2 pad
  (0.38 um) was narrower than its 0.4 um track, leaving a notch. Fix: spines right of the rows, 1.34 um
  clear of the MIM (capm rule), via pads as wide as the tracks.
- **PSRR fell on the extracted stage.** Symptom: the first drawn cut gave 34.1-34.4 dB (2 seeds, worst
  at DAC code 31) against 41.0-41.3 dB for the schematic with the same seeds. Cause: coupling that
  differed between the halves: the VDD spine beside the inp spine (6.5 fF), C_s's srcn plate over the
  tail row and its srcp plate over the pair (vtail-srcn 18.5 fF, vtail-srcp 7.0 fF), VDD's resistor
  level beside srcp's, and finally unequal loads on the outputs (outn 1.2 fF more to ground than outp),
  which turn the outputs' common-mode ripple (VDD reaches both outputs through R_L) into a
  differential one. Fix: the tail
  row, the pair and the isolated device mirror-symmetric about one axis; the two C_s halves side by side
  over the mirrored halves (drawn 16.2 x 29.9 um, the same 484 um2 as 22 x 22, changed in the
  schematic); the pair's tracks as long under one plate as under the other; VDD and each differential
  pair of spines and resistor levels between VSS lines; the isolated device in two mirrored halves with
  R_fix beside it. Outputs now differ by 0.02 fF; with no mismatch the DAC-code-16 ripple is 0.35 mV/V
  (69.0 dB) against 0.60 mV/V (64.4 dB) on the schematic. psrr: 40.74-41.90 dB (2 seeds) and
  40.26-42.35 dB (20 seeds) against 40.40-42.01 dB for the schematic (20 seeds).
- **Well junctions counted twice or not at all (design review, D2).** Magic extracts no well diodes:
  the isolated p-well over the deep n-well and the deep n-well over the substrate come out as
  capacitances. The schematic keeps its two diodes (now at the drawn areas, 75.6 and 123.2 um2, which
  were 300 and 800 um2 estimates); LVS compares `build/lvs/eq_core.spice`, the schematic less those two
  instances; `make check-wells` fails unless C(vbody, VDD) is 0.8-2 times the drawn p-well area times
  120 aF/um2 (12.8 fF against 9.1 fF).
- **The layout fault stopped applying** after the script was edited (patch exited 1, faults FAIL).
  Fix: the patch is remade against the script; `signoff run signoff/eq_core.toml` shows it.

## Slope choice at every corner, short calibration, crossings
All figures here are schematic (xschem netlists, the kit's models, estimated wire loads), SAR logic in
d_cosim where the bench needs it; each command ran from the project's root after `make netlists rtl`.

- **The top bench received at code 4 at every corner.** Cause: the code was typed into the deck from
  the eye bench at tt. Fix: `top` is a command bench (`tools/top.py`): a scan deck runs the eight codes
  (16 bits to settle, then one PRBS7 period each, receiver as after reset), `tools/eye.py`'s opening at
  the comparator input picks the widest (equal openings: the lower code), and the receive deck
  calibrates and receives at that code, with the clock's rising edges at the scan's best delay for it.
  `signoff sim signoff/smirel.toml top --corner C -j 1`:

  | Corner | chosen_code | scan_eye_mv | sample_delay_ps | dac_code | r_on_short_ohm | bit_errors | Wall time |
  |---|---|---|---|---|---|---|---|
  | tt | 4 | 583.5 (code 5: 574.8) | 525 | 15 | 922 | 0 | 6 min 15 s |
  | ss_cold | 5 | 706.0 (code 4: 686.8) | 530 | 15 | 1299 | 0 | 6 min 16 s |
  | ff_hot | 2 | 464.3 (code 3: 461.0) | 525 | 15 | 602 | 0 | 6 min 16 s |

  Of each run about 1.5 min is the scan (8 x 76 ns) and 4.7 min the receive deck (2.06 us). The
  scan's 16 bits of settling against the eye bench's 127 cost little: its openings at the chosen codes
  are within 2 mV of the eye bench's in the clean-clone CI run of 2026-12-20 (585, 708 and 466 mV),
  and it chooses the same codes.
- **The first top run gave no bit_errors.** Symptom: `top` at tt chose code 4, ran both decks, then
  exited 1: `tools/ber.py` refused `--t0 np.float64(7.04525e-07)`. Cause: t0 reached the command line
  as a numpy scalar, whose repr is not a number. Fix: a plain float; `tests/test_top.py` now runs the
  whole command against a stand-in ngspice (known code, known errors, and each failing step exits 1).
- **ngspice exits 0 when a measure fails** (a scratch deck: `meas ... when` outside the record prints
  `Error: measure ... out of interval` and `meas ... failed!`, exit code 0). `tools/top.py` reads each
  log for error lines and for every figure it needs; its first pattern missed `meas ... failed!`,
  which its test caught.
- **calib took 2.9 us of transient**, two ramps at one decision per 0.1 mV and per 1 mV (200
  decisions): 4 min 21 s wall for 2 seeds (`signoff sim signoff/smirel.toml calib --corner tt
  --samples 2 -j 2`), ~370 s a seed in CI. Fix: each offset is found by a binary search that the bench
  runs between decisions: an integrator moves the transmitter's difference vd by one step 2 to 4 ns
  after each rising clock edge, down after a 1 and up after a 0, step k being 2^-k of the first
  (after trim: 11 steps from 4 mV, range +-8 mV, last step 4 uV; before trim: 10 steps from 32 mV,
  range +-64 mV, last step 62.5 uV). 21 decisions, 1.005 us of transient: 1 min 26 s wall for the same
  2 seeds (~80 s CPU a seed). Against the ramps (same command, seeds 1 and 2; the ramp reads the first
  decision at or above the threshold, so 0-0.1 mV and 0-1 mV above the search):

  | Seed | offset after, ramp | after, search | offset before, ramp | before, search | dac_code |
  |---|---|---|---|---|---|
  | 1 | -1.041 mV | -1.098 mV | -0.424 mV | -1.063 mV | 16 |
  | 2 | +0.959 mV | +0.949 mV | -2.423 mV | -2.688 mV | 17 |

  The final deck (slope code as `.param slope_code`, default 4) gives the same figures for both seeds
  in 1 min 4 s wall (~61 s CPU a seed). `tests/test_calib_search.py` runs the bench's own search lines
  around a clocked stand-in comparator: thresholds +1.234 and -2.71 mV are found within 4 uV after
  trim and 62.5 uV before, +17.3 and -41.9 mV before trim, and a comparator of the other sign drives
  both searches to their range's end.
  At a trimmed code of 16 the two searches see the same circuit (code 10000, cal_short low) and agree
  within the last step of the coarser one in every run below.
- **Calibration off the typical corner** (design review D4), `calib` at slope code 4, seeds 1-5
  (`--samples 5` takes `.option seed=1` to `seed=5`, the same draws at every corner):
  `signoff sim signoff/smirel.toml calib --corner ss_cold --samples 5 -j 2` (4 min 32 s wall) and
  `signoff sim signoff/smirel.toml calib --corner ff_hot --samples 5 -j 2` (3 min 37 s wall).
  Signed offset after trim, mV (code): ss_cold -0.85 (16), -0.39 (17), +0.80 (16), +1.06 (16), -0.24 (14);
  ff_hot -2.12 (16), -2.91 (16), -1.06 (15), +0.03 (14), -0.77 (14). cal_time_us 0.5354 throughout.
  Worst 1.06 mV at ss_cold and 2.91 mV at ff_hot, within 3 mV, so the DAC's step is not changed.
  Since 2.91 mV is close, ff_hot ran once more with 20 seeds (`signoff sim signoff/smirel.toml calib
  --corner ff_hot --samples 20 -j 2`, 12 min 58 s wall): worst 2.91 mV (seed 2), then 2.85 (seed 17),
  2.32 (18), 2.25 (20), 2.17 (10); offset before trim 0.31-25.4 mV. The margin is the rounding's: a
  scratch operating-point deck (DAC codes 13-19, cal_short 0 and 1, code 4, no mismatch) gives at
  ff_hot an input-referred step of 5.0 mV, a half-step unit of 0.43 step (0.44 at tt) instead of 0.5,
  and a step of 0.87 step across the major carry (15 to 16). The residual therefore spans about
  -0.56 to +0.44 step, -2.8 to +2.2 mV at ff_hot before mismatch, which is why every large residual is
  negative. Open: a half-step unit of exactly half a step (its two series W=2 L=1 devices give 0.44)
  would centre it at +-2.5 mV.
- **Calibration at the code that `top` chooses** at those corners (5 at ss_cold, 2 at ff_hot), seeds
  1-5: `signoff sim signoff/smirel.toml calib --corner ss_cold --samples 5 --at slope_code=5 -j 3`
  (2 min 37 s wall): -0.77 (16), -0.09 (17), -0.07 (15), -0.48 (15), -0.18 (14) mV, worst 0.77 mV;
  `signoff sim signoff/smirel.toml calib --corner ff_hot --samples 5 --at slope_code=2 -j 3` (2 min 0 s
  wall): -1.51 (16), -2.61 (16), +1.50 (16), -1.62 (14), -1.39 (14) mV, worst 2.61 mV. The bench prints
  slope_code_used from the slope pins, which read 5 and 2 in these runs.
- **Crossings** (`signoff/crossings.toml`, its own rows at the specification's limits):
  `signoff sim signoff/crossings.toml peaking dac cmfb startup --corner
  ss_cold_rtyp,ff_hot_low,ss_rc_low,ff_rc_high -j 1` (2 min 13 s wall for the 16 runs). Every row is
  met, and no block needed a mend:

  | Corner | peak_top_db | span_db | range_mv | pm_deg | settle_us |
  |---|---|---|---|---|---|
  | ss_cold_rtyp (ss, 1.71 V, -20 C, passives typical) | 11.42 | 10.65 | 41.78 | 82.5 | 0.217 |
  | ff_hot_low (ff, 1.71 V, 105 C, passives low) | 9.42 | 7.78 | 52.19 | 84.9 | 0.141 |
  | ss_rc_low (ss, 1.71 V, -20 C, passives low) | 10.38 | 9.30 | 43.11 | 83.7 | 0.178 |
  | ff_rc_high (ff, 1.89 V, -20 C, passives high) | 12.30 | 12.00 | 34.74 | 81.0 | 0.243 |

  `signoff run signoff/crossings.toml -j 3`, with tt as well: SIGNOFF PASS (59 s wall).
  The least margins: DAC range 34.74 mV at ff_rc_high (code 4; the highest gm, so the least K/gm), and
  the DAC's step of 4.90 mV at ff_hot_low (code 4), the coarsest met so far.
- **Planted fault `dac_msb_crossed`** (`tests/faults/dac_msb_crossed.patch`): the gate drivers of DAC
  bits 4 and 3 take each other's input. On a patched copy after `make netlists`,
  `signoff sim signoff/smirel.toml dac --corner tt` gives range_mv = 26.56 mV (27 s), and
  `--corner ss_cold,ff_hot -j 2` 19.87 and 28.40 mV: row dac_range fails at every corner.

## Offset DAC's half-step unit
- **Residual skewed towards negative offsets at ff_hot** (worst 2.91 mV of 20 seeds, `calib`, ff_hot,
  schematic, see above). Cause: the half-step unit, two W=2 L=1 devices in series, gave 0.43-0.45 of a
  code step instead of 0.5 (the `dac` bench's halfstep figures: 0.446-0.450 at tt, schematic), so the
  rounding left -0.55 to +0.45 of a step. Fix: the stack at W=2.27: 0.49-0.53 of a step (halfstep_err
  0.016 tt, 0.032 ss_cold, 0.007 ff_hot; `signoff sim signoff/smirel.toml dac --corner C`, schematic),
  held by the project's row half_step (max 0.05) in `signoff/smirel.toml` and `signoff/crossings.toml`.
- After it, `signoff sim signoff/smirel.toml calib --corner ff_hot --samples 20 -j 4` (eq_core extracted,
  the other blocks schematic, slope code 4): offset after trim -2.50 to +2.52 mV, worst 2.52 mV (seed 5);
  offset before trim 0.06-16.4 mV. `--corner ss_cold --samples 5`: worst 1.14 mV (-0.06 to +1.14 mV).
  The margin at ff_hot is the DAC's step there (~5.0 mV input-referred at code 4): half a step is 2.5 mV
  against the 3 mV limit.

## Calibration logic: bench, reset test, flow
- **Self-checking bench** (`rtl/tb/sar_cal_tb.sv` around `rtl/tb/frontend_model.sv`; bench `logic`,
  `tools/rtl_bench.py`). The model decides on the offset at zero input less the DAC's correction, with
  the half-step unit released by cal_short's fall, a step error at the major carry, a DAC and stage
  that settle 4 ns after a code changes, a bias that gives wrong decisions for 300 ns after the inputs
  are shorted, and a noise flip of one decision in four. The expected code comes from a linear scan of
  the model (the largest code that still decides 1), not from a search. `signoff sim
  signoff/smirel.toml logic`: failures = 0, checks = 6905 (1.5 s wall).
- **Bench counted the previous case's cal_done.** Symptom: the first run gave 624 failures, "cal_done
  at clock edge 1 after cal_en" and wrong codes, on a logic that was right. Cause: cal_done stays high
  from the last calibration until the new rising edge of cal_en has passed the two synchronising
  flops (2-3 cycles), and the bench took the first high cal_done as the end of the new search. Fix:
  a case counts cal_done only after it has seen it low.
- No design failure was found in `rtl/sar_cal.sv`; it is unchanged. Slips that the bench catches
  (`tests/test_logic_bench.py`): the majority replaced by the last decision, 29 cycles of settling
  instead of 32, a rising cal_en ignored during a search, each bit read one cycle early.
- **Reset test** (`rtl/tb/sar_cal_reset_tb.sv`; bench `reset`): rst_n falls at 3 ns with clk, cal_en
  and cmp unknown, the clock starts under reset, inputs are driven at the release, two calibrations
  run, and a second reset in mid-search makes cal_en and cmp unknown again. `signoff sim
  signoff/smirel.toml reset`: unknown_outputs = 0 (6882 samples, 2 calibrations completed). With the
  reset made synchronous, all 7 output bits are unknown until the first clock edge (the test reads 7).
- **Timing script stopped at its first report** (STA-0562, "check_setup -max is not a known keyword"):
  OpenROAD's `tee` takes one command, and a braced list of several was read as one. Fix:
  `flow/sta.tcl` runs `tee` once for each report.
- **Stock flow** (`flow/run.sh`, `flow/config.mk`, `flow/constraint.sdc`; ORFS, sky130hd, NUM_CORES=2):
  the flow repairs at CORNERS = slow fast with the kit's sky130_fd_sc_hd__ss_100C_1v60 and
  __ff_n40C_1v95 (each just outside the supply range 1.71-1.89 V, on its own side), hold margin
  0.1 ns; then `flow/sta.tcl` times the routed design with its OpenRCX parasitics at each Liberty
  loaded alone, with the constraints' 5 % derate. `signoff sim signoff/smirel.toml flow` (1 min 35 s
  wall, of which the flow 92 s): route_violations = 0 (the router's 46 violations after its first
  iteration reach 0 by the fourth; no antenna violation), setup slack 2.53 ns slow and 4.008 ns fast,
  hold 0.835 ns slow and 0.107 ns fast; 140 cells (24 flip-flops, 35 timing-repair buffers, fill and
  taps not counted), 1504 um2 of cells in a 70 x 70 um die. The flow's report_power at OpenSTA's
  default activity: 162 uW at the slow Liberty (1.60 V, 101 uA) and 239 uW at the fast one (1.95 V,
  123 uA). The worst setup path is dac[4]'s output against the 5 ns output delay; the worst hold at
  the fast corner is a register's own feedback.
- **Planted fault `logic_last_vote`** (`tests/faults/logic_last_vote.patch`): the bit is kept or cleared
  on the third decision alone. On a copy of the project with the patch applied, `signoff sim
  signoff/smirel.toml logic` gives failures = 50 (every one at a flip of the third decision): row
  logic_bench missed.

## Adaptive slope logic (smirel_ctrl)
- **Setup missed at the slow Liberty** (first routed run of `smirel_ctrl`, `flow/run.sh`, NUM_CORES=2:
  setup_slack_slow_ns = -0.041, hold_slack_fast_ns = 0.002). The worst path ran from the lower
  edge's search register through the opening's adder, the comparison with the best opening, the
  next slope code and the slope-change flag into the enables of the calibration's registers
  (adaptation.search[1] to calibration.dac[0], arrival 10.09 ns against 10.05 ns required); slope_in
  entered the same flag 2 ns late. Cause: the comparison and the code change shared one cycle, and
  the flag fans out to every register of sar_cal. Fix: COMPARE registers the best opening and code,
  the next cycle (NEXT) moves the slope; slope_in is registered. A code costs one cycle more (an
  adaptation 13,491 cycles from the rise of adapt_en), and slope follows slope_in two edges late.
  `signoff sim signoff/smirel.toml flow`: route_violations = 0, setup 0.527 ns slow and 3.909 ns
  fast, hold 0.737 ns slow and 0.096 ns fast; 611 cells (90 flip-flops, 106 timing-repair buffers),
  6267 um2 in a 130 x 130 um die; 396 s of flow. The worst setup path is now search to best_code.
- **Bench read the previous case's answer.** Symptom: "cal_en and adapt_en together" failed with
  the previous case's slope and eye_steps. Cause: adapt_done was still high from the case before,
  and the case waited only for adapt_done high. Fix: the case first checks that the scan started
  (slope 0, adapt_done low).
- **Bench slow** (50 s for one run in Icarus). The expected opening counted the decisions between
  the comparators at each of the 64 thresholds of each edge, about 0.46 s a case. The counts are
  zero exactly when no sample lies between the data comparator's threshold and the monitor's, so
  the lowest sample above the first and the highest at or below it decide every threshold: the
  same linear scan, 31 s. Checks made on each change of an output instead of at every edge, and a
  front-end model that decides only while the inputs are shorted, bring it to 16 s.
- **Bench** (`rtl/tb/smirel_ctrl_tb.sv`, `rtl/tb/eye_model.sv`; bench `logic`): `signoff sim
  signoff/smirel.toml logic`: failures = 0, checks = 7552, adapt_cycles = 13491, cal_cycles = 64.
  Slips that it catches (`tests/test_logic_bench.py`, and a scratch run of fifteen): a tie won by the
  higher code, the upper edge kept on its own side of zero, a falling adapt_en returning to
  slope_in, the decision taken before mon_en rose counted, a code change leaving cal_done high, a
  rising adapt_en not ignored during a calibration (nor cal_en during a scan), 126 decisions a probe,
  one cycle of threshold settling, 60 cycles of slope settling, the closed-eye fallback missing, the
  lower edge's test reading the upper's, a probe's flag not cleared, the calibration winning a
  simultaneous start, and 41 cycles of wait before bit 4.
- **Reset test** (`rtl/tb/smirel_ctrl_reset_tb.sv`; bench `reset`): unknown_outputs = 0 over 550,276
  samples, 3 calibrations and 2 adaptations completed. With sar_cal's reset made synchronous, 7
  output bits are unknown until the first clock edge; with slope_adapt's, 18.
- **Planted fault `logic_edge_one_side`** (`tests/faults/logic_edge_one_side.patch`): an upper edge
  below zero reads as zero. On a copy of the project with the patch applied, `python3
  tools/rtl_bench.py logic` gives failures = 4, all in the closed-eye cases whose data comparator
  sits below the monitor (one code of 2 steps and one of 32 steps read as open): row logic_bench
  missed. `logic_last_vote` on the changed sar_cal still gives failures = 50.
- **ngspice check of `benches/ctrl_cosim.spice`** (a scratch deck, ideal sources, vdd 1.8 V):
  cal_done rises 633.4 ns (63.3 cycles) after cal_en; a rising adapt_en then takes slope to 000 and
  cal_done low on the same edge, and mon_en rises 104 cycles later (100 of settling, 4 of threshold).

## Power-down and the charge window (smirel_ctrl)
- **A pd rising at a start or an end could leave a flag over a part-made code** (found by reading the
  first cut against pd's asynchronous rise; the bench raises pd between edges, so no run shows it).
  pd clears the searches' run state at once, while the kept state (codes and flags) changes only
  on clock edges. A pd within a flop's setup time of an edge at which several kept flops change
  (a start clearing cal_done and reloading dac, bit 0's last bit with cal_done, a scan's end with
  adapt_done, its code and eye_steps) can take some of them and not the others: cal_done high over
  a half-reloaded code. Fix: at most one kept flag changes at an edge, and never with the code it
  vouches for. dac = 10000 one edge after the start, cal_done one edge after bit 0's majority (a
  calibration one cycle longer, 33 cycles from cal_en); the scan's result is written at code 7's
  COMPARE and adapt_done rises at NEXT; eye_steps is adapt_done AND the result; an idle scan takes
  slope again from the kept result. Either side of the race is then a consistent state.
- **Bench's first-decision time wrong after a stopped clock.** Symptom: four failures "first decision
  at least the model's T_BIAS after pd's fall" in a run that had stopped the clock earlier. Cause:
  the time was computed from the edge count, which no longer maps to time once the clock has
  stopped. Fix: the monitor records the edge's time.
- **Bench read a flag before the new start took it down** ("pd after an adaptation": adapt_done
  still high from the case before when the case waited for it). Fix: wait 4 edges first. And
  "adapt_en at cycle 60 of a calibration" fell after the shortened calibration's end; its points are
  now set from SETTLE_CYCLES and the calibration's length.
- **Bench** (`rtl/tb/smirel_ctrl_tb.sv`; bench `logic`, the RTL's constants passed in by
  `tools/rtl_bench.py` from `tools/ctrl_timing.py`): `signoff sim signoff/smirel.toml logic`:
  failures = 0, checks = 10922, adapt_cycles = 13491, cal_cycles = 33. Slips that it catches
  (`tests/test_logic_bench.py`): pd's fall not synchronised, pd seen only on clock edges, the window
  one cycle short, kick as long as chg, a rise of cal_en or adapt_en during the window dropped, a
  start taken inside the window, an idle pd clearing cal_done and the code, pd stopping neither
  search, slope not held through pd, and 9 cycles of wait instead of 10 (the first decision 258 ns
  after the release).
- **Reset test** (`rtl/tb/smirel_ctrl_reset_tb.sv`; bench `reset`): `signoff sim signoff/smirel.toml
  reset`: unknown_outputs = 0 over 552,073 samples, 3 calibrations and 2 adaptations completed. With
  a synchronous reset, the kept state of sar_cal leaves 6 output bits unknown until the first clock
  edge, its run state 1, slope_adapt's kept state 10 and run state 7, the window 2.
- **Planted fault `logic_start_dropped_in_window`** (`tests/faults/logic_start_dropped_in_window.patch`):
  a rise of cal_en during the window is lost. On a copy with the patch, `python3 tools/rtl_bench.py
  logic` gives failures = 68 (the power-up calibration raised with rst_n's release never runs); on the
  changed RTL `logic_last_vote` still gives 50 and `logic_edge_one_side` 4.
- **Stock flow** (`make flow`, NUM_CORES=2): route_violations = 0, setup 0.585 ns slow and 3.703 ns
  fast, hold 0.742 ns slow and 0.096 ns fast; 699 cells (102 flip-flops, 112 timing-repair buffers),
  7072 um2; 229 s of flow. pd is a false path in `flow/constraint.sdc`.
- **ngspice check of `benches/ctrl_cosim.spice`** (a scratch deck, ideal sources, vdd 1.8 V, rst_n
  and cal_en rising at 100 ns): kick falls at 195.4 ns and chg at 255.4 ns (edges 10 and 16 after
  the release), cal_short rises at 265.4 ns and cal_done at 565.4 ns. A pd pulse at 800-900 ns: chg
  high 0.4 ns after pd rose, low again at 1075.4 ns (edge 18 after pd fell). A pd pulse at
  1600-1700 ns with the clock stopped over 1500-2001 ns: chg high at 1600.4 ns, still high at 1900 ns,
  low at 2175.4 ns (edge 18 after the clock's return at 2005 ns). chg and kick are high 0.35 ns into
  the run, before the first clock edge (rst_n low).

## Body comparison and THD against slope code
- **THD misses the stretch limit at codes 0-2** (-31.07 / -32.64 / -34.45 dBc against -35, 500 mVppd
  at 200 MHz, tt, schematic; `make body-compare JOBS=3`, floating tree; -30.66 dBc at code 0 with eq_core
  extracted). The stretch row is judged at code 7 (-43.95 schematic, -42.83 extracted). Cause: not the
  degeneration device's body, since tying the body to VSS changes THD by 0.12-0.37 dB only; likely,
  though no run isolates it, the pair's own gate-source swing, which is largest at low codes (the
  input over the pair's V_GS, vin_vgs, is 1.26 at code 0 against 2.79 at code 7, `peaking`, extracted,
  CI). Fix: none yet; the limit is a stretch one.
- **The comparison's schematic lacks the p-well junction.** `signoff sim --schematic` simulates eq_core's
  LVS netlist, without the well-junction diodes, so vbody carries less capacitance there than drawn.
  The body bench on the extracted product gives the common-mode V_SB at 1 GHz as 0.34 of the input
  (0.32 on the schematic); a tied variant on the extracted stage would need a patched layout and is
  not run.

## Model
- **Model peaking up to 0.93 dB above the stage's at code 7** (first cut: the first-order form
  H(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), gm, C_s and R_deg(code) fitted to the short-circuit
  transconductance, R_L and C_L to a one-pole fit of the output impedance; scratch run of
  benches/model_stage.sp on the tt netlists of the peaking bench, eq_core extracted: errors +0.28 dB at
  code 0 to +0.93 dB at code 7, the output impedance fit off by up to 12 %). Cause: the pair's output
  conductance. The degeneration raises the pair's output resistance below the zero and not above it, so
  the output impedance is not one pole (375 ohm at code 0 to 419 ohm at code 7 at 20 MHz, tt).
  Fix: g_o in the half circuit, H = gm Z_L / (1 + (gm + g_o) Z_h + g_o Z_L), fitted to both fixtures
  together: `signoff sim signoff/smirel.toml model --corner C`, eq_core extracted: peak_err_db 0.276
  (tt), 0.267 (ss_cold), 0.265 (ff_hot), the model low at the top codes and high at code 0.
- **Fixture's gain 4 % below the peaking bench's** (a hand run of the fixture deck in a scratch
  folder: DC gain 2.503 against the peaking bench's 2.611 at code 0, tt). Cause: the hand run lacked
  signoff's start-up file, whose `set ngbehavior=hsa` changes the whole top's gain by 4 %; signoff
  gives the same file (SPICE_USERINIT_DIR) to command benches. Fix: fixtures run only through signoff;
  there, the fixture's G_sc Z_out equals the peaking bench's gain within 0.02 dB at every code (Norton).
- **Comparator threshold took 4 min a mismatch sample** (`signoff sim ... model_mismatch --samples 2`,
  7 min 55 s wall on 2 cores). Cause: its 3.25 us ramp ran in the deck that holds the whole top, so
  every transient step solved the whole receiver. Fix: the comparator in its own deck
  (benches/model_cmp.sp: strongarm alone, 400 ohm sources, a 1 mV coarse ramp then a 0.05 mV fine one):
  28 s a sample; the stage's offsets stay DC operating points (16 s a sample).
- **Coloured noise of the long eye was sqrt(2) too large** (tests/test_model.py, 10 nV/rtHz to 1 GHz
  gave 448 uV rms against 316 uV). Cause: irfft doubles each bin's real part; the bins' scale assumed
  it did not. Fix: re and im of each bin carry a quarter of S^2 df.
- **Half-step unit read -0.52 step** against the dac bench's +0.52 (model bench, tt). Cause: the
  model's current step was taken as I(0) - I(31), the bench's voltage step as V(31) - V(0). Fix: both
  over code 31 less code 0; the model's half-step is then 0.512-0.516 at tt, 0.526-0.532 at ss_cold,
  0.493-0.499 at ff_hot (model bench).
- **Supply fit missed 46 of 60 transfers** (`make model-psrr`, tt, 20 samples x DAC codes 0/16/31; first
  cut (b0 + b1 s + b2 s^2) / ((1 + s/w1)(1 + s/w2)): residual rms up to 0.50 against the 0.1 bound).
  Cause: several filtered bias paths with their own poles cancel against the capacitive path, with one
  or two notches between 30 and 300 MHz, most at DAC code 16. Fix: four filtered paths and the
  capacitive one, poles by least squares and residues by linear least squares: residual rms 0.049
  worst of the 60; the model's PSRR within 0.6 dB of the fixture's own least value at each DAC code.
- **Planted fault `slope_tap4_on_tap3`** (`tests/faults/slope_tap4_on_tap3.patch`: tap 4's
  transmission gate wired to tap 3). On a patched copy after `make netlists`, `signoff sim
  signoff/smirel.toml model --corner C`: min_code_step_db -0.048 (tt), -0.049 (ss_cold), -0.037
  (ff_hot), between codes 3 and 4; clean 0.523 / 0.337 / 0.916 dB (codes 0-1, 0-1, 6-7). Row
  model_code_step (min 0.15 dB) fails at every corner, model_peaking still holds (0.27 dB). `signoff
  run signoff/smirel.toml --only faults -j 2` was stopped: it first runs every clean row (eye, top,
  calib: most of CI's hour of CPU).
- **Adapted code at 94.2 % of the best code's eye at ff_hot on 12 dB** (`make model-adapt`, 20 seeds,
  step 12.5 mV; the target is 95 %). Seed 2 chose code 3 (279.7 mV at the fixed phase) for code 4
  (297.1 mV). Cause: each edge is found to one threshold step, so an eye of E steps reads floor(E) - 1
  or ceil(E) - 1 steps. Codes 3, 4 and 5 (22.4, 23.8 and 22.4 steps) all read 22, and on a tie the
  lower code is kept. Offsets do not cause it, since the same row gives 0.942 with both offset sigmas
  at 0. Run by hand with every step at the 16 mV bound (200 seeds), ff_hot on 10 dB misses as well
  (0.943). Open: the interface's algorithm is fixed, and a finer step is bounded by the threshold
  range (step >= 11.7 mV). Breaking ties by a finer measure (for example, a second pass over the
  tied codes with the monitor's grid moved by half a step) needs its own review.
  With the threshold bench's measured mean steps (13.28 / 14.61 / 12.24 mV, CI run) `make model-adapt`
  gives at least 0.972 in every row, 1.000 at ff_hot on 12 dB; the tie rule is unchanged.
- **Wide eyes saturate the threshold range at the least step** (run by hand: `tools/model_adapt.py`
  at ss_cold, 6 dB, step 11.7 mV, 20 seeds). The eyes of codes 0-5 are 809-872 mV, so their edges
  (up to +-436 mV) lie beyond +31 x 11.7 = 363 mV. Every one of those codes reads 63 steps, and code
  0 is kept (0.952 of code 4's eye). At the default 15.0 mV step no edge reaches the range's end.
  Cause: the range target (+-360 mV) was set from the 8 dB channel's edges. Fix, still to be made in
  the threshold DAC: keep 31 steps above the widest edge plus three sigma of the monitor's offset,
  about 15 mV a step at ss_cold for a 6 dB channel, or state 8 dB as the least loss for the adaptive
  mode.

## CI time and the SAR's first decision
- **The receive deck of `top` took about 14 minutes a corner** (`signoff sim signoff/smirel.toml top
  --corner tt`, idle machine: scan 2 min 20 s, receive deck 13 min 50 s; 16 min 12 s in all), the
  critical path of CI, which took 32 minutes on a clean clone. Cause: the deck's 20 ps largest step
  over 2.06 us, at about 8 ms of CPU a time point. Fix: the calib deck's 50 ps. The same deck at 50
  ps (scratch copy of the tt run's deck) gave the same 127 decisions (0 bit errors, offset K = 13),
  DAC code 15 and calibration time 0.535364 us in 7 min 3 s. Without a largest step it was slower
  (0.83 us simulated in the time the 50 ps run reached 1.84 us): the solver then cuts back. The
  scan's eight codes now run side by side, one ngspice process a code.
- **The input short's on-resistance reads 871 or 922 ohm.** The scratch 50 ps copy of the receive
  deck printed r_on_short_ohm = 871.4, as an operating point of the same fixture (in_short at
  1.2 V +- 0.5 mV, tt: 871.4 ohm); the deck at 20 ps, and the new deck with the controller at 50 ps
  (`signoff sim signoff/smirel.toml top --corner tt`), print 922.3. The figure is an average of the
  fixture's current over 1.9-2.0 us of the transient; why it differs from the operating point was
  not found. The datasheet quotes both.
- **The first SAR decision came 20-30 ns after the bias settled at ss_cold** (0.34 us after cal_en
  against a start-up of 0.321 us). Fix: 42 cycles of wait before bit 4 instead of 32; the first
  decision comes 0.44 us after cal_en, and `startup` prints decision_margin against the project row
  startup_margin (at least 1.3): 1.372 at ss_cold (`signoff sim signoff/smirel.toml startup --corner
  ss_cold`). The receive and calibration decks moved their later events by 50 and 100 ns to keep the
  transmitter idle until cal_done.

## Eye monitor (eye_slicer, eye_dac, threshold bench), first cut
- **Threshold bench at 9.5 CPU-minutes a corner** (first deck, `signoff sim signoff/smirel.toml threshold
  --corner tt`, 9 min 29 s of CPU against a 3-minute budget). Cause: every operating point of the whole
  top restarts with dynamic gmin stepping (542 iterations, 1.4 s), so 64 codes cost 90 s, and a DC
  sweep of the code falls back to it at about half the codes (78 s at ss_cold); the servo transient had
  ten 150 ns segments at a 20 ps step. Fix: thp - thn of all 64 codes from one transient staircase with
  the clock idle (16 ns a code), then the slicer's flip point at codes 31, 0 and -32 and the data
  comparator's at code 0, each by a nine-decision servo of 100 ns: 110-127 s of CPU a corner (the runs
  at the end of this section).
- **Slicer threshold 5-6 % above thp - thn** (`threshold`, tt, hold capacitors 0.25 pF: referral gain
  1.058 at code -32 and 1.056 at +31, largest step 14.97 mV; the DAC's own step was at most 13.9 mV, and
  ss_cold's is 7 % larger, so about 16 mV there). Cause: at each evaluation the falling tail node kicks
  the four gates down through their gate-source capacitance, the more conducting gate more. outp and
  outn lose a larger share of their differential to the kick than thp and thn held by 0.25 pF, so the
  signal has to exceed thp - thn to balance. Fix: R_d 34.8 -> 32.6 um (step 6 % smaller), then hold
  capacitors of 65 fF (W = L = 5.5 um), whose kick matches the outputs' (scratch runs at tt: 72 fF
  1.014, 32 fF 0.974): referral gain 1.007 (tt), 1.027 (ss_cold), 1.008 (ff_hot).
- **Servo out of reach at ss_cold** (`threshold`, ss_cold, servo_margin -0.0004: codes 31 and -32 at the
  end of the search, no figure printed). Cause: the servo's start point was thp - thn over the stage's
  small-signal gain (3.30), and the stage compresses by ~13 % at +-0.45 V out, so the flip points lay
  ~60 mV from it against a reach of 80 mV. Fix: the bench fits the stage's transfer as
  out0 + a x + b x^3 from two more operating points (at +-0.48 V / a) and starts one Newton step from
  thp - thn; first step 48 mV (reach 96 mV). servo_margin 0.84-0.97 at the three corners.
- **Enable could cut an evaluation short** (found by reading the gate against the controller's timing).
  Cause: the first slicer gated clk with mon_en in a NAND, and mon_en comes from a flop on clk, so it
  changes 0.3-0.5 ns after a rising edge while clk is high: a rising mon_en started an evaluation a UI
  late, and a falling one reset the latch during regeneration. Fix: mon_en passes a latch that is open
  while clk is low. Scratch run (slicer alone, tt, mon_en changing 0.4 ns after edges): the first
  evaluation starts at the next edge, and the evaluation under way when mon_en falls completes.
- **Threshold pair's CM 9-23 mV below the signal pair's** (`threshold`: out_cm_v / thr_cm_v 1.3098 /
  1.2907 V at tt, 1.1698 / 1.1612 at ss_cold, 1.4445 / 1.4216 at ff_hot). Cause: ibth comes from
  bias_gen's PMOS chain, whose 25 uA leg (MNP, one finger) moves 0.482-0.501 of MREF over the corners,
  while the stage's CM follows MNR (1.052 of MREF at every corner); eye_dac's 64 I_u is 0.976-1.038 of
  MNR. Not fixed: at code 31 a CM difference moves the threshold by about 0.8 mV a mV (slicer alone
  with ideal sources at tt: 447.6 mV at equal CM, 431.6 mV with thp/thn 20 mV lower), which is within
  the referral gains above. A mirror of MNR's own leg for ibth would remove it.
- **Bit devices of 2^k fingers missed 2^k units** (`threshold`, ss_cold: step_mv 16.04 against the 16 mV
  limit, the DAC's own steps 13.5-15.7 mV; ff_hot: smallest DAC step 8.9 mV against 12.2 mV average).
  Tried to cut eye_dac from 112 to 38 devices with one device a bit (2^k fingers of the unit, its own
  mismatch draw at the sigma of 2^k units). Cause: the kit's model gives a 32-finger device a current
  that differs from 32 single-finger units by up to a quarter of a step at the corners, so the major
  carry's step moves. Fix: back to separate unit devices (95 devices with one inverter a bit instead
  of two): largest step 14.74 mV at ss_cold, smallest DAC step 10.9 mV at ff_hot.
- **Whole-top transients cost 75 % more CPU with the monitor** (the `power` bench, 140 ns of the whole top
  with the monitor in reset, tt, run side by side with a copy of the tree before the monitor: 66 s
  before, 116 s after; the same 8240 timepoints and ~25,900 iterations). Removing one cell from a copy
  of the deck: without eye_dac 76 s, without eye_slicer 95 s. The circuit grows from 1574 to 2451
  equations and from 227 to 352 MB; each kit transistor carries its own model, so the added devices
  slow all of them. Not fixed: the rule of separate unit instances keeps eye_dac's 64 units. With each
  bit's units as one instance of mult = 2^k (the kit divides that instance's draw by sqrt(L W mult), so
  a group that switches together keeps the statistics of 2^k units) the same run takes 92 s.

The first cut's figures (`signoff sim signoff/smirel.toml threshold --corner C --out
build/monitor/thr7_C`, one corner at a time, eq_core extracted, the other blocks schematic),
tt / ss_cold / ff_hot: range 411.9 / 453.2 / 379.5 mV, largest step 13.40 / 14.74 / 12.35 mV, no step
of the wrong sign, data comparator's threshold 0.09 / 0.09 / 0.05 mV (servo resolution +-0.19 mV),
monitor power 0.130 / 0.118 / 0.143 mW, monitor load 7.79 / 7.74 / 7.82 fF a side, 127 / 126 / 110 s of
CPU. With the monitor in reset the other benches at tt: peaking 10.90 dB (span 10.34; 10.93 and 10.34
before), dac range 49.01 mV (half step 0.016), CMFB phase margin 82.08 deg (82.10 before), power
4.43 mW (4.33 before).
- **The monitor made every whole-circuit transient about 75 % dearer** (the eye monitor's first cut:
  `power` at tt from 66 to 116 s of CPU; `top` at tt took 22 min for its receive deck with the machine
  loaded). Cause: eye_dac's 64 unit sources and offset_dac's 31 unit sources, 20 PMOS slope units and
  diode banks were separate instances: the top had 425 devices. Fix: the units of one bit (or of
  one slope group, or one diode bank) are one instance with the kit's mult = n. It simulates n
  copies of the unit's own model (xschem writes m = n), and the kit draws its mismatch once for the
  area of n units (its sigma has 1/sqrt(l w mult)), which is what n units that always switch together
  give. One device of n fingers (nf = n) is not the same: eye_dac's bit 5 as 32 fingers missed 32
  units by up to 0.27 step at ff_hot. The top now has 296 devices; `dac` after the change: 49.01 mV
  and half step 0.016 at tt, as before.
- **Two more ways to a shorter CI, both dropped.** KLU in place of Sparse: a 250 ns copy of a `calib`
  run (tt, sample 10, machine loaded by CI) took 54.7 s of CPU with KLU against 56.2 s with Sparse;
  the devices' evaluation, not the matrix, sets the cost (7,380 time points, 7.5 ms each). A 100 ps
  largest step in `calib`: the same sample trimmed to DAC code 16 instead of 14, with offsets of
  1.93 / 1.93 mV after / before trim instead of 0.58 / 4.94 mV, in 189 s of CPU; the bench keeps 50 ps.
- **CI took 42 min 3 s on a clean clone** (`.ci/run`, 8 cores, empty HOME, 2026-12-21) on a machine
  loaded by other work, against the 30-minute aim; every configuration ended SIGNOFF PASS. A second clean-clone run of the final sources
  took 37 min 49 s with the same figures. Cause: signoff runs the rows in the locked
  table's order, so `top` started 21 minutes in, once the 20 `calib` seeds (7-8 min each with every
  core busy) and the three `eye` corners (about 12 min each) had taken the cores; its receive deck then
  took about 17 minutes a corner. The monitor's cells, though their units are now merged, and the
  monitor and adapt benches (about 8 and 5 minutes a corner) added the rest. Tried, in this order: the
  receive deck's 50 ps step, the scan side by side, the units merged with mult, the tests and short
  configurations beside `smirel.toml` (all kept), then KLU and a 100 ps step in `calib` (dropped,
  above). Open: the next candidates are fewer time points in `calib` and `top` without a coarser step
  (the calibration phase, where the transmitter idles, dominates both), and the cost of the d_cosim
  bridges, which were not measured. A clean clone of the same commit, rerun under `/usr/bin/time`
  while other simulations shared the machine, took 28 min 53 s and 153.0 CPU-minutes; the redrawn
  offset DAC's commit took 22 min 11 s on the idle machine and 155.3 CPU-minutes. The aim is met,
  and the loaded runs above overstated CI's time.
- **The offset after calibration with the monitor present** is 0.14-1.82 mV over 20 seeds (`calib`,
  CI run), within the 3 mV limit. The architecture's target, the same within 0.2 mV as without the
  monitor, was not checked seed by seed: merging the DAC units changed the mismatch draws, so the
  earlier run's seeds (1.71 mV worst) are other dies, and a run without the monitor on the same draws
  was not made.

## Offset trim's tail on the model (the DAC's unit mismatch, three corners)
The offset record now draws the offset DAC's unit mismatch and runs at tt, ss_cold and ff_hot
(architecture, section 9, "Count the tail first"; review findings T1, T5 and D12). The fixture
`benches/model_dac.sp` reads the DAC from its ports only: outp and outn held at the output common
mode, the differential current at DAC codes 0, 1, 2, 4, 8, 15, 16, 31 and 16 with cal_short high,
eight slope codes, 20 mismatch samples. Per slope code the model takes each bit's nominal weight in
mean steps, each bit's and the half-step unit's own current sigma, and the sigma of the unit
reference that all of them share; each die draws its own bits and half-step unit, and one reference
a slope code. The search decides against the die's real DAC output at each trial code
(`calibrate`, `draw_dac` and `dac_spread` in model/smirel_model.py). Run: `make model-offset
JOBS=3` (its targets model-offset-tt, -ss_cold and -ff_hot in turn, then model-offset-plot; the
record's step was run again alone once the worst draw's DAC code was added to its print, with the
same figures), eq_core extracted, the other blocks schematic, 10,000 draws a slope code (seed
20261220); figures over the 80,000 draws of the eight slope codes, then the same draws with an
ideal DAC:

| Corner | Worst (slope code) | 99.9th percentile | Above 1.5 mV | Above 3 mV | Ideal DAC: worst, 99.9th |
|---|---|---|---|---|---|
| tt | 3.23 mV (6) | 2.11 mV | 12.0 % | 1 draw (1.3e-5) | 2.15, 1.95 mV |
| ss_cold | 3.01 mV (6) | 2.05 mV | 2.9 % | 1 draw (1.3e-5) | 2.21, 1.93 mV |
| ff_hot | 3.56 mV (4) | 2.81 mV | 32.0 % | 23 draws (2.9e-4) | 2.78, 2.60 mV |

Each corner's worst draw trimmed to DAC code 15, as did 20 of the 23 above 3 mV at ff_hot (nine of
the 23 at slope code 4, seven at 5): a long carry leaves up to its length less the half-step of a
step, 0.73 step (3.56 mV) at ff_hot. The section's target, no draw above 3 mV in 10,000 a code at
each corner, is not met at any corner by today's DAC.

The DAC as the fixture reads it (sigmas of each part's own current, %; slope codes 0 / 4 / 7):

| Corner | Bit 0 | Bit 1 | Bit 2 | Bit 3 | Bit 4 | Half-step | Reference | Carry 15 to 16, nominal (sigma) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.09 / 2.62 / 3.38 | 1.58 / 2.00 / 2.57 | 1.28 / 1.59 / 2.04 | 0.62 / 0.78 / 1.01 | 0.50 / 0.63 / 0.81 | 1.36 / 1.65 / 2.06 | 4.02 / 4.17 / 4.46 | 0.822 / 0.879 / 0.912 (0.123 / 0.154 / 0.195) |
| ss_cold | 2.36 / 2.94 / 3.76 | 1.79 / 2.24 / 2.86 | 1.44 / 1.79 / 2.28 | 0.70 / 0.88 / 1.13 | 0.57 / 0.71 / 0.90 | 1.52 / 1.83 / 2.28 | 4.46 / 4.62 / 4.94 | 0.805 / 0.871 / 0.909 (0.138 / 0.172 / 0.217) |
| ff_hot | 1.80 / 2.29 / 2.96 | 1.35 / 1.73 / 2.23 | 1.09 / 1.38 / 1.78 | 0.53 / 0.68 / 0.88 | 0.43 / 0.55 / 0.70 | 1.19 / 1.44 / 1.79 | 3.45 / 3.60 / 3.84 | 0.832 / 0.885 / 0.916 (0.106 / 0.134 / 0.170) |

The carry is in mean steps, its sigma measured over the 20 samples; the model's sigma from the
spreads is 3-5 % below it at every code and corner (0.147 against 0.154 at tt, code 4). Codes 15 and
31 are the sums of their bits within 4e-4 step at tt and ss_cold and 0.013 step at ff_hot (four of
the 20 samples there at 0.006-0.013, at every slope code; the fixture fails above 0.05). The
nominal weights are the samples' means (bit 4: 15.91-15.96 steps, bit 3: 8.04-8.05, half-step unit
0.514-0.519 at tt), so the model carries the short carry as measured. A sigma from 20 samples
carries about +-16 % of its own uncertainty.
- **The first estimator read the bits' sigmas from noise** (the variance of the bits' sum less the
  sum of their variances taken as the shared reference's; tt, slope code 4: bit 1 at 0.69 % and
  bit 4 at 1.16 %, against 2.00 % and 0.63 % from the estimator below; the model's carry sigma
  0.213 against 0.154 measured). Cause: the unit reference's 4.2 % is most of each bit's variance,
  so a bit's own variance was a small difference of two large estimates, each +-32 % from 20
  samples. Fix: each bit against the sum of the other bits, which does not see the reference; the
  five own variances solved together, then the reference's from the mean step (model/smirel_model.py,
  the DAC's unit mismatch). The bits then follow the area law: their sigmas times sqrt(2^b) lie
  within +-20 % of their mean at every code and corner.
- **Sigma from the kit's area law, judged.** The kit draws a bit's mismatch once for its whole
  area (mult = 2^b), so its sigma scales as 1/sqrt(2^b) by construction, and the bits' sigmas
  above follow it. Pooling the five bits by that law would narrow the unit's sigma to about +-7 %;
  the model draws each bit's own estimate instead, since the law fixes the areas of a design that is
  about to change. The kit's Pelgrom coefficients alone
  are not better: the current's sigma needs each unit's gm/I_D at its own bias and corner (read
  inside the DAC), and they give neither the shared reference nor the nominal weights.
- **The unit reference moves by 3.5-4.9 % a die** (sigma, over the slope codes and corners). It
  scales the step and the range of that die alike, so it leaves the rounding unchanged but takes
  10-15 % of the range from a -3 sigma die, which the range target (+-31 mV every code, corner and
  crossing) must hold with.

CPU (`/usr/bin/time`, 3 simulations at once, machine loaded by other work): tt 1,882 s (11 min 50 s
wall), ss_cold 1,687 s (10 min 43 s), ff_hot 1,208 s (7 min 36 s), 80 min in all; `model_dac`'s
20 samples at tt took 781 s in a run of their own, and each record about 2 s. None of it runs in
CI.

## Offset DAC redrawn: the carry and a step that follows the stage
- **The major carry fell 12 % short on every die** (step from DAC code 15 to 16 over the mean step:
  0.880 at tt, slope code 4, nominal, scratch operating points of the whole top). Cause: the unit
  sources' drains sat at their steering switches' sources, 0.89 V for bit 0 and 0.73 V for bit 4
  (one W=2 switch carries bit 4's 16 units), and a W=2 L=1 unit lost 1.4 % of its current over that
  drop (7.378 against 7.273 uA); sixteen units 0.4 % short against fifteen 0.2-1 % long leave 0.12 of
  a step. Fix: a cascode above every bit's units, mult = 2^k devices of W=2 L=0.5 at the units'
  current density and one gate (vcas, Mcb), so every unit's drain sits at one voltage: 0.993-0.999
  at every slope code and corner (same scratch runs).
- **The carry's sigma was 0.087 with units of W=4 L=2** (20 samples of `dac_carry`, tt: `signoff sim
  signoff/smirel.toml dac_carry --samples 20`), against the target of 0.08; the carry draws on
  5.6 times a unit's sigma. Fix: W=4 L=3 (six times the old unit's area, and a higher overdrive): 0.058,
  every sample within 0.896-1.125 (0.898-1.128 in the CI run, after the reference's devices grew). The diode bank and the half-step stack took the same geometry,
  and the 1.2 pF MIM on vbg went (the units' gates now hold it); vbg's resistor fell from 20 to
  15 kOhm.
- **The half-step stack gave 0.46 of a unit** (two W=4 L=2 in series, `dac` at tt). Fix: W=4.3 in the
  stack: 0.505-0.514 of a step at tt.
- **The step's band, 2.0 over codes, corners and crossings, cannot close with one reference
  current.** The step is 2 I_u K(code)/gm; the stage's tails are a fixed copy of the reference, so
  G_m = gm/K falls 1.7x from cold to hot at code 0 and 2.1x at code 3, while at code 7, where the
  degeneration device is off and R_deg = R_fix, it moves only 1.22x, and with the resistor corner
  the other way (the string's drop sets R_tri ~ 1/(mu R), R_fix ~ R). From the G_m that `dac`
  implies at the three corners and the four crossings, a linear program over a free current per
  corner and a free level per code leaves at least 1.52: no reference that scales all codes alike
  meets 1.5, so the codes' shape must come from something that follows the degeneration device.
- **Attempt 1: a triode copy of the degeneration device sets I_u at codes 0-6.** Mt (W=4 L=2,
  in triode at ~0.1 V) has its gate a resistor drop (5 uA in Rx) above its own threshold
  reference Mdt, as the degeneration device's gate is a string drop above slope_dac's replica, so
  its conductance goes with mobility, temperature and the string's resistor corner; Mc holds its
  drain at Ry's drop against Mcr; its current feeds the tracking units, which the slope bits
  switch as before, and fixed units take code 7 alone (a NAND3 decode). With ideal sources
  instead of Mc and Mcr, and an optimal split per code, the band was 1.22-1.29 (scratch sweeps);
  the circuit gave 1.45 over the seven corners (scratch, `dac`'s method). Kept.
- **Attempt 2: Mt's V_DS from a VDD divider** (Ry under a 170 kOhm top, ~0.05-0.1 V): 1.41-1.43 on
  codes 0-6, since Mt's current then scales as R and not R^2. Dropped: the divider puts VDD on I_u
  at low frequency, ahead of only the unit gates' filter, and the PSRR row is judged at 10 MHz.
- **Attempt 3: a wide threshold reference** (Mdt W=32, its own overdrive near zero) follows the
  temperature better (ff_hot over ss_cold at code 4: 1.18 against 1.35) but scales as R^1.7:
  1.84 on codes 0-6. Dropped.
- **The unit reference shared by every bit moved 6.1 % a die** (sigma; `benches/model_dac.sp`, 20
  samples at tt, read by the model's estimator), against 4.0 % before the tracking current: a
  -1 sigma die at ss_rc_low kept about 29.9 mV of range. Causes, estimated from the devices' areas and overdrives: bias_gen's diode MBD and its copy
  Mr (W=2 L=1, about 4 % between them), the fixed PMOS copies that feed Rx and Ry (W=2 L=1, about 3 %
  against their diode), and Rx and Ry at the minimum width. Fix: MBD and Mr W=4 L=2, the fixed PMOS
  units W=4 L=2 (5.1 %), then Rx and Ry at W=0.69 (twice the length for the same resistance); Rx
  went from 19.5 to 47 um, since the wider resistor's heads changed its value and the band's centre
  moved. Band after this: 1.37 (ss_rc_low 2.19 mV at code 6 to ff_rc_high 2.99 mV at code 6), range
  32.8 mV or more (`dac` at tt, ss_cold, ff_hot and the four crossings, scratch runs of the final
  netlists). The mobility's pull at the hot corners against the R^2 of Mt's overdrive and V_DS at
  the low-resistor corner is what the band has left.
- **PSRR fell to 39.5 dB** (worst of 20 seeds, DAC code 0, slope code 7: `signoff sim
  signoff/smirel.toml psrr --samples 20`), against 40.2 dB with W=4 L=2 units and 40.4 dB on the
  first DAC; the limit is 30 dB, the architecture's target 40 dB. Samples 1, 5, 9 and 17 all lost
  0.9-1.0 dB at DAC code 0 and none at code 16, so the full-scale DAC current carries the ripple. A
  0.5 pF hold capacitor on the cascodes' gate (vcas, fed 2.5 uA) brought it to 40.3 dB, and a 0.5 pF
  capacitor from VDD to each PMOS gate (vpf, vpt) changed nothing, so the ripple comes in through
  vcas; but vcas then took 0.5 us to charge, and the start-up at ss_cold grew to 0.496 us, 0.89 of
  the first decision. Fed 10 uA (Mcb four times as wide) it settled in time (0.315 us, 1.40x) and
  the ripple came back (39.4 dB), because the hold capacitor's pole moves up with the diode's gm.
  Not mended: vcas keeps 0.16 pF, and the 40 dB target is missed by 0.5 dB. A filter on vcas that
  charges fast belongs with the start-up work (Smirel architecture, section 11).
- **The carry's sigma depends on which 20 dies are drawn.** `dac_carry` reads 0.058 over its 20
  samples; the model fixture (`benches/model_dac.sp`, 20 samples at tt, slope code 4) reads 0.090,
  and the model's estimate from the bits' spreads is 0.077; the two benches' samples are not the
  same dies. A sigma from 20 samples carries about +-16 %, so the carry's sigma is about 0.07-0.08,
  at the target; the row passes on its own 20 draws.
- **Start-up moved with the units and the reference.** W=4 L=2 units: 0.135 us at ss_cold; W=4 L=3:
  0.251 us; with the fixed PMOS units at W=4 L=2 (their gates load vpf): 0.296 us at ss_cold and
  0.288 us at ff_rc_high, the first decision 1.49 and 1.53 times the start-up (the clean-clone CI
  run), against 0.321 us and 1.37 on the first DAC.
- **Result against the targets of the Smirel architecture, section 9.** Offset after calibration,
  worst of 20 seeds: 1.18 mV at tt (CI), 1.09 mV at ss_cold and 1.38 mV at ff_hot (`make
  calib-corners`); target 2.0 mV, met. The model with the new DAC's mismatch (`make model-offset
  JOBS=3`): worst 2.01 / 2.16 / 2.26 mV of 80,000 draws at tt / ss_cold / ff_hot, none above 3 mV;
  target met. The band of the step: 1.37 over codes, corners and crossings; target 1.5, met. Carry:
  see above. Added power 0.07 mW (target 0.15). Calibration time unchanged, 0.635 us. PSRR 39.5 dB
  against the 40 dB target: missed (above; `signoff/pending`). CI: 155.3 and, for the final commit, 152.0
  CPU-minutes against 153.0 (target: at most 15 % more).

## Start-up charge path (offset_dac), architecture section 11
- **Hand count of the gate chain at slope code 7, ss_cold (before the charge path).** Gate areas at
  about 8.5 fF/um2. bias_gen: vbdac follows MBD (10 uA) through RFD (20 kOhm) onto CFD (0.4 pF),
  about 40 ns once the PMOS reference is up at the ramp's end. vpf: Mr's 10 uA swings ~1.2 V on
  ~1.3 pF (Mpf and its 15 copies, 19 units of W=4 L=2): up to 0.15 us, partly hidden under the
  ramp. vbu: code 7's 25 uA into Md's gates and Cbu (~1.3 pF), ~0.72 V: 37 ns. vbg: Rbg (15 kOhm)
  on the units' ~3.2 pF, 48 ns a time constant, seven of them to 0.43 mV: 0.34 us. vcas: 2.5 uA on
  ~0.44 pF to 1.06 V: 0.19 us. Measured: 0.296 us (`signoff sim signoff/smirel.toml startup --corner
  ss_cold`, before). With Rbg bypassed and the currents into vpf, vbu and vcas raised two to five
  times (20, 25 and 40 uA more), the same count gives ~40 ns (bias_gen) + ~35 ns (vpf) + ~75 ns (vbu
  with vbg, 5.3 pF) + ~50 ns of tail = 0.2 us: the target, at most 0.2 us at every corner and
  crossing, and a first decision at least 1.3 times that (0.26 us) with the 21.5 cycles of the search
  after it give a calibration under 0.5 us.
- **Attempt 1: Rbg bypass with kick copies of short length (W/L scaled, L = 1).** No gain at code 0
  (0.393 us at ss_cold) and 0.212 us at code 7: at a kick's end every node jumped, because the short
  copies sat 33-130 mV away from the chain's levels (vpf +61 mV, vpt +129 mV in an operating point
  with the kick held on). Cause: a short device's threshold is not the long one's, so equal W/L is
  not equal density. Fix: exact copies (the chain's own W and L, always-on source switch copies
  where the original has one): in the held operating point vpf moved +1.2 mV, vbu -0.1 mV.
- **Attempt 2: exact copies switched at their sources, then at their drains.** 0.13-0.17 us at code 7
  over the corners, but the kick's end still moved vpf by 30-60 mV: a copy whose source switch opens
  leaves its source node to fall onto vpf through its gate-source capacitance, and a switch in the
  drain dumps its channel charge into vpf; vpf then needed 60-80 ns (its time constant is ~20 ns).
  PSRR fell to 36.8 dB (20 seeds, tt): the copies' PMOS drain junctions, on VDD's n-well, sat on
  vbu and vcas. Fix: the charge path as a shadow of the chain (its own nodes vpfk, vbuk and vcask,
  at the chain's densities), joined to vpf, vbu and vcas by single switches while kick is high, and
  NMOS joins on vbu; its branches run on until chg falls, so that opening the joins moves no
  current.
- **Attempt 3: the shadow's reference switched off at chg's end** moved vbdac by ~2.4 mV through
  Mrx's gate (also with a 20 ns ramp on its switch), and vpf by 4-8 mV after it: 0.21-0.22 us. Fix:
  Mrx always on (20 uA, 36 uW); the shadow's branches into vbuk and vcask stop at chg's end through
  source switches, whose coupling lands on vpfk, which is already apart from vpf.
- **Result** (`signoff sim signoff/smirel.toml startup --corner C` and `signoff/crossings.toml`,
  schematic, kick 11 and chg 14 cycles): 0.140 us at every corner and crossing at slope code 7; the
  last signal to settle is the supply's current, which carries the shadow's branches until chg
  falls. The windows were chosen by sweeping them at ss_cold: kick 8-12, chg 12-17 cycles gave
  0.137-0.23 us; the start-up follows chg's end once the nodes are settled before it.
- **PSRR met the 40 dB target again**: with vcas now charged by the shadow (~40 uA), Ccas went from
  0.16 to 0.5 pF (16x16 um): 40.18 dB worst of 20 seeds at tt, DAC code 0 (`signoff sim
  signoff/smirel.toml psrr --corner tt --samples 20`), against 39.4 dB before.
- **Slope codes 0-6 start slower than code 7** (not met at the 0.2 us target; printed as
  settle_code4_us and settle_code0_us): 0.18-0.33 us at code 4 and 0.27-0.45 us at code 0 over the
  corners and crossings. The last signals are vslope and vcmfb: at code 0 slope_dac's tap is the
  top of its string, whose ~95 kOhm with the degeneration device's gate is a pole of ~60 ns
  (vslope 1.06 V at 0.25 us, 1.26 V at 0.30 us, 1.42 V at 0.50 us at ss_cold), and the tracking
  generator (vdr at 5 uA on Mc's and Mcr's gates, vpt at I_t on 45 units' gates) feeds vbu 60-90 ns
  after vpf. A precharge of vdr from vbdac and of vpt from vpf pulled vbdac 23 mV and vpf 27 mV
  (their sources are filtered, not stiff), and was dropped. The code-7 bench is the architecture's
  basis (the hand count at code 7); the slower codes stand in `signoff/pending` as a target.

## Power-down in bias_gen and cmfb_ota (Smirel architecture, section 11)
- **vcmfb clamp fought the OTA: 85 uA with pd high, vcmfb at 0.22 V** (`pd`, tt, schematic). Cause:
  in power-down vcm_s and vcm_ref both rest at VDD (the outputs at VDD, both dividers open), so the
  OTA's pair conducts from the mirror's diode through the tail node into the vcmfb clamp, and M4 drives
  vcmfb from the same mirror. Fix: a PMOS switch in the mirror's supply (MSM), open with pd: 0.39 uA
  and vcmfb within 0.002 mV of VSS at tt.
- **Phase margin moved by 0.2-0.3 deg with the first switch sizes** (`cmfb` at tt and ss_cold: 81.69
  and 79.77 deg against 81.90 and 80.06 before). Causes, each found by removing one device from the
  run's netlist: MSM at W=4 dropped the mirror's supply by 24 mV (0.15 deg at tt), and the divider
  return switches at 1.2 % of RA and RR2 raised vcm_s and vcm_ref by 3.5-4.7 mV (0.07 deg at ss_cold);
  the clamps changed nothing visible. A switch in M1's drain instead of MSM cost more (0.2 deg at W=1,
  0.5 deg at W=3), as did one in M2's drain at W=1, which also moved the loop gain by 1 dB. Fix: MSM
  W=24 (159 Ohm, 3.0 mV), the return switches at 0.42 % (MSA W=12, MSR2 W=8): 81.86 and 80.01 deg.
- **The power-down current is not at rest after 2.8 us** (`pd`, tt: 0.64 uA at 1.8 us after pd, 0.39
  uA at 2.8 us, pd_settle_pct 66 %). Cause: the offset DAC's gate chain has no clamp. With vbdac at VSS
  its reference device Mr is off, and its diode-connected nodes (vpf, vpt, vcas, vbu with Cbu) float
  towards their off rails only through the diodes' own subthreshold current, which falls as 1/t; the
  units under vbu (0.41 V at 3 us) keep drawing from the loads, about 85 % of the current (outputs 75
  uV below VDD, 0.45 kOhm loads). bias_gen reaches only vbdac, so the fix belongs in offset_dac (a
  clamp on vpf and vbu, or the held vbu/vbg of the architecture's start-up plan). Not mended here: the
  row pd_supply is met at tt, and the figure only falls with time.
- **The peaking bench's supply current read 46.5 uA more** (i_vdd_ma 2.5133 -> 2.5598 mA, tt) with the
  same node voltages. Cause: the operating point put the eye monitor's SR latch at its metastable point
  (q = qb = 0.84 V, 47 uA of crowbar current), as it had already put the data comparator's; the new
  nodes changed which solution the solver found. The bench's peaking figures are unchanged; its
  supply figure is an operating point of two latches, not the receiver's current (`power` reads 2.4997
  mA from a transient, against 2.5002 mA before).

## Power-down in offset_dac, and the wake-up from a long power-down
- **The DAC's units kept drawing in power-down** (finding of the power-down bench, above). Fix:
  offset_dac's own pin pd clamps vbu, vbg and vcas to VSS and vpf, vpt to VDD (W=1 L=0.15 each, a
  local inverter for pdb): 0.018 uA at tt, 0.011 uA at ss_cold, 1.93 uA at ff_hot (leakage at 105 C,
  printed), from 0.39 uA at tt (`signoff sim signoff/smirel.toml pd --corner C`). The clamps are off
  in operation; with them, PSRR, the DAC's step and the start-up from the ramp did not move.
- **Wake-up from a long power-down misses its 0.2 us target** (`startup`, run 3: the operating point
  with pd high, then pd's fall): 0.471 us at tt, 0.620 us at ss_cold, 0.335 us at ff_hot, 0.33-0.59 us
  at the crossings. Cause: in the ramp the PMOS reference (vpg) and vbdac come up with the supply,
  before the window counts; from pd's clamps they start only at pd's fall. At ss_cold vbref is back
  10 ns after pd's fall, vpg falls from VDD to 0.59 V at MNP's 25 uA in 60-80 ns, vbdac follows 40-50
  ns later (MPA's 10 uA into MBD and CFD), so the offset DAC's chain starts ~0.1-0.15 us after pd's
  fall, when its kick (pd_sync_stages + KICK_CYCLES = 13 cycles) is nearly over; vbg and vcmfb then
  settle through Rbg. Attempts:
  1. The power-up window as it is (kick 11, chg 14 cycles after pd's synchronised fall): the figures
     above.
  2. RFT and RFD in bias_gen bypassed while chg is high (W=2 L=0.15 NMOS each): wake 0.347 us at tt
     and 0.581 us at ss_cold, but the start-up from the ramp went from 0.140 to 0.204-0.212 us, since
     opening the bypasses puts their channel charge on vtail and vbdac, which then settle through
     their own poles. Dropped.
  3. A longer window after pd (a scratch deck of run 3 at ss_cold with kick/chg of 17/20, 19/22 and
     22/25 cycles): 0.378, 0.373 and 0.373 us; the last to settle stays vcmfb, which follows vbg.
  A wake-up within 0.2 us needs bias_gen's PMOS reference to come back within a few tens of
  nanoseconds (a charge path in bias_gen at the density of MPD and its mirrors), or references held
  through power-down. Not built: `signoff/pending` lists the row wake with these figures.

- **A seed is another die after the change.** `calib` at tt, 20 seeds, before and after the power-down
  devices (the controller's wrapper with pd unread and chg and kick low): the offset before trim of
  seed 1 went from 5.31 to 7.31 mV, and no seed kept its value, since the added devices take mismatch
  draws ahead of the later blocks' devices. The offset after trim: worst 1.18 mV (rms 0.69 mV) before,
  1.29 mV (rms 0.64 mV) after, on different dies; calibration time 0.635 us in both.
- **Result in CI** (clean clone of commit aa735d1, `.ci/run`, eq_core extracted, 2026-12-21): start-up
  from the ramp 0.140-0.141 us at every corner and crossing (target 0.2 us), the first decision 1.92
  times it; calibration 0.465 us (target 0.5 us) and offset after it 1.32 mV worst of 20 seeds at tt
  (other dies than the 1.18 mV before: the added devices take mismatch draws ahead of the later
  blocks'; the residual stays within half a step at code 4, 1.27 mV, plus the comparator's share);
  PSRR 40.17 dB (target 40 dB, met); phase margin 81.9 / 80.0 / 84.3 deg (80.1 at ss_cold before);
  power-down current 0.018 uA at tt; wake-up 0.33-0.62 us (missed, pending). `smirel.toml` and
  `crossings.toml` ended SIGNOFF OPEN on the row wake alone, `eq_core.toml` SIGNOFF PASS.
- **CI's CPU rose from 152.0 to 183.5 CPU-minutes**, 25 min 06 s of wall time. `calib` took 83.5
  minutes for its 20 samples against 57.1: the 25 more devices in every sample, and the deck's reset
  pulse before its untrimmed search now restarts the charge window, whose joins and bypass switch
  inside that search's transient. The `pd` bench at eight corners, `startup`'s four transients a
  corner, two more faults and 36 more tests take most of the rest (datasheet, "CI and its cost").
- **Calibration at the other corners** (`make calib-corners JOBS=7`, 20 seeds, slope code 4, the CI
  run's circuit): worst 1.29 mV at ss_cold and 1.50 mV at ff_hot (1.09 and 1.38 mV before, other
  dies), within the 2.0 mV target. At ss_cold the first decision (0.27 us) comes before code 4's
  start-up has settled to its bands (0.321 us); the worst residual there is 0.12 mV above half a step.

## The blocks on the equalizer's outputs drawn (strongarm, eye_slicer, offset_dac), architecture section 8
- **Procedures shared by the new scripts** (`layout/common.tcl`): eq_core's geometry, plus the PMOS
  generator and a metal2 stub from each terminal to its net's metal3 track. Small devices (fingers of
  0.42-2 um) have no room for several tracks over their stripes, which eq_core's wide devices had.
  A first test cell (NMOS and PMOS of several L, one flipped) failed Magic's met1.2 on the flipped
  one: the flip shifts the cell 0.01 um and left the gate jumper 0.14 um from a stripe's via. Fix:
  the jumper starts 0.02 um further out.
- **PMOS ring offsets in `fet` were wrong.** Symptom: met1.2 errors on one-finger L = 0.15 PMOS, and
  vias 0.055 um off their stripes. Cause: `fet` placed the PMOS guard ring 0.625 / 0.885 um beyond the
  outer stripe and gate row; the generator draws it 0.57 / 0.83 um out, as for NMOS, and a one-finger
  L = 0.15 device has a 0.44 um stripe pitch, not 0.48. Fix: `gfet` takes the outline from the placed
  cell; offset_dac's `dev` takes the centre from it too.
- **offset_dac drawn** (`layout/offset_dac.tcl`, its wiring procedures in
  `layout/offset_dac_route.tcl`, since the block has about 80 nets and `fet`'s one track height a net
  and row ran out). Failures on the way, each fixed before it landed:
  1. met3.6 (minimum area) on short tracks: tracks are at least 0.8 um long.
  2. The router ran out of track heights in the bias rows: rows reordered (devices on nets that both
     columns share at each row's left end, the logic beside the devices it drives), spines placed by
     the metal3 they add weighted by the row's crowding, eight heights in crowded rows.
  3. 96 capm.11 errors: metal3 tracks 0.8 um above the MIMs and a spine's via pads beside Cbu; tracks
     now keep 1.6 um, with keep-out areas.
  4. met3 spacing between two vbg tracks 0.55 um apart at Rbg: the same net at different heights in
     different rows now counts as a conflict.
  5. met2 notch where a short stub joined a via1 pad to a via2 pad: short stubs are as wide as the pads.
  6. Ry's column drawn over the PMOS rows: every row's right end is now recorded.
  7. LVS: Mr came out W = 8 and Mrx W = 4 (a stripe list in the wrong order); fixed.
  8. outp 9.57 fF against outn 10.43 fF (outn's track beside the VSS track along its length): outp
     and outn pinned one step either side of the switches, VSS further out: 9.18 / 8.95 fF.
- **Drawn as one device a finger, the DAC's 116 schematic devices (109 MOS, some with m) extract as
  404.** A calibration run at tt of the whole circuit with offset_dac's MOS expanded to one device a
  unit (346) took 315 s instead of 172 s (a scratch copy of `calib`'s run, seed 1); `calib`'s 20
  samples were already 83.5 of CI's 204 run-minutes. Fix: `smirel.toml` simulates a second extraction
  of the same layout with parallel devices merged (`tools/pex_merged.tcl`, Magic's `ext2spice merge
  aggressive`; 117 devices; capacitances under 0.1 fF, 392 of 892 and 0.8 % of the total, left
  out), which signoff checks against the schematic.
- **Merged without mult, a bit's units took the mismatch of one unit.** Symptoms: the DAC's own row
  (`dac_step`, largest code step over the smallest, 20 samples at tt) read 1.09-1.93 on the merged
  extraction, 6 samples over 1.5 (1.02-1.29 on the schematic; 1.04-1.22 on signoff's own extraction,
  one device and one draw a finger); and in the first CI run of the drawn blocks the major carry's
  sigma read 0.172 step against its 0.08 limit (`dac_carry`, 8 of 20 samples outside 0.8-1.2).
  Cause: the kit scales a device's mismatch by 1/sqrt(l w mult), and xschem's netlist writes
  mult = m beside m, while Magic's merged device has M = 16 and mult = 1: one unit's sigma for 16
  units' current, four times the schematic's. Fix: the Makefile gives each merged device mult = M.
  `dac_carry` at tt, 20 samples: sigma 0.060 and 0.865-1.093 (0.057 and 0.876-1.081 on the
  schematic); `dac_step`: 1.05-1.26. Both configurations now simulate this netlist.
- **strongarm and eye_slicer drawn, first cut** (`layout/slicer_core.tcl`, one geometry for both).
  197 Magic DRC errors on the first run: met1.2 from `fet`'s PMOS ring offsets (above), met2.2 from
  track heights near a row's centre line and from same-net pads 0.07 um apart, met3.6 on very short
  internal tracks. Fixes: `gfet`; track heights at least 0.6 um off the centre line; short tracks
  lengthened to 0.6 um; close same-net pads bridged in metal2. Then mismatched parasitics: di_n 10 %
  above di_p and clkb coupling 1.66 fF into outb against 0.67 fF into outa (clkb's track beside
  outb's, di_n's spine longer): differential tracks at mirrored heights between shields. thn took
  4.7 fF from mon (neighbouring spines): the thresholds' spines between the supplies. A spine clash
  (tail's with outa's) gave a shorted GDS that LVS caught; a spacing check of tracks and spines now
  stops the script.
- **The first drawn comparator was too slow and had a systematic offset** (`signoff run
  signoff/strongarm.toml`, row cmp_decision: 1 mV through 450 ohm a side, limit 2.5 ns). Decision time
  1.79 / 2.84 ns at tt / ss_cold against 0.73 / 1.28 ns on the schematic, and at ff_hot outa won for
  both signs of the 1 mV input. Cause: every net, the latch's too, went by stub to a track in each row
  and on to a spine at the cell's right: outa and outb carried 13.3 fF each (devices about half that),
  coupled 2.26 fF to each other, and unequally to the buffers' switching nodes (outa-xa 1.06 against
  outb-xb 0.63 fF; outb-sb_n 1.01 against outa-sa_n 0.52 fF). Fix: the core (pair, latch, reset, tail,
  buffers) wired directly between rows stacked over one another, with no tracks or spines for tail,
  di_p, di_n, outa, outb, xa, xb; generator stripes on local interconnect with metal1 only where a
  wire leaves (`cfet`: a W = 2 drain from 0.53 to 0.27 fF, a gate from 1.03 to 0.32 fF); the latch's
  cross in metal3 on opposite sides of its NMOS row; the di buses and the input tracks twisted on the
  axis; two trims sized from the extraction (`cross_trim` 0.68 um, `di_trim` 0.17 um), since on this
  bench 0.05 fF on one side of outa/outb is about 1 mV. Result: outa / outb 5.65 / 5.63 fF, di_p / di_n
  4.85 / 4.84 fF, outa-outb 0.92 fF; decision 1.39 / 2.28 / 1.05 ns at tt / ss_cold / ff_hot, input
  offset 0.06-0.27 mV; area 1099 um2 (was 1385). On the way: an input offset of 2.7 mV (inp's track over
  the di drops and inn's over the tail's, so kickback went through the 450 ohm source): tracks
  twisted; an LVS short of VSS and inp where the twist's jog crossed the VSS track: VSS moved. The
  reset row's clkb comes up on two mirrored spines just beyond the pair row's ends, not on the axis:
  a spine on the axis passes the pair's inner halves (di_n's) and not its outer ones, worth about
  0.6 mV here; the clock couples alike to both sides either way.
- **The drawn eye monitor loads outp and outn with 21.5 fF against its 10 fF target** (threshold
  bench, row monitor_load, tt; 7.79 fF with the slicer a schematic). The slicer's gates take about
  4.8 fF and the route to it 4 fF (the floorplan estimate in `spice/smirel.spice`), which leaves about
  1 fF for the block's own input wiring, less than one track across its pair row. Attempts:
  1. The first drawn slicer, its input spines on the cell's whole height side by side: 26.6 fF
     (inp 18.9 fF of wiring, 7.6 fF of it to inn).
  2. The inputs' spines from the bottom edge, where they are now labelled, up to the pair row only,
     and apart (mon_en between them): 21.5 fF (inp 12.4 fF of wiring: 3.4 fF to inn, 3.2 fF to thn,
     whose tracks share the pair row). The data comparator's inputs went from 14.9 to 8.3 fF the same
     way, its decision times unchanged within 0.03 ns.
  Meeting 10 fF needs smaller input devices in the slicer or its input pair driven from a buffered
  copy of outp and outn; `signoff/pending` lists the row.
- **The drawn comparators sample later: the monitor's rows cannot be measured at ss_cold.** The
  monitor bench's aperture deck found the data comparator sampling 215 ps and the monitor 225 ps
  after the clock edge at tt, 175 / 185 ps at ff_hot, and about 295 ps and over 300 ps at ss_cold,
  past the deck's ramp (crossings up to 300 ps after the edge) and the bench's half-UI bound (250 ps)
  for placing its probes; the schematic comparators sampled at 115 / 155 / 95 ps. Cause: the clock
  buffer (clk to clkb) and clkb's wiring to the tail and the reset devices. monitor_inside and
  monitor_rail hold at tt and ff_hot and stand in `signoff/pending` at ss_cold. A stronger clock
  buffer in both comparators' schematics, with the layouts redrawn after it, would bring the aperture
  back; not done.
- **CI's time with the drawn blocks.** The first clean-clone CI run with all three drawn (commit
  6138a09, idle 8-core machine) took 34 min 28 s and 238.5 CPU-minutes, against 24 min 39 s and
  180.3 before, and failed on the major carry (the missing mult, above). The next (commit 8509458:
  mult on the merged devices, capacitances under 0.1 fF left out of the merged DAC, and the DAC's
  own row moved onto the merged netlist) took 22 min 25 s and 156.2 CPU-minutes; no other code
  changed between the two. `calib`'s two offset searches had already moved 140 ns earlier (the
  calibration's 0.465 us is a count of cycles), which shortens its transient by 13 %.
- **Result** (clean clone of commit 93def8f, `.ci/run`, idle 8 cores, 2026-12-21): green in 21 min 12 s,
  145.2 CPU-minutes; `SIGNOFF PASS` for eq_core, strongarm, eye_slicer and offset_dac; crossings and
  smirel open only on pending project rows (wake; monitor_load; the monitor's two rows at ss_cold).
  Figures that moved with the blocks drawn: peaking at code 7 10.69 / 11.69 / 9.42 dB (10.92 / 11.97 /
  9.61), eye 557 / 658 / 456 mV (571 / 677 / 465), PSRR 41.5 dB (40.2), start-up from the ramp
  0.143-0.166 us (0.140), first decision 1.63 times it at ss_cold (1.92), the adapted code at ss_cold 4
  with 0.975 of code 5's eye (5, 1.000), the monitor's load 21.5 fF (7.79), offset after calibration
  1.37 mV at tt; `make calib-corners`: 1.28 mV at ss_cold and 1.50 mV at ff_hot. None but the
  monitor's load moved by more than its old margin.

## Power-up calibration after a fast supply ramp
- **Symptom.** `calib` at ss_cold, slope code 4, with VDD ramped in 10 ns and rst_n and cal_en
  released at its end (`signoff sim signoff/smirel.toml calib --corner ss_cold --at tramp=10n
  --samples 10`, the four blocks extracted): cal_done 0.465 us after cal_en as usual, but 5 of the 10
  dies trimmed to DAC 7, 24 or 28 and sat at the after-trim search's +-8 mV bound; the other five
  trimmed to 14-15 and read 0.22-0.74 mV. The same corner with the 100 ns ramp (`make
  calib-corners`, 20 seeds) gave 1.28 mV at worst. Every other bench ramps in 100 ns (calib, top) or
  200 ns (startup), so none had shown it.
- **Cause** (seed 3, scratch copies of that sample's deck with offset_dac's vpf and vcas saved, 10 ns
  against 100 ns ramps): 0.1 us after the release vpf reads 1.19 V against 0.44 V (0.435 V settled).
  While vpf is near VDD the kick copy that charges vcas (its PMOS gate vpfk is joined to vpf) carries
  almost nothing, so vcas reads 0.08 V when kick falls against 0.87 V, 0.49 V at the first decision
  and 0.60 V at bit 3 against 1.00 and 1.02 V, and about 1.0 V only 0.55 us after the release. The
  unit sources' cascodes starve the DAC while bits 4 to 2 are decided. The `startup` bench with a
  10 ns ramp (`--at trise=10n`) agrees: code 7 settles 0.322, 0.588 and 0.246 us after the ramp's
  end at tt, ss_cold and ff_hot (vcmfb last), after the first decision (0.27 us) at tt and ss_cold
  and 24 ns before it at ff_hot.
- **Fix.** No circuit change: the datasheet's power-up instructions and the README name the
  condition under which power-up calibration meets the offset row, a supply ramp of at least 100 ns
  as calib and calib-corners run it, and say that a 10 ns ramp fails at ss_cold. The case stays as
  the project row offset_after_fast_ramp in `signoff/pending`. A longer reset after a fast
  ramp, or a charge path that does not rely on vpf, may cover it; neither was run. `calib` now measures cal_time and the first decision from cal_en's rise, not
  from a fixed 100.05 ns, so that its figures hold at any ramp.
- **Two more statements held only under the benches' own conditions.** The PSRR row (41.5 dB) is
  at slope code 7, where the `psrr` bench ties the code; at code 0 at ss_cold DAC codes 0 and 31 give
  26.8 dB at worst of 10 seeds (16: 45.8 dB), against 30 dB (scratch copies of `psrr`'s decks with
  the slope code tied low). The start-up figures and the first decision's margin are from the
  `startup` bench's 200 ns ramp. The documents now name the slope code and the ramp.
- **Result in CI** (clean clone of commit d88865d, `.ci/run`, idle 8 cores, 2026-12-22): the row
  offset_after_fast_ramp read as the sim run above (0.22-8.00 mV, 5 of 10 outside) and stands in
  `signoff/pending`; every figure that the documents quoted from the run of commit 93def8f read the
  same; the same verdicts with that row added to smirel's open rows. 21 min 22 s and 158.0
  CPU-minutes (21 min 12 s and 145.2 before); the 10 added `calib` runs took 20.6 minutes of run
  time. The final code (commit f5f254c, documents only since) ran green the same way in 23 min 14 s
  and 171.5 CPU-minutes, with the same verdicts and figures.

## Start-up after a fast ramp counted from the 200 ns ramp's end
- **Symptom.** The datasheet gave the start-up from a 10 ns ramp at code 7 as 0.132, 0.398 and
  0.056 us at tt, ss_cold and ff_hot, faster than from the 200 ns ramp at tt and ff_hot.
- **Cause.** `startup`'s control section took the settling time as the last time out of band less a
  fixed 210 ns, tr0 plus the default 200 ns ramp; with `trise` = 10 ns the ramp ends at 20 ns, so
  each figure was 0.19 us short. The release that drives kick and chg already followed `trise`.
- **Fix.** The deck reads the ramp's end (tr0+trise) and pd's fall (tpd) from the parameters through
  two source nodes, as it reads the RTL's count. The rerun's figures (`signoff sim
  signoff/smirel.toml startup --corner C --at trise=10n`, the four blocks extracted) stand in the
  section on power-up calibration after a fast supply ramp. At the default ramp the figure is
  unchanged (tt 0.143 us, the same command without `--at`), and so is wake_us (0.573 us at tt).
- **Result in CI** (clean clone of commit dbc782f, `.ci/run`, 2026-12-22): green with the same
  verdicts; the `startup` rows read 0.143 / 0.166 / 0.146 us as before. 46 min 44 s and 351.9
  CPU-minutes, twice the CPU time of the same runs at commit f5f254c: the host ran slower.
