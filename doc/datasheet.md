# Smirel datasheet

Self-calibrating receive equalizer (CTLE) for a 2 Gb/s die-to-die link, SKY130 (sky130A).
Every figure names its run. Unless a row names a `signoff sim` run of one bench, all come from one
`.ci/run` on a clean clone (2026-12-20, 8 cores: `signoff run` on `signoff/smirel.toml`,
`signoff/eq_core.toml` and `signoff/crossings.toml`), with **eq_core drawn and extracted** (Magic,
capacitance only) and the other six blocks as schematic transistor netlists (xschem netlists with the
kit's models and estimated wire loads between blocks). No figure comes from the model yet: it is
pending.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.71-1.89 V (corners at 1.71, 1.8, 1.89 V) |
| Temperature | -20 to 105 C (corners at -20, 27, 105 C) |
| Input common mode | 1.2 V, unterminated gate inputs |
| Data | 2 Gb/s NRZ; benches: PRBS7 at 400 mVppd through an 8 dB (1 GHz) lumped channel |
| Comparator clock | 100 MHz from the bench (one decision every 20 UI) |
| Reference current | 50 uA into `iref` |
| Slope code | slope[2:0], 0 = least peaking, 7 = most (degeneration device off) |

## Interface (`spice/smirel.spice`)

| Port | Dir | Function |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal |
| inp, inn | in | receiver pins |
| iref | in | 50 uA reference current |
| clk | in | comparator clock, evaluates on clk high |
| slope2..0 | in | slope code (static while calibrated) |
| dac4..0, cal_short | in | offset DAC code and input short, from the calibration logic `rtl/sar_cal.sv` |
| cmp | out | comparator decision, held until the next clock (1: outp > outn) |
| outp, outn | out | equalizer outputs = comparator inputs (for benches) |

The calibration logic `sar_cal` (ports clk rst_n cal_en cmp -> dac[4:0] cal_short cal_done) is
described in the next section.

## Calibration

At power-up, and whenever you raise `cal_en` again, `sar_cal` shorts the inputs and searches the
5-bit offset DAC code that nulls the offset of the stage and the comparator together.

What it does on every rising edge of `cal_en` (a falling edge does nothing; a new rising edge restarts
the search from the middle code):

1. dac = 10000, cal_done = 0, cal_short = 1 (inputs shorted).
2. 32 cycles for the bias and the common-mode loop to settle at the middle code.
3. Bits 4 down to 0: the bit is set, one cycle to settle, three comparator decisions, majority; the
   bit is kept when the majority is 1 (V(outp) > V(outn): more DAC current is needed), else cleared.
4. cal_short = 0: the inputs open, and the offset DAC's half-step unit (I_u/2) moves from outn to
   outp, which turns the keep/clear search's floor into rounding. cal_done = 1.

Timing, with clk at 100 MHz:
- The comparator decides on a rising edge of clk, and its SR latch holds the decision about 1 ns
  later, so the decision taken at edge n is what cmp holds at edge n+1, where the search reads it
  (a latency of one cycle). cmp needs no synchroniser: the comparator is clocked by the same clk, and
  its output has settled a whole cycle before the edge that reads it.
- cal_en passes two synchronising flops and an edge detector, so the search starts 2 to 3 cycles
  after cal_en rises (edge E0).
- Bit 4: dac = 10000 at E0, decisions at E0+32..E0+34, resolved at E0+35. Bits 3-0: set at m,
  decisions at m+1..m+3, resolved at m+4 (4 cycles a bit).
- cal_done rises at E0+51, 53 to 54 cycles (0.53-0.54 us) after cal_en.

Reset: rst_n low asserts asynchronously, and you release it synchronously; it sets dac = 10000,
cal_short = 0, cal_done = 0, so that every output is defined.

Keep the transmitter idle at zero differential while calibration runs, and hold the slope code
static: after a code change, raise cal_en again.

## Figures

eq_core extracted, other blocks schematic, clean-clone CI run:

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Peaking at code 7, 1 GHz over 20 MHz | >= 6 dB | 10.93 dB | 11.99 dB | 9.62 dB | peaking |
| Peaking span, codes 0-7 | >= 3 dB | 10.34 dB | 11.74 dB | 8.13 dB | peaking |
| Drawn stage alone, peaking at code 7 | >= 6 dB | 11.07 dB | 12.16 dB | 9.75 dB | core_ac (`eq_core.toml`) |
| Eye at the comparator input, best code | >= 100 mV | 567 mV (4) | 679 mV (5) | 454 mV (2) | eye |
| Offset after calibration, 20 seeds, code 4 | <= 3 mV | 1.71 mV worst | | | calib |
| Offset before trim, 20 seeds | printed | 0.06-10.8 mV | | | calib |
| Calibration time | <= 1 us | 0.535 us | 0.535 us | 0.535 us | calib (tt), top |
| DAC range, input-referred | >= 30 mV | 49.0 mV | 37.0 mV | 53.1 mV | dac |
| Half-step unit, off half a code step (worst code) | <= 0.05 step | 0.016 | 0.032 | 0.007 | dac |
| PSRR 10-500 MHz, 20 seeds, DAC 0/16/31 | >= 30 dB | 40.3 dB | | | psrr |
| CMFB phase margin | >= 55 deg | 82.1 deg | 80.3 deg | 84.5 deg | cmfb |
| Bias start-up after the supply ramp | <= 1 us | 0.247 us | 0.321 us | 0.177 us | startup |
| Supply power (clock and data running) | <= 7 mW | 4.33 mW | | | power |
| Slope code that `top` chooses | | 4 | 5 | 2 | top |
| Bit errors, whole circuit, 127 decisions, at that code | 0 | 0 | 0 | 0 | top |
| THD, 500 mVppd at 200 MHz, code 7 (stretch) | <= -35 dBc | -42.8 dBc | | | thd |
| Input noise to 1 GHz, code 7, from .noise (stretch) | <= 0.5 mV | 0.211 mV | | | noise |
| Input short on-resistance | (design 2 kOhm) | 922 ohm | 1299 ohm | 602 ohm | top |
| eq_core area, bounding box | reported | 4815 um2 (53.0 x 90.8 um) | | | `eq_core.toml` |

Calibration off the typical corner (once, outside CI): `signoff sim signoff/smirel.toml calib --corner
ff_hot --samples 20 -j 4` gives 2.52 mV worst after trim, `--corner ss_cold --samples 5` 1.14 mV
(eq_core extracted, code 4). At ff_hot the DAC's input-referred step is about 5.0 mV, so the rounding's
half step, 2.5 mV, is most of the 3 mV limit there.

At the crossings (`signoff/crossings.toml`, every block schematic, the same CI run): peaking at code 7
9.42-12.30 dB, span 7.78-12.00 dB, DAC range 34.7-52.2 mV, CMFB phase margin 81.0-84.9 deg, start-up
0.191-0.303 us over ss, 1.71 V, -20 C with passives typical or low; ff, 1.71 V, 105 C, passives low; and
ff, 1.89 V, -20 C, passives high (the README's table has each corner).

**Choosing the slope code.** Scan the eight codes with the link running and keep the one with the
widest eye at the comparator input, then calibrate at that code. The `top` bench does this at each
corner (one PRBS7 period a code after 16 bits of settling, `tools/eye.py`'s opening; on equal
openings the lower code). After a change of code, raise `cal_en` again.

By code at tt (`peaking`, eq_core extracted, the clean-clone CI run):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Peaking, dB | 0.59 | 1.16 | 2.00 | 3.06 | 4.53 | 6.34 | 8.56 | 10.93 |
| Gain at 20 MHz | 2.61 | 2.46 | 2.26 | 2.03 | 1.76 | 1.46 | 1.16 | 0.90 |
| Input over the pair's gate-source voltage (vin_vgs) | 1.26 | 1.33 | 1.44 | 1.57 | 1.76 | 2.02 | 2.37 | 2.79 |

![Equalizer response at tt](peaking_tt.png)

![Eye at the comparator input at tt](eye_tt.png)

Both plots: `tools/plots.py` from the `eye` and `peaking` benches at tt with eq_core extracted (the
clean-clone CI run's folders; `make` draws them anew).

## Layout

![eq_core as drawn](eq_core_layout.png)

`layout/eq_core.tcl` draws the equalizing stage with Magic's sky130 device generators (`make layout`;
the picture: `make layout-plot`). From the bottom: the tail row, common-centroid (C1 M1 M2 C2 C2 M2 M1
C1, mirrored and CMFB-trimmed tails); the input pair, common-centroid with a dummy at each end; the
isolated degeneration device in its deep n-well (tied to VDD through its n-well ring, the p-well tapped
to vbody) between R_fix and the 10 kOhm body resistor; the loads and the CM sensing resistors. The two
C_s halves sit side by side over the tail row and the pair. Every net has a metal3 spine on the right,
with VSS spines between differential pairs. DRC clean (KLayout deck and Magic), LVS match, 4815 um2.

## Test signals

The benches' data comes from `tools/prbs7.py`, which writes the transmitter `benches/prbs7_tx.spice`.

- Pattern: PRBS7, x^7 + x^6 + 1, Fibonacci form, seed all ones, bit 0 sent first. It starts
  0000001000001 1..., has period 127, 64 ones and 63 zeros.
- Transmitter: subcircuit `prbs7_tx txp txn t0=2n`, two PWL voltage sources to ground that are the
  Thevenin source voltages of the two sides; your bench adds the 50 ohm series resistors. Common mode
  1.2 V, +-100 mV a side (400 mVppd differential), 2 Gb/s (UI = 500 ps), linear edges of 100 ps 0-100 %
  (60 ps 20-80 %) centred on the bit boundaries: bit k (pattern[k mod 127]) runs from t0 + k UI to
  t0 + (k+1) UI. Before t0 both sides idle at 1.2 V (zero differential, as during calibration).
- The 127-bit period repeats without end, so a bench takes as many bits as its run lasts: three
  periods (381 bits) end at t0 + 190.5 ns.

## How the figures are measured

Every bench drives the receiver pins through 50 ohm a side at 1.2 V common mode, pushes the 50 uA
reference into `iref` with 1 MOhm in parallel, and brings the clock through 50 ohm. Unless a bench says
otherwise the receiver idles: offset DAC at its middle code 16, cal_short low, clock held low (the
comparator in reset, so that its kickback stays off the outputs).

**Peaking (`peaking`).** An AC run from 1 MHz to 20 GHz for each slope code, 1 V differential at the
transmitter. The gain is v(outp) - v(outn) over v(inp) - v(inn): the stage alone, with the whole top
loading it (comparator, offset DAC, CM sensing, wire loads). Peaking is the gain at 1 GHz over the gain
at 20 MHz; peak_top_db is code 7's, span_db the largest less the smallest over codes 0-7. The bench
also prints, for each code, the peaking (peak_db_cN), the gain at 20 MHz (gain_dc_cN), the
differential input over the pair's differential gate-source voltage at 20 MHz (vin_vgs_cN, the factor
by which the degeneration divides the gate drive) and the output over that gate-source voltage
(gain_vgs_cN); and at code 7 the output CM, the loads' drop, the supply current, the tails' V_DS,
vslope and vsrc. Each code's |gain| is written to `peaking_codeN` for the plot. All of these are node
voltages and the supply's current, so they hold on the extracted stage: srcp and srcn, eq_core's
source nodes, are read by their schematic names.

**Offset DAC (`dac`).** DC operating points of the whole top at each of the eight slope codes, the
comparator held in reset (clock low through 50 ohm). The stage's DC differential gain A comes from
+-1 mV at the transmitter (50 ohm a side, 1.2 V common mode) at DAC code 16; then, with zero input and
cal_short low, the differential output at DAC codes 0, 16 and 31. For each code c: range_hi_mv_c =
|Vout(31) - Vout(16)| / A, range_lo_mv_c = |Vout(0) - Vout(16)| / A, the input-referred step
step_mv_c = |Vout(31) - Vout(0)| / (31 A), and gain_dc_c = A. range_mv is the least side over all
codes. The half-step unit: at code 16 the output with cal_short high (the unit into outn, as during
the search) and low (into outp, after it), over one code step (Vout(31) - Vout(0)) / 31, is
halfstep_c, +0.5 when the released unit acts as half a code upwards, which turns the keep/clear search
into rounding; halfstep_err is the largest |halfstep_c - 0.5| over the codes.

**Calibration (`calib`).** The whole circuit with the SAR logic in d_cosim: VDD ramps in 100 ns,
rst_n and cal_en rise at the ramp's end, and cal_time_us runs from cal_en to cal_done. Then each
offset is found by a binary search of the transmitter's differential input vd, which the bench runs
between comparator decisions: 2 to 4 ns after each rising clock edge a bench integrator moves vd one
step, down after a 1 (outp above outn) and up after a 0, step k being 2^-k of the first. After trim:
11 steps from 4 mV (range +-8 mV, last step 4 uV); then cal_en falls and a reset pulse returns the
logic to its middle code with cal_short low, and before trim: 10 steps from 32 mV (range +-64 mV, last
step 62.5 uV). The offset is where the search ends; its magnitude is the figure and the signed value
is printed beside it, with the trimmed DAC code.

**Whole circuit (`top`, `tools/top.py`).** A command bench of two decks. The scan deck
(`benches/top_scan.sp`) runs the receiver as after reset at each of the eight codes: 16 bits to
settle, then one PRBS7 period, judged by `tools/eye.py` at the comparator input. The receive deck
(`benches/top.sp`) ramps VDD, calibrates at the chosen code (cal_en at the ramp's end), idles the
transmitter at zero differential until calibration ends, then sends PRBS7 through the channel with the
clock's rising edges at the scan's best sampling delay; `tools/ber.py` counts bit errors over 127
decisions (20 UI apart, so every bit of the pattern is decided once) at the best cyclic alignment.

**Start-up (`startup`).** VDD ramps from 0 to its corner value in 200 ns, from 10 ns; the reference
current flows throughout; logic inputs that sit high follow the supply (slope code 7, DAC code 16).
A transient only, since an operating point would hide a false state. settle_us runs from the end of the
ramp to the last time that any of these leaves its band around its value at 3 us:
- within 2 %: the drop across each load, VDD - v(outp) and VDD - v(outn) (the load's current: its side
  of the pair plus the DAC's share); the supply current; vsrc (the sources' common mode, the tails'
  V_DS); the output common mode; and, in the blocks that stay schematic, the drain currents of the CMFB
  OTA's tail, of the slope string's replica and of the DAC's reference diode;
- within 0.43 mV: vtail and vcmfb, the gates of the mirrored and the trimmed tails. A MOS's gm/I_D is
  at most q/kT, 45.9 /V at -20 C, so 0.43 mV moves a tail's current by at most 2 % at every corner.

The first landing's bench read the four tails' and the pair's drain currents in eq_core instead; those
reads fail on the extracted stage. The gate bands are the stricter test: at tt the trimmed tail's gate
settles at 0.457 us where its current was within 2 % at 0.403 us (both schematic).

**Noise (`noise`).** A .noise run at slope code 7 of the idle receiver, an estimate: ngspice's devices
are silent in transient, so this is the stage's small-signal noise, not that of the clocked circuit.
The output is v(outp) - v(outn); the input is one differential source split by two ideal gains into the
transmitter's two sides. The 50 ohm source resistors are noiseless here, so the figure is the
receiver's own noise, integrated from 1 MHz (below which a 2 Gb/s PRBS7 carries no data) to 1 GHz. The
kit's poly resistors make thermal noise in .noise with their default settings: a lone res_high_po of
458.49 ohm gives 2.757 nV/sqrt(Hz), its sqrt(4kTR), and the stage's loads and R_fix each put 0.068 mV
rms on the output (scratch .noise runs at tt, schematic, 2026-12-20).

**CMFB phase margin (`cmfb`).** The loop is broken at vcmfb, a high-impedance node on both sides (the
OTA's output into the trim tails' gates), so the return ratio comes from Tian's method: a series
voltage probe Vi (load side +) and a shunt current probe Ii into the load side, two AC runs, and
T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), with v and i the load side's voltage and the probe's
current in run 1 (Vi = 1) and run 2 (Ii = 1). The probes are zero at DC, so the operating point is the
closed loop's. T is positive at DC for negative feedback; pm_deg = 180 + phase(T) where |T| = 1. The
bench's netlist is the top's, cell for cell with its wire loads, except that cmfb_ota's output reaches
eq_core's vcmfb through the probes; slope code 7. It also prints the OTA's operating point (inputs,
tail, output, headroom, and its devices' current and V_dsat, read on the schematic) and the DC loop gain.

**Eye (`eye`, `tools/eye.py`).** The bench writes, for each slope code, v(outp) - v(outn) against time
(`eye_codeN.txt`). Bit k leaves the transmitter at t0 + k UI and is sampled at t0 + k UI + D; the
opening at delay D is the least sample over the '1' bits less the largest over the '0' bits, over one
PRBS7 period after one period of settling (negative: closed). D, the latency in whole UI plus the
sampling phase, is searched from 0 to 2.5 ns in steps of the file's time step, with samples read by
linear interpolation, and the best D is kept. A signal of the wrong sign, or one not aligned with the
pattern, gives a closed eye at every D. Figures, in mV: eye_codeN_mv for every code, eye_mv (the best
code's) and best_code. A missing, empty or garbled file for any code fails the whole run.

**THD (`thd`, `tools/thd.py`).** The bench writes v(outp) - v(outn) on a uniform time step
(`thd_wave.txt`). The tool keeps the last whole number N >= 10 of periods of f0 (200 MHz) after 10 ns,
and takes their FFT with a rectangular window, so that harmonic h sits in bin hN. With A_h the
amplitude of harmonic h, thd_dbc = 20 log10(sqrt(A_2^2 + ... + A_9^2) / A_1) and fund_mv = A_1 in mV.
If a period does not hold a whole number of samples, the window is resampled by linear interpolation
onto the nearest grid that does. It needs at least 40 samples a period (no harmonic below the 20th
folds onto harmonics 2-9); a missing, empty or garbled file, or too short a record, fails.

## Not yet shown
The Python model and its agreement with the extracted stage, the logic's self-checking bench, its reset
test and its OpenROAD flow, the planted faults in the logic and in a circuit that moves a figure of the
model, and what the body technique buys (body floating against tied): each stands in `signoff/pending`. Noise is an estimate from .noise (transient devices are silent in ngspice).
