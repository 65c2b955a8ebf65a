# Smirel datasheet

Smirel is a receive equalizer for a 2 Gb/s die-to-die link, in SKY130 (sky130A). You place it between
the receiver pins and your data path: a continuous-time linear equalizer (CTLE) that peaks at 1 GHz,
a StrongARM comparator clocked at 100 MHz that decides on its output, and a calibration that trims
the offset of stage and comparator together at power-up. You set the peaking with a 3-bit slope
code, or let the controller choose it from the eye; the controller (`rtl/smirel_ctrl.sv`) runs the trim for
you when you raise `cal_en`.

What you get: the analog top level `spice/smirel.spice` (nine leaf cells, xschem schematics in
`cells/`), the drawn equalizing stage eq_core (`layout/eq_core.tcl`), and the controller in
SystemVerilog (the calibration and the adaptive slope logic). This datasheet tells you how to connect and run it, and what it does. Every figure
says where it comes from (**model**, **schematic** or **extracted** layout) and which run made it.

## Operating conditions

| Quantity | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V (corners at 1.71, 1.8 and 1.89 V) |
| Temperature | -20 to 105 C (corners at -20, 27 and 105 C) |
| Input common mode | 1.2 V; the inputs are the pair's gates, unterminated |
| Data | 2 Gb/s NRZ; characterised with PRBS7 at 400 mVppd through an 8 dB (1 GHz) lumped channel |
| Comparator clock | 100 MHz (one decision every 20 UI), 100 ps edges |
| Reference current | 50 uA into `iref` |
| Corners in this datasheet | tt (1.8 V, 27 C); ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high); ff_hot (ff, 1.89 V, 105 C, low) |

## Interface

### Ports of the analog top (`smirel`, `spice/smirel.spice`)

The table lists the ports in the subcircuit's order.

| Port | Direction | What you connect |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal (1.71-1.89 V) and ground |
| inp, inn | in | the receiver pins, 1.2 V common mode |
| iref | in | 50 uA pushed into the pin (the benches use a source with 1 MOhm in parallel) |
| clk | in | 100 MHz comparator clock; the comparator evaluates while clk is high |
| slope2, slope1, slope0 | in | slope code, 0 to VDD logic levels; hold it static while calibrated |
| dac4..dac0, cal_short | in | offset DAC code and input short: connect them to `smirel_ctrl` |
| cmp | out | the decision, held until the next rising edge of clk: 1 when outp > outn |
| outp, outn | out | equalizer outputs (the comparator's inputs), brought out for test |
| mon_en | in | eye monitor's enable from `smirel_ctrl`: low holds its slicer in reset (no kickback, fixed load); a change takes effect at the next rising edge of clk |
| thr5..thr0 | in | eye monitor's threshold code from `smirel_ctrl`, two's complement (-32..+31): threshold = code x step on outp - outn |
| mon | out | the monitor's decision, held until its next decision: 1 when outp - outn is above the threshold |
| pd | in | power-down, high = off: bias_gen and cmfb_ota clamp every bias gate to its off rail and open their dividers; stop the clock and switch the reference current off with it |
| chg, kick | in | the offset DAC's charge window and boost for its start-up: connect them to `smirel_ctrl` (low in operation) |

### Ports of the controller (`smirel_ctrl`, `rtl/smirel_ctrl.sv`)

The controller holds the calibration (`rtl/sar_cal.sv`) and the adaptive slope logic
(`rtl/slope_adapt.sv`).

| Port | Direction | What it does |
|---|---|---|
| clk | in | the same 100 MHz clock as the comparators |
| rst_n | in | active-low reset: asserts asynchronously, release it synchronously to clk |
| cal_en | in | a rising edge starts a calibration (a falling edge does nothing); ignored while an adaptation runs; one that comes during pd or the charge window starts when the window ends |
| adapt_en | in | a rising edge starts an adaptation (a falling edge does nothing); ignored while a calibration runs (cal_short high); kept through pd and the window like cal_en |
| slope_in[2:0] | in | the slope code of the fixed-code mode; registered, so slope follows it two clock edges later |
| cmp | in | from `smirel`'s cmp; no synchroniser needed (same clock, settled a cycle before it is read) |
| mon | in | from `smirel`'s mon (the eye monitor), read like cmp |
| pd | in | power-down, high = off; asynchronous, like rst_n (see "Power-down" below) |
| slope[2:0] | out | to `smirel`'s slope2..slope0: slope_in, the code under test during an adaptation, then the adapted code |
| dac[4:0], cal_short | out | to `smirel`'s dac4..dac0 and cal_short |
| cal_done | out | high when the trim is done; falls with any change of slope and when an adaptation starts |
| thr[5:0] | out | to `smirel`'s thr5..thr0: the monitor's threshold code, two's complement (-32..+31) |
| mon_en | out | to `smirel`'s mon_en: high only while the monitor probes |
| adapt_done | out | high from the end of an adaptation until rst_n or the next adaptation |
| eye_steps[6:0] | out | the adapted code's vertical opening in threshold steps; 0 when every code was closed |
| chg, kick | out | to `smirel`'s chg and kick, the offset DAC's start-up charge path (chg: filter bypass closed, kick: boost currents on): high while rst_n is low or pd high, then for the charge window |

If cal_en and adapt_en rise on the same clock edge, the adaptation runs and the calibration does
not. A change of slope_in in the fixed-code mode during a calibration stops it (cal_short and
cal_done low, dac kept); raise cal_en again.

### Supplies, clock and reference current

- **Supply.** One VDD for the analog top. The supply current is 2.42 mA at tt with the clock stopped
  (`peaking` bench's operating point, schematic, the body-comparison run below, which predates the eye
  monitor); with the clock and PRBS7 data running the power is 4.50 mW at tt (figures below), the eye
  monitor in reset. The monitor adds 0.13 mW at tt while it probes (`threshold`).
- **Clock.** 100 MHz from your clock source; the benches drive it through 50 ohm with 100 ps edges.
  The comparator decides on a rising edge; its SR latch holds the decision about 1 ns later.
- **Reference current.** 50 uA into `iref`. The bias starts up from it within 0.2 us of the end of a
  200 ns supply ramp at slope code 7 (figures in "Start-up and power-down"); keep it flowing through
  the ramp.
  Switch it off while pd is high: the benches' source (a behavioural source, 50 uA x (1 - pd/VDD)
  clipped to 0-50 uA, with 1 MOhm in parallel) follows pd. With pd high and the source off, iref
  rests at 14 mV at tt (the bench's 1 MOhm into bias_gen's clamped reference); a source that stayed
  on against a blocked pin would drive it far outside the rails.
- **Power-down.** Raise pd and stop the clock (low): every bias gate goes to its off rail and the
  outputs rest at VDD; the receiver then draws 0.018 uA at tt. See "Start-up and power-down".

### The slope code and how to choose it

slope[2:0] sets the gate voltage of the degeneration device: code 0 gives the least peaking and the
most low-frequency gain, code 7 the most peaking (the device is then off and the fixed resistor alone
sets the degeneration).

To choose it, scan the eight codes with the link running and keep the one with the widest eye at the
comparator input, then calibrate at that code. The `top` bench does this at each corner (one PRBS7
period a code after 16 bits of settling, judged by `tools/eye.py`'s opening; on equal openings the
lower code): it chooses code 4 at tt, 5 at ss_cold and 2 at ff_hot with the 8 dB channel. After a
change of code, raise `cal_en` again.

By code at tt (`peaking` bench, the four drawn blocks extracted, the clean-clone CI run, the eye monitor in reset):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Peaking, 1 GHz over 20 MHz, dB | 0.37 | 0.94 | 1.78 | 2.83 | 4.31 | 6.11 | 8.32 | 10.69 |
| Gain at 20 MHz | 2.66 | 2.50 | 2.28 | 2.05 | 1.77 | 1.47 | 1.16 | 0.90 |
| Input over the pair's gate-source voltage (vin_vgs) | 1.26 | 1.34 | 1.44 | 1.57 | 1.77 | 2.03 | 2.38 | 2.79 |

![Equalizer response at tt over the eight codes](peaking_tt.png)

### Adaptive slope mode

Instead of scanning the codes yourself, you can let the controller choose the code from the eye at the
comparator input. An eye monitor beside the data comparator (`eye_slicer`, a StrongARM whose second
input pair sits on a threshold from the signed 6-bit DAC `eye_dac`) decides 1 when outp - outn is above
the threshold. The controller counts, at each threshold, the decisions on which the two comparators
disagree, finds the eye's upper and lower edges at each of the eight codes, and keeps the code with the
widest opening. The fixed-code mode (slope_in) is unchanged, and it is what the specification's rows
judge.

Sequence:
1. Calibrate as usual at slope_in (cal_done high), then send PRBS7 (or other random data) on the link.
2. Raise `adapt_en`. The controller sets slope = 0 and lowers cal_done.
3. For each code 0 to 7: 100 cycles for vslope and the common-mode loop to settle, then twelve probes,
   six for the upper edge and six for the lower, each a binary search over the whole signed threshold
   range -32..+31. A probe sets thr, waits 4 cycles with mon_en low, then holds mon_en high for 127
   decisions (one PRBS7 period: the 1-in-20 subsampling visits each bit position once). The upper edge
   is the largest threshold with no decision cmp = 1, mon = 0, the lower edge the smallest with no
   decision cmp = 0, mon = 1, and the opening is their difference in steps.
4. The widest opening wins, the lower code on equal openings. adapt_done rises and eye_steps holds the
   winner's opening in steps. slope stays at the adapted code until rst_n or the next rising adapt_en;
   lowering adapt_en changes nothing.
5. When adapt_done rises, cal_done is low, because the trim made at one code is wrong at another. Idle
   the transmitter at zero differential and raise `cal_en`: the calibration runs at the adapted code.
   The input short cannot hold the pins against a running transmitter (51-69 % of the drive remains
   across the shorted pins), so never calibrate with data on the link.

If every opening is 0 or less (a closed eye at every code, or no data on the link), the controller keeps
slope_in and reports eye_steps = 0. Because both edges are searched over the whole signed range with
the same two comparators, their offsets cancel in the opening, and a closed eye never reads as open.

The adaptation takes 13,491 cycles from the rise of adapt_en to adapt_done (135 us at 100 MHz; logic
bench). mon_en is high only during probes: in the fixed-code mode and during a calibration the monitor
stays in reset, so it neither kicks the data comparator nor changes its load.

The threshold step, referred to outp - outn, follows the loads' resistor corner, so eye_steps in
millivolts depends on the corner. Multiply eye_steps by the mean step to read the opening in millivolts
(`threshold` and `adapt` benches, 8 dB channel; the mean step and the two end thresholds from the CI run
of commit 0b4179d, before the output blocks were drawn; the largest step, eye_steps, the eye and the
adapted code from this CI run, the four drawn blocks extracted):

| Corner | Mean step | Largest step | Threshold at +31 / -32 | eye_steps (x mean step) | Eye at the adapted code, clock phase | Adapted code |
|---|---|---|---|---|---|---|
| tt | 13.28 mV | 13.25 mV | +412.0 / -424.7 mV | 42 (550.2 mV) | 556.3 mV | 4 |
| ss_cold | 14.61 mV | 14.54 mV | +452.7 / -467.5 mV | 44 (632.3 mV) | 639.1 mV | 4 (best 5: 655.5 mV) |
| ff_hot | 12.22 mV | 12.18 mV | +378.9 / -390.9 mV | 36 (433.8 mV) | 455.0 mV | 2 |

eye_steps reads one or two steps below the eye at the clock phase, because
each edge is found to one step. The adapted code's eye is at least 95 % of the best code's at the same
clock phase at every corner (`adapt` row adapt_choice), and the model extends this to channels of 6 to
12 dB (see "Adaptive slope on the model").

### Calibration sequence and timing

At power-up, and whenever you raise `cal_en` again, the controller shorts the inputs and searches the
5-bit offset DAC code that nulls the offset of the stage and the comparator together. Keep the
transmitter idle at zero differential while it runs, and hold the slope code static.

On every rising edge of `cal_en` (a new rising edge restarts the search from the middle code):

1. cal_done = 0, cal_short = 1 (inputs shorted); dac = 10000 one edge later.
2. The wait for the common-mode loop to settle at the middle code: the first decision comes
   SETTLE_CYCLES = 12 cycles after the start. After power-up or pd a calibration starts only once
   the charge window, which is there for the bias to start up, has ended (below).
3. Bits 4 down to 0: the bit is set, one cycle to settle, three comparator decisions, majority; the
   bit is kept when the majority is 1 (V(outp) > V(outn): more DAC current is needed), else cleared.
4. One edge after bit 0's majority: cal_short = 0, so the inputs open and the offset DAC's half-step
   unit (I_u/2) moves from outn to outp, which turns the keep/clear search's floor into rounding.
   cal_done = 1.

Timing, with clk at 100 MHz:
- The decision taken at edge n is what cmp holds at edge n+1, where the search reads it (a latency of
  one cycle).
- cal_en passes two synchronising flops and an edge detector, so the search starts 2 to 3 cycles
  after cal_en rises (edge E0).
- Bit 4: dac = 10000 at E0+1, decisions at E0+12..E0+14, resolved at E0+15. Bits 3-0: set at m,
  decisions at m+1..m+3, resolved at m+4 (4 cycles a bit).
- cal_done rises at E0+32, 34 to 35 cycles (0.34-0.35 us) after cal_en.

The charge window: after rst_n's release, and after pd's fall, chg and kick stay high, kick for
KICK_CYCLES = 11 clock edges and chg for CHARGE_CYCLES = 14, counted from the release or from pd's
fall passed through two synchronising flops (16 edges after pd's fall). A rise of cal_en or adapt_en
during pd or the window starts when the window ends, on the edge after chg falls. So you may raise
`cal_en` together with rst_n at the end of a supply ramp of at least 100 ns (the `calib` and `top`
benches do; "Start-up and power-down" gives this condition): the first decision comes
max(CHARGE_CYCLES, 2) + 1 + SETTLE_CYCLES = 27 cycles (0.27 us) after the release, at least 1.3
times the start-up target of 0.2 us that the `startup` bench holds after a 200 ns ramp, and cal_done
20 cycles later (0.47 us). KICK_CYCLES and CHARGE_CYCLES were set with the start-up bench (see
"Start-up and power-down"); `make rtl` writes them and the first decision's count for the analog
benches as ngspice parameters (`build/rtl/ctrl_timing.spice`, from `tools/ctrl_timing.py`). The
residual offset after calibration is about half a DAC step at worst (see "Offset DAC" below for the
step and the runs at each corner).

**Power-down.** pd is asynchronous, like rst_n. Its rise stops a calibration or an adaptation at
once: cal_short and mon_en fall, thr goes to 0, dac and slope hold, and chg and kick rise, also with
the clock stopped. A pd that finds the controller idle keeps cal_done, adapt_done and the codes. A
pd that interrupts a search aborts it: cal_done or adapt_done stays low (a start had lowered it),
and after an interrupted adaptation slope returns to slope_in (a scan's start drops the previously
adapted code). The charge window then runs in full once the clock runs again; an aborted search does
not resume, so raise cal_en or adapt_en again.

### Offset DAC

The offset DAC steers binary units (1, 2, 4, 8 and 16 times I_u) into outp (bit = 1) or outn
(bit = 0), and a half unit into outn while cal_short is high and into outp after it. A unit moved
from one side to the other shifts the decision by 2 I_u K(code)/gm referred to the input, where
gm/K(code) is the stage's transconductance at the slope code. The stage's tails are a fixed copy of
the reference current, so gm/K falls from cold to hot and moves with the resistor corner, and I_u
follows it:
- At slope codes 0-6 I_u comes from a triode device whose gate sits a resistor drop above its own
  threshold reference, as the degeneration device's gate sits a string drop above slope_dac's
  replica. Its current follows that device's mobility, temperature and resistor corner, and the
  slope bits switch its units so that I_u falls with the code as gm/K does.
- At code 7 the degeneration device is off (R_deg = R_fix) and gm/K moves little over the corners,
  so a fixed set of units from the bias reference takes over.
- Every unit source is cascoded at one drain voltage, so the major carry (code 15 to 16) has no
  systematic error, and the units are six times the area of the first design's, so its spread is
  about half.

The input-referred step at each slope code (`dac`, the mean over the 31 codes; the CI run, with
eq_core extracted at the three corners of `smirel.toml` and every block schematic at the crossings of
`signoff/crossings.toml`):

| Corner | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | Largest over smallest | Range |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.53 | 2.49 | 2.48 | 2.47 | 2.54 | 2.63 | 2.76 | 2.81 mV | 1.135 | 37.1 mV |
| ss_cold | 2.64 | 2.54 | 2.45 | 2.37 | 2.34 | 2.41 | 2.72 | 2.85 | 1.218 | 35.2 |
| ff_hot | 2.60 | 2.70 | 2.83 | 2.90 | 2.92 | 2.81 | 2.57 | 2.77 | 1.137 | 38.5 |
| ss_cold_rtyp | 2.48 | 2.41 | 2.35 | 2.29 | 2.29 | 2.34 | 2.50 | 2.62 | 1.141 | 34.4 |
| ff_hot_low | 2.65 | 2.75 | 2.88 | 2.94 | 2.94 | 2.82 | 2.55 | 2.78 | 1.153 | 38.3 |
| ss_rc_low | 2.26 | 2.24 | 2.23 | 2.22 | 2.23 | 2.22 | 2.19 | 2.34 | 1.071 | 32.8 |
| ff_rc_high | 2.46 | 2.39 | 2.33 | 2.28 | 2.30 | 2.45 | 2.99 | 2.95 | 1.313 | 34.2 |

Over every code, corner and crossing the step lies within 2.19-2.99 mV, a band of 1.37 (the first
design's was 2.45-4.94 mV, a band of 2.0). The step at the major carry has no systematic error:
over the model fixture's 20 samples its mean is 1.002-1.003 of the mean step at slope code 4 at every
corner. Over the 20 mismatch samples of `dac_carry` at tt (slope code 4) it has a sigma of 0.047, every
sample within 0.913-1.089 (0.058 and 0.898-1.128 on the dies that the same seeds drew before the
power-down devices took mismatch draws ahead of them). The DAC adds 0.07 mW to the supply power at
tt (4.50 against 4.43 mW, `power`), and its start-up shadow's reference 0.036 mW more (4.53 mW).

The residual offset after calibration, worst of 20 seeds at slope code 4 (`calib`, eq_core
extracted, the controller in d_cosim), is 1.32 mV at tt (the CI run), 1.29 mV at ss_cold and
1.50 mV at ff_hot (`make calib-corners`), against 1.82, 1.14 (5 seeds) and 2.52 mV with the first
DAC. The model counts the tail that 20 seeds cannot: over 10,000 dies a slope code, with each die's
DAC drawn from the kit's mismatch, the worst is 2.01 / 2.16 / 2.26 mV at tt / ss_cold / ff_hot and
none is above 3 mV ("The model", below). The shared unit reference varies by 4-6 % a die (sigma),
which scales that die's step and range alike: a -1 sigma die at ss_rc_low keeps a range of about
31 mV.

### Reset

rst_n low asserts asynchronously; release it synchronously to clk. Reset sets dac = 10000, chg and
kick to 1 and every other output to 0 (slope = 000, cal_short, cal_done, thr, mon_en, adapt_done,
eye_steps), so every output is defined; two clock edges after the release slope follows slope_in
again (drive slope_in before you release rst_n). Reset also clears the synchronising flops of cal_en
and adapt_en: if either is high when you release rst_n, the logic sees a rising edge and starts it
when the charge window ends. To return to the middle code without a new search, lower cal_en before
the reset.

### Start-up and power-down

**Power-up.** Ramp VDD from 0 to its value in **at least 100 ns**, with the reference current
flowing; hold rst_n low through the ramp and release it at its end, with cal_en if you calibrate at
power-up. Power-up calibration meets the specification's offset row (at most 3 mV) under this
condition: `calib` (in CI at tt) and `make calib-corners` (ss_cold and ff_hot) ramp VDD in 100 ns and
release rst_n and cal_en at its end (worst 1.37, 1.28 and 1.50 mV of 20 seeds, "Figures"), and `top`
does the same at every corner before it receives without a bit error. **A 10 ns ramp released at its
end fails at ss_cold**: `calib` there at slope code 4 with `tramp` = 10 ns (the project row
offset_after_fast_ramp, 10 seeds, in `signoff/pending`) leaves 5 of the 10 dies beyond the after-trim
search's +-8 mV, because the offset DAC's cascode gate vcas is still low while the search decides the
upper bits.

While rst_n is low, and for the charge window after its release, the controller holds kick
(KICK_CYCLES = 11 clock edges) and chg (CHARGE_CYCLES = 14) high. While kick is high, offset_dac
joins a shadow of its gate chain to the chain's nodes: exact copies of its diodes and their feeds at
the same current densities, which add 20 uA into vpf, 25 uA into vbu (with vbg) and about 40 uA into
vcas without moving their settled voltages; while chg is high, the unit gates' filter resistor Rbg
is bypassed. In operation every switch of the charge path is open: the filters keep their corners,
and only the shadow's 20 uA reference keeps running (36 uW, in the power figure). A calibration
asked for during the window starts when it ends; its first decision comes 27 clock edges after the
release (0.27 us at 100 MHz).

| Start-up at slope code 7, from the end of a 200 ns supply ramp (`startup`, the CI run, the four drawn blocks extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Bias start-up: every watched signal in its band (target <= 0.2 us; limit 1 us) | 0.143 us | 0.166 us | 0.146 us |
| First decision over the start-up (>= 1.3) | 1.89 | 1.63 | 1.85 |
| The same start-up at slope code 4 / 0 (printed; not met at 0.2 us) | 0.243 / 0.358 us | 0.343 / 0.460 us | 0.185 / 0.283 us |

With every block schematic (the crossings) the start-up is the window's length: the supply's current
is the last signal in its band, once the shadow's branches stop at chg's fall; the gates are settled
before it. With the drawn blocks extracted it is 0.143-0.166 us, longer than the window at every
corner; the drawn DAC's gate lines carry wiring that the charge path's copies, sized on the
schematic, do not. Which signal comes last in this run was not read.
A faster ramp settles later at every corner: from the end of a 10 ns ramp at code 7 (`signoff sim
signoff/smirel.toml startup --corner C --at trise=10n`, outside CI, the four blocks extracted) the
start-up reads 0.322 us at tt, 0.588 us at ss_cold and 0.246 us at ff_hot, vcmfb last each time, so
at tt and ss_cold the bias is still settling at the first decision (0.27 us) and at ff_hot it
settles 24 ns before it (margin 1.10, against 1.3).
At slope codes 0-6 the offset DAC's tracking generator and slope_dac's string (a ~60 ns pole at code
0) are slower (`signoff/pending`, target:startup_slope_codes); the calibration's first decision
still comes after code 4's start-up at tt (0.27 against 0.237 us).

**Power-down.** pd is a pin of `smirel` and of `smirel_ctrl`. Raise it (asynchronously: the
controller sees it at once, even with the clock stopped) and then stop the clock low and switch the
reference current off.

- What turns off: bias_gen clamps vtail, vbn, vbdac, ibth and its own reference gate to VSS and the
  PMOS mirrors' gate to VDD, and opens the vcm_ref divider; cmfb_ota clamps vcmfb to VSS and opens
  RA's return and its mirror's supply; offset_dac clamps its unit and cascode gates to VSS and its
  PMOS gates to VDD. The outputs rest at VDD, iref near VSS (14 mV at tt through the bench's 1 MOhm).
- What the controller holds: both searches stop at pd's rise (cal_short and mon_en low, the DAC code
  and the slope held). A pd that finds the controller idle keeps cal_done and adapt_done, so the
  trim and the adapted code survive a power-down; a pd that interrupts a search aborts it, leaves its
  flag low (an interrupted adaptation returns the slope to slope_in) and you start it again.
- Supply current with pd high and the clock stopped (`pd` bench in the CI run, eq_core extracted: entered from the receiving state,
  averaged 2.77-2.87 us after pd rose, the reference source and its 1 MOhm excluded): 0.018 uA at tt
  (limit 2 uA), 0.011 uA at ss_cold, 1.93 uA at ff_hot (leakage at 105 C); vcmfb within 0.002 mV of
  VSS at tt.

**Back to a calibrated receiver.** Switch the reference current on, start the clock and lower pd
(in any order within a cycle or two: the controller synchronises pd's fall through two flops, and
its window counts from there, so the charge path runs the same window as at power-up). If the
receiver was calibrated before pd and the slope code is unchanged, cal_done is still high and the
trim applies as soon as the bias is back; to recalibrate, raise cal_en at pd's fall or later (a rise
during pd or the window waits for the window's end). The bias takes longer to come back from
power-down than from the supply ramp, because bias_gen's references restart only at pd's fall: 0.573
us at tt, 0.681 us at ss_cold and 0.359 us at ff_hot from pd's fall at slope code 7 (`startup` in the CI run, the four drawn blocks extracted, the
operating point with pd high as the start; target 0.2 us, not met, `signoff/pending`). Wait at least
that long before you use cmp or start a calibration after power-down; a calibration raised with pd's
fall takes its first decision 0.29 us after it, before the bias is back at ss_cold.

## Figures

Unless a row names another run, every figure comes from one clean-clone CI run (2026-12-22, 8 cores,
commit d88865d), described in "The CI run" below; every figure that these documents quoted from the
run of 2026-12-21 (commit 93def8f) read the same. Source: **extracted** (Magic, capacitance only)
means the four drawn blocks' extractions (eq_core, strongarm, eye_slicer, and offset_dac's with
parallel units merged) with the other five blocks as schematic transistor netlists (xschem netlists
with the kit's models and estimated wire loads between blocks); **schematic** means every block as
schematic. Figures from the model and from the controller's benches have their own sections below.
Bench decks are `benches/NAME.sp`. Rows with seeds run fixed-seed mismatch samples at tt, except the
fast-ramp calibration row (10 at ss_cold). Every figure is in the fixed-code mode with the eye
monitor present and mon_en low, except the monitor's own rows.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Run (bench) |
|---|---|---|---|---|---|---|
| Peaking at code 7, 1 GHz over 20 MHz | >= 6 dB | 10.69 dB | 11.69 dB | 9.42 dB | extracted | CI (peaking) |
| Peaking span, codes 0-7 | >= 3 dB | 10.32 dB | 11.73 dB | 8.09 dB | extracted | CI (peaking) |
| Drawn stage alone, peaking at code 7 | >= 6 dB | 11.07 dB | 12.16 dB | 9.75 dB | eq_core extracted | CI, `eq_core.toml` (core_ac) |
| Eye at the comparator input, best code | >= 100 mV | 557 mV (4) | 658 mV (5) | 456 mV (2) | extracted | CI (eye) |
| Offset after calibration, worst of 20 seeds, code 4 | <= 3 mV | 1.37 mV | 1.28 mV | 1.50 mV | extracted | CI (calib) at tt; `make calib-corners` at ss_cold and ff_hot |
| Offset before trim, 20 seeds | printed | 1.31-15.56 mV | | | extracted | CI (calib) |
| Offset after calibration after a 10 ns supply ramp, 10 seeds, code 4 (project row, pending) | <= 3 mV | | **5 of 10 beyond 8 mV** | | extracted | CI (calib, `tramp` = 10 ns) |
| Calibration time (project row: <= 0.5 us) | <= 1 us | 0.465 us | 0.465 us | 0.465 us | extracted | CI (calib at tt, top) |
| First SAR decision after cal_en | | 0.265 us | | | extracted | CI (calib) |
| First decision over the bias start-up, 200 ns supply ramp (project row) | >= 1.3 | 1.89 | 1.63 | 1.85 | extracted | CI (startup) |
| DAC range, input-referred, least side and code | >= 30 mV | 37.3 mV | 35.3 mV | 38.7 mV | extracted | CI (dac) |
| DAC step over the slope codes, least-largest (project rows: 2.07-3.1 mV, ratio <= 1.5) | | 2.48-2.81 mV (1.132) | 2.35-2.86 mV (1.215) | 2.58-2.93 mV (1.137) | extracted | CI (dac) |
| DAC step from code 15 to 16 over the mean step, 20 seeds, code 4: sigma; every seed (project rows) | <= 0.08; 0.8-1.2 | 0.060; 0.865-1.093 | | | extracted | CI (dac_carry) |
| Half-step unit, off half a code step, worst code | <= 0.05 step | 0.010 | 0.018 | 0.007 | extracted | CI (dac) |
| PSRR 10-500 MHz, slope code 7, worst of 20 seeds, DAC 0/16/31 | >= 30 dB | 41.5 dB | | | extracted | CI (psrr) |
| CMFB phase margin | >= 55 deg | 81.8 deg | 79.9 deg | 84.2 deg | extracted | CI (cmfb) |
| Bias start-up after a 200 ns supply ramp, slope code 7 (project row: <= 0.2 us) | <= 1 us | 0.143 us | 0.166 us | 0.146 us | extracted | CI (startup) |
| Wake-up from a long power-down, slope code 7 (project row, pending) | <= 0.2 us | 0.573 us | 0.681 us | 0.359 us | extracted | CI (startup) |
| Supply current with pd high, clock stopped (project row at tt) | <= 2 uA | 0.020 uA | 0.012 uA | 1.94 uA | extracted | CI (pd) |
| Supply power, clock and data running | <= 7 mW | 4.56 mW | | | extracted | CI (power) |
| Slope code that `top` chooses | | 4 | 5 | 2 | extracted | CI (top) |
| Bit errors, whole circuit, 127 decisions, at that code | 0 | 0 | 0 | 0 | extracted, controller in d_cosim | CI (top) |
| THD, 500 mVppd at 200 MHz, code 7 (stretch) | <= -35 dBc | -43.1 dBc | | | extracted | CI (thd) |
| Input noise to 1 GHz, code 7, estimated from .noise (stretch) | <= 0.5 mV | 0.210 mV | | | extracted | CI (noise) |
| Input short on-resistance, transient fixture | (design 2 kOhm) | 922 ohm | 1299 ohm | 602 ohm | extracted | CI (top) |
| Areas, bounding boxes: eq_core; strongarm; eye_slicer; offset_dac; the four | reported | 4815 um2 (53.0 x 90.8 um); 1099 um2 (26.8 x 41.0 um); 1494 um2 (35.0 x 42.6 um); 8926 um2 (112.6 x 79.3 um); 16,334 um2 | | | layout | CI, each block's `.toml` |
| Data comparator alone, decision at 1 mV (project row) | <= 2.5 ns | 1.39 ns | 2.28 ns | 1.05 ns | strongarm extracted | CI, `strongarm.toml` (cmp_delay) |
| Monitor's comparator alone, flip point at +-400 mV threshold, smaller side (project row) | >= 360 mV | 400.3 mV | 397.6 mV | 401.9 mV | eye_slicer extracted | CI, `eye_slicer.toml` (slicer_fs) |
| Offset DAC alone, largest code step over the smallest, 20 seeds (project row) | <= 1.5 | 1.047-1.259 | | | offset_dac extracted, merged | CI, `offset_dac.toml` (dac_step) |
| Model peaking at 1 GHz less the stage's, worst code | <= 0.5 dB | 0.216 dB | 0.283 dB | 0.147 dB | model against extracted | CI (model) |
| Model's smallest peaking step between codes (project row) | >= 0.15 dB | 0.541 dB | 0.342 dB | 0.939 dB | model | CI (model) |
| Controller's bench failures / reset test unknown outputs | 0 / 0 | 0 of 10,760 / 0 | | | RTL in Icarus | CI (logic, reset) |
| Flow: route violations; setup, hold slack slow; fast (5 % derate) | 0; >= 0 | 0; 0.754, 0.712 ns; 3.820, 0.094 ns | | | sky130_fd_sc_hd, routed | CI (flow) |
| Monitor's threshold range / largest step (project rows) | >= 360 / <= 16 mV | 403.0 / 13.25 mV | 442.8 / 14.54 mV | 369.5 / 12.18 mV | extracted | CI (threshold) |
| Monitor's added power / load a side (project rows; the load pending) | <= 0.3 mW / <= 10 fF | 0.151 mW / 21.50 fF | - / 21.41 fF | - / 21.57 fF | extracted | CI (threshold) |
| Monitor inside / on the rails, counts of 30 (project rows; ss_cold pending) | 0 / >= 1 | 0 / 5 | not measured | 0 / 7 | extracted | CI (monitor) |
| Adapted code, its eye over the best code's (project row) | >= 0.95 | 4, 1.000 | 4, 0.975 (best 5) | 2, 1.000 | model figure, transistor inputs | CI (adapt) |

The PSRR row holds at slope code 7, where the `psrr` bench ties the slope code. At the lower slope
codes the DAC's unit current is larger, and a full-scale DAC code puts more of the supply's ripple on
one output: at slope code 0 at ss_cold, DAC codes 0 and 31 fail the specification's 30 dB (26.8 dB,
worst of 10 seeds), while the middle code 16 gives 45.8 dB at worst (copies of the `psrr` decks that
`signoff sim signoff/smirel.toml psrr --corner ss_cold --samples 10` wrote, the slope code tied low,
run in ngspice with signoff's start-up file, outside CI, the four blocks extracted).

The input short's on-resistance reads 871 ohm at tt from an operating point of the same fixture; the
transient fixture's 922 ohm is an average of its current over 1.9-2.0 us of the receive deck.

Calibration off the typical corner (`make calib-corners JOBS=8`, outside CI, 2026-12-21, the code of
the quoted CI run with the four drawn blocks extracted, slope code 4, 20 mismatch samples at each
corner; 13 min 30 s on 8 jobs, 83.8 minutes of summed run time): after trim, worst 1.28 mV at ss_cold
(0.22-1.28 mV; before trim 0.33-11.8 mV) and 1.50 mV at ff_hot (0.02-1.50 mV; before trim 0.19-23.2
mV), calibration 0.465 us at both. Before the output blocks were drawn the same seeds (other dies,
since the drawn blocks' devices take their draws in another order) gave 1.29 and 1.50 mV; before the
charge path and the power-down devices, 1.09 and 1.38 mV; with the first DAC, 2.52 mV at ff_hot (its
step there was about 5.0 mV) and 1.14 mV of 5 seeds at ss_cold. At ss_cold the first decision (0.27
us) comes before slope code 4's start-up has settled to its bands (0.343 us); the worst residual,
1.28 mV, is 0.10 mV above half a step there (2.35 mV).

At the crossings (`signoff/crossings.toml`, every block schematic, the same CI run: ss, 1.71 V, -20 C
with passives typical or low; ff, 1.71 V, 105 C, passives low; ff, 1.89 V, -20 C, passives high):
peaking at code 7 9.44-12.32 dB, span 7.76-12.02 dB, DAC range 32.8-38.3 mV, the DAC's step 2.19-2.99 mV
(largest over smallest at one corner at most 1.313), CMFB phase margin 80.8-84.7 deg, start-up
0.140-0.141 us, the first decision 1.92 times the start-up, the wake-up from power-down 0.33-0.59 us
(pending), the power-down current 0.009-1.33 uA. The README's results table gives each corner.

![Eye at the comparator input at tt](eye_tt.png)

Both plots (`peaking_tt.png` above, `eye_tt.png`): `tools/plots.py` from the `peaking` and `eye` benches
at tt with the four drawn blocks extracted, drawn from the run folders of the clean-clone CI run
(2026-12-21, the eye monitor in reset; `make`'s main job draws them from its own `signoff sim` runs):
peaking at code 7 10.69 dB, eye 557 mV at code 4.

### The CI run

CI (`.ci/run`) runs `make test` on a clean clone with an empty HOME. After the build and the well
reading of the extracted stage, `signoff run` checks `signoff/smirel.toml` with 8 jobs. The project's
tests run beside it, and so do `signoff/crossings.toml` and the four drawn blocks' configurations
(`eq_core`, `eye_slicer`, `offset_dac`, `strongarm`) with 2 jobs each.
The run quoted in this datasheet was made on 2026-12-22 on 8 cores (commit d88865d).

eq_core, strongarm, eye_slicer and offset_dac are drawn (`layout/`), and every bench that holds one
simulates its extraction (Magic, capacitance only; offset_dac's with parallel units merged). The
other five blocks are schematic transistors (xschem netlists, the kit's models, estimated wire
loads), and the controller runs in d_cosim where a bench needs it. The model's rows compare
`model/smirel_model.py`, fitted at each corner to block simulations of the same netlists, with the
extracted stage. The logic's rows come from Icarus and the stock OpenROAD flow.

The run ended with `SIGNOFF PASS` for `eq_core`, `strongarm`, `eye_slicer` and `offset_dac`,
`SIGNOFF OPEN crossings` (open only on the project's row wake) and `SIGNOFF OPEN smirel`, open only
on project rows that `signoff/pending` lists: wake (the wake-up from a long power-down, with its three
attempts), monitor_load (the drawn monitor's load on outp and outn, with two attempts), and
monitor_inside and monitor_rail at ss_cold (not measured: the drawn comparators sample beyond the
monitor bench's aperture range there), and offset_after_fast_ramp (power-up calibration after a 10 ns
supply ramp at ss_cold: 5 of 10 dies beyond 8 mV). The project's 312 tests passed. No row of the specification
was pending; the pending list also held one target that no row judges (the start-up at slope codes
0-6). signoff's own table words every row of `smirel.toml` as "met on the schematic", because five of
its nine blocks are schematic. The Source column above says which blocks were drawn.

The nine planted faults are all caught:

| Fault | What it plants | Caught by |
|---|---|---|
| `dac_msb_crossed` | offset DAC bits 4 and 3 crossed, in its schematic and its layout alike | row dac_range |
| `dac_tracking_gate_on_vth` | the offset DAC's tracking device with its gate on its threshold reference, schematic and layout | row dac_step_ratio |
| `slope_tap4_on_tap3` | a slope tap wired to its neighbour | the model's row model_code_step |
| `logic_last_vote` | the majority replaced by the third vote | row logic_bench |
| `logic_edge_one_side` | the monitor's lower edge searched on its own side of zero only | row logic_bench |
| `logic_start_dropped_in_window` | a calibration asked for during the charge window dropped | row logic_bench |
| `pd_vcmfb_floating` | cmfb_ota's vcmfb clamp left out of power-down | row pd_vcmfb |
| `layout_pwell_tap_on_vss` (`eq_core.toml`) | the isolated p-well's tap wired to VSS | LVS |
| `layout_pair_source_on_vss` (`strongarm.toml`) | the comparator's input device M1 drawn with its sources on VSS | LVS |

The same run also prints the figures below. `top` scans the eight slope codes at each corner through
the same circuit (one PRBS7 period each, judged by `tools/eye.py` at the comparator input). It then
calibrates in the fixed-code mode with mon_en low throughout and receives at the code it chose.
`adapt` chooses the same codes as `top`'s scan at tt and ff_hot; at ss_cold it chooses code 4, whose
eye at its clock phase is 0.975 of code 5's (see "Adaptive slope mode"). `monitor` places its
clock by the comparators' measured aperture and probes inside the eye's upper edge.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Scanned eye at the chosen code | 556 mV (4) | 655 mV (5) | 455 mV (2) | top |
| Trimmed DAC code | 15 | 15 | 15 | top |
| Comparators' aperture after the clock edge, data comparator / monitor | 215 / 225 ps | about 300 ps (beyond the deck's range) | 175 / 185 ps | monitor |
| Monitor's probe threshold, inside the upper edge | 233 mV in 275 mV | not measured | 177 mV in 216 mV | monitor |

## The body technique: floating against tied

The degeneration device sits in a deep n-well tied to VDD, and its isolated p-well (vbody) returns to
VSS through 10 kOhm, so that above a few hundred megahertz the body follows the device's common mode.
The aim named in the specification is less junction loading and a more linear resistance at large
swing. To see what it changes in this circuit, `make body-compare` runs the product against a copy
whose device has its body tied straight to VSS (`compare/body_tied.patch`, applied in
`build/body_tied/`, never part of the product): the same benches, at tt, both trees on the
**schematic** (`signoff sim ... --schematic`, which simulates eq_core's LVS netlist: the schematic
less its two well-junction diodes, so the p-well's junction to the deep n-well, 12.8 fF in the
extraction, is absent from both). THD and the body bench also run on the product with eq_core
**extracted**, where that junction is present. Run: `make body-compare JOBS=3`, 2026-12-20; the table
is `build/body_compare/table.md`, written by `tools/body_compare.py`, which also draws
`thd_vs_code.png`.

What it measured, floating against tied:

| Figure (tt) | Floating | Tied | Source, bench |
|---|---|---|---|
| Peaking, code 0 / 4 / 7 | 0.85 / 4.66 / 11.04 dB | the same within 0.001 dB at every code | schematic, peaking |
| PSRR 10-500 MHz, worst of 20 seeds, DAC 0/16/31 | 39.41 dB | 39.37 dB | schematic, psrr |
| THD, 500 mVppd at 200 MHz, code 0 / 4 / 7 | -31.07 / -37.08 / -43.95 dBc | -30.94 / -36.77 / -43.95 dBc | schematic, thd |
| THD, floating less tied, codes 0-6 / code 7 | -0.12 to -0.37 dB / -0.01 dB | | schematic, thd |
| THD, code 0 / 4 / 7, body floating | -30.66 / -36.43 / -42.83 dBc | | extracted, thd |
| Device's V_SB for 1 V of input common mode, 10 MHz / 100 MHz / 1 GHz, code 0 | 0.84 / 0.77 / 0.32 | 0.84 / 0.79 / 0.77 | schematic, body_cm |
| The same, body floating | 0.83 / 0.69 / 0.34 | | extracted, body_cm |
| vbody for 1 V of input common mode, 10 MHz / 100 MHz / 1 GHz, code 0 | 0.018 / 0.165 / 0.69 | 0 | schematic, body_cm |
| The same, body floating | 0.029 / 0.226 / 0.43 | | extracted, body_cm |
| Under the THD drive, code 0 / 4 / 7: source midpoint swing | 15.3 / 6.6 / 3.4 mVpp | 15.3 / 6.6 / 3.4 mVpp | schematic, body_cm |
| Under the THD drive, code 0 / 4 / 7: vbody swing | 16.0 / 15.0 / 4.2 mVpp | 0 | schematic, body_cm |
| The same, body floating | 12.0 / 8.3 / 1.9 mVpp | | extracted, body_cm |
| Under the THD drive, code 0 / 4: range of V_SB (either source terminal) | 349-402 / 313-413 mV | 352-405 / 314-414 mV | schematic, body_cm |

![THD against slope code, floating and tied](thd_vs_code.png)

What this shows, and what it does not:
- For a common-mode signal the body does follow: above about 100 MHz vbody carries a growing part of
  the sources' common mode, and at 1 GHz the device's common-mode V_SB is 0.32 of the input's against
  0.77 with the body tied (schematic, code 0); with eq_core extracted, where the p-well's junction to
  the deep n-well loads vbody, 0.34.
- For the differential signal, which is what the equalizer passes, the device's midpoint is an AC
  ground: its swing under the 500 mVppd drive is 3-15 mVpp, and V_SB of each source terminal spans
  about the same range whether the body floats or not, since it is set by the device's own V_DS
  (98-295 mVpp over the codes). Peaking and PSRR do not change beyond 0.05 dB.
- THD is 0.12-0.37 dB lower with the body floating at codes 0-6, and within 0.01 dB at code 7, where
  the device is off. That is the whole measured difference in linearity; extraction moves THD more
  (0.4-0.65 dB at codes 0-5, 1.1 dB at code 7, body floating in both).
- No figure here shows lower junction loading of the signal path. The comparison runs at tt only, on
  the schematic without the p-well junction; an extracted tied variant would need its own layout.

At codes 0-2 THD misses the stretch limit of -35 dBc in both trees (-31.1 to -34.5 dBc floating,
schematic); the stretch row is judged at code 7.

## The model

`model/smirel_model.py` (numpy and scipy) is the front end in equations, for the records too long to
simulate on transistors. Its parameters are never typed in: each is fitted from block simulations that
signoff runs at the same corner on the same netlists as every other bench (eq_core extracted, the other
six blocks schematic).

**The stage.** The half circuit of the degenerated pair, with Z_h = (R_deg/2) || 1/(s 2 C_s) between
the sources and Z_L = R_L || 1/(s C_L) at each output:

    H(s) = gm Z_L / (1 + (gm + g_o) Z_h + g_o Z_L)

With the pair's output conductance g_o = 0 it is the first-order form
H(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), A0 = gm R_L / (1 + gm R_deg/2), wz = 1/(R_deg C_s),
wp1 = wz (1 + gm R_deg/2), wp2 = 1/(R_L C_L); that form alone is up to 0.93 dB off at code 7, because
the degeneration raises the pair's output resistance below the zero and not above it. gm, g_o, C_s,
R_L, C_L and the eight R_deg(code) are fitted together (`scipy.optimize.least_squares`) to the stage
fixture `benches/model_stage.sp`: at each code, the short-circuit transconductance (outputs held at
their operating voltages by sources in the bench, 1 V differential at the transmitter) and the output
impedance (inputs at their common mode, a differential test current into outp and outn), 1 MHz to
3 GHz. The fit never sees the peaking that it is compared with.

**The model bench** (`model`, `tools/model_bench.py`, a command bench on the nine leaf cells) runs the
fixture and the `peaking` bench at the corner, fits, and prints `peak_err_db`, the largest
|model peaking - simulated peaking| at 1 GHz over the eight codes (row model_peaking, at most 0.5 dB),
and `min_code_step_db`, the model's smallest peaking step between adjacent codes (the project's row
model_code_step, at least 0.15 dB: every code sets a peaking of its own). It fails on a simulation
error, a missing or garbled fixture file, a fit residual over 3 % rms or 15 % at any frequency, or a
parameter outside its physical range. About 25 s a corner.

| Model bench, eq_core extracted | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak_err_db (<= 0.5 dB) | 0.276 | 0.268 | 0.266 |
| min_code_step_db (>= 0.15 dB) | 0.522 | 0.337 | 0.916 |
| gm, each input device | 9.93 mS | 10.66 mS | 8.94 mS |
| 1/g_o | 1.76 kOhm | 2.19 kOhm | 1.45 kOhm |
| C_s, floating | 2.06 pF | 2.24 pF | 1.88 pF |
| R_L, each side | 441 ohm | 491 ohm | 394 ohm |
| C_L, each side | 129 fF | 132 fF | 126 fF |
| R_deg, code 0 to code 7 | 80 to 708 ohm | 64 to 782 ohm | 123 to 627 ohm |
| Offset DAC step, input-referred, over the codes | 2.47-2.81 mV | 2.34-2.86 mV | 2.59-2.94 mV |
| Half-step unit, in steps | 0.503-0.510 | 0.512-0.518 | 0.493-0.497 |

Run: `signoff sim signoff/smirel.toml model --corner C` for each corner, as `make model-adapt` runs it
(2026-12-21, with the eye monitor in the top, eq_core extracted); the CI run checks
the same two rows at every corner. The model reads high at code 0 (+0.12 dB at tt) and low at the top
codes (-0.28 dB at code 7).

**Offset after calibration, many draws** (`make model-offset JOBS=3`; `tools/model_records.py
offset`). At each of tt, ss_cold and ff_hot the σ of the stage's offset comes from
`benches/model_mismatch.sp` (DC operating points of the whole top, 20 mismatch samples; at tt 2.71 mV
at code 0 to 5.77 mV at code 7, input-referred), the comparator's from `benches/model_cmp.sp` (the
StrongARM alone, its threshold found by a slow ramp, 20 samples; 8.17 mV at its own input at tt); the
DAC's mean step from the model bench; the input noise from .noise (`benches/model_noise.sp`,
0.128-0.213 mV rms over the codes at tt, an estimate). The offset DAC comes from its own fixture,
`benches/model_dac.sp` (its output currents with outp and outn held at their common mode, 20
samples): each bit's nominal weight as measured (the step from code 15 to 16 is 0.99-1.01 of the
mean step), each bit's and the half-step unit's own mismatch, and that of the unit reference which
they share. Each die draws its own DAC; the model runs the 5-bit keep/clear search against that
DAC's real output, with a majority of three and the half-step release, on 10,000 draws a slope code
(fixed seed 20261220). Over the 80,000 draws of a corner:

| Corner | Worst | 99.9th percentile | Above 1.5 mV | Above 3 mV | Ideal DAC: worst | Unit reference, sigma a die |
|---|---|---|---|---|---|---|
| tt | 2.01 mV (code 7) | 1.64 mV | 0.53 % | none | 1.74 mV | 4.9-5.0 % (3.5 % at code 7) |
| ss_cold | 2.16 mV (code 7) | 1.65 mV | 0.53 % | none | 1.73 mV | 5.7-5.9 % (4.0 %) |
| ff_hot | 2.26 mV (code 4) | 1.73 mV | 1.6 % | none | 1.85 mV | 4.0 % (2.9 %) |

Run: `make model-offset JOBS=3` (2026-12-21, the netlists of the CI run, 30 min 30 s beside
`make calib-corners`, 81 CPU-minutes). Every worst draw trimmed to DAC code 15. No draw of the 80,000
at any corner is above 3 mV. The first DAC left 1, 1 and 23 draws above 3 mV at tt, ss_cold and
ff_hot, and 12.0, 2.9 and 32.0 % above 1.5 mV, because its step at the major carry fell 12 % short
and its step reached 4.9 mV at ff_hot (Smirel design notes, "Offset trim's tail on the model").

![Offset after calibration, model with the DAC's unit mismatch, worst slope code at tt, ss_cold and ff_hot](offset_hist_model.png)

**Long eye** (`make model-eye`; after model-offset-tt). PRBS15 (32,767 bits) through the lumped channel
(its element values read from `benches/channel.spice`), the stage at each code, the input noise from
.noise as a seeded Gaussian, the worst residual offset of the tt offset record (+3.23 mV, from code
6, applied as a conservative case), sampled at the best phase. At tt the model's best code is 4, as the
transistor scan of `top` chooses; clean eye 582 mV (the transistor `eye` bench, PRBS7: 567 mV before the eye
monitor was added, 565 mV with it, 571 mV with the redrawn offset DAC), with
noise (0.54 mV rms at the output) and the offset 579 mV; 0 bit errors in 32,767.

**PSRR against frequency** (`make model-psrr`). The supply fixture `benches/model_supply.sp` gives the
transfer from VDD to the differential output at slope code 7 and DAC codes 0, 16 and 31 for 20
mismatch samples; the model fits each with four filtered paths and a capacitive one (worst residual
0.049 rms) and sweeps 10-500 MHz. Least PSRR 40.31 dB (DAC code 0), 47.27 dB at code 16 and 40.75 dB at
code 31; the fixture's own least values are 40.87, 47.34 and 41.31 dB, and the `psrr` bench's 40.3 dB.

![PSRR against frequency, model, tt](psrr_model.png)

What the model leaves out: it is linear (no THD), has no comparator noise or kickback, treats the
channel's resistors as noiseless, and its supply rejection is at slope code 7 only, as in the `psrr`
bench. The offset record ran at tt, ss_cold and ff_hot (2026-12-21, `JOBS=3`, 30 min 30 s, 81 min of
CPU); the long eye and PSRR ran at tt only (model-psrr under a minute of simulation).

## Adaptive slope on the model

The adaptive slope mode (Smirel architecture, section 7) lets the chip choose its slope code: an eye monitor
beside the data comparator measures the vertical opening at each code, and the controller keeps the
code with the widest eye. The `adapt` bench checks the choice with transistor inputs on the 8 dB
channel (figures above); `make model-adapt` runs the controller's algorithm on the model at tt, ss_cold
and ff_hot over channels of 6, 8, 10 and 12 dB, and tells you how close the adapted code comes to the
best one there.

**What the target does.** It first fits the model at each corner from block simulations at that
corner, as `make model-params` does at tt (`signoff sim signoff/smirel.toml model --corner C --out
build/model/bench_C`, eq_core extracted, two corners at once). Then, for each corner and channel,
`tools/model_adapt.py`:

1. sends one period of PRBS7 (400 mVppd, 60 ps edges) through the channel and the fitted stage at each
   of the eight codes, in periodic steady state;
2. samples every code at one clock phase: the delay that gives code 4 its widest eye at that corner
   and channel (the clock does not move with the code). The eye of each code at that phase is the
   least '1' sample less the largest '0' sample, and the best code is the widest (the lower code on
   equal eyes);
3. runs the scan of `model/slope_adapt.py` for each of 20 seeds of comparator offsets, and reports the
   seed whose adapted code has the least eye relative to the best code's at the same phase.

The scan follows the controller's interface. Decision k of a probe samples bit position
(p0 + 20 k) mod 127, so the 127 decisions visit each bit once. The data comparator decides 1 when
outp - outn is above its offset, and the monitor decides 1 when outp - outn is above thr x step plus
its own offset. For each code, e_top is the largest thr with no decision cmp = 1, mon = 0 and e_bot
the smallest thr with no decision cmp = 0, mon = 1, each found by a binary search of six probes over
-32..+31. The opening is e_top - e_bot. The widest opening is kept, the lower code on a tie, and if
every opening is 0 or less the code stays at slope_in (4 here) with eye_steps = 0.

| Setting | Value | Where it comes from |
|---|---|---|
| Threshold step, referred to outp - outn | 13.28 mV (tt), 14.61 mV (ss_cold), 12.24 mV (ff_hot) | the `threshold` bench's mean step at each corner (the clean-clone CI run before the offset DAC was redrawn), the Makefile defaults `ADAPT_STEP_tt`, `ADAPT_STEP_ss_cold`, `ADAPT_STEP_ff_hot` |
| Comparator offsets at the comparator input | sigma 9 mV for the data comparator and 9 mV for the monitor, 20 fixed seeds (seed 20261222) | the StrongARM's threshold, 20 mismatch samples at tt (`benches/model_cmp.sp`, 8.17 mV), rounded up. The monitor's own offset is not measured yet and is taken as equal |
| Channels | the bench channel's four route sections scaled in length (each section's R and C times L), pads unchanged; L = 0.807, 1.003, 1.202, 1.405 for 6, 8, 10, 12 dB | L solved for the loss at 1 GHz from the transmitter's source voltage to the pins with 105 fF a side; the DC loss is 0 dB. `tests/test_channel.py` judges each in ngspice with the 110 fF stand-in (6.03, 8.03, 10.03, 12.03 dB) |
| Time grid | 64 samples a UI (7.8 ps) | |

Run: `make model-adapt` (2026-12-21, `ADAPT_JOBS=2`, 20 seeds, the measured steps). The three fits
take most of its two minutes, and the scan itself about 4 s. The table is printed and written to
`build/model/adapt.json` with every seed's openings.

| Corner | Channel loss | Best code (own phase) | Best code's eye | Adapted code, worst seed (codes over seeds) | eye_steps x step | Ratio adapted/best |
|---|---|---|---|---|---|---|
| tt | 6 dB | 3 (3) | 705.4 mV | 2 (2: 10, 3: 10) | 52 x 13.3 = 690.6 mV | 0.986 |
| tt | 8 dB | 4 (4) | 579.7 mV | 3 (3: 9, 4: 11) | 42 x 13.3 = 557.8 mV | 0.985 |
| tt | 10 dB | 4 (4) | 462.7 mV | 4 (4: 20) | 34 x 13.3 = 451.5 mV | 1.000 |
| tt | 12 dB | 5 (5) | 369.8 mV | 5 (5: 20) | 27 x 13.3 = 358.6 mV | 1.000 |
| ss_cold | 6 dB | 4 (4) | 869.4 mV | 3 (3: 10, 4: 10) | 58 x 14.6 = 847.4 mV | 0.991 |
| ss_cold | 8 dB | 4 (5) | 692.9 mV | 4 (4: 20) | 47 x 14.6 = 686.7 mV | 1.000 |
| ss_cold | 10 dB | 5 (5) | 565.1 mV | 5 (5: 20) | 38 x 14.6 = 555.2 mV | 1.000 |
| ss_cold | 12 dB | 6 (6) | 409.8 mV | 5 (5: 4, 6: 16) | 27 x 14.6 = 394.5 mV | 0.972 |
| ff_hot | 6 dB | 2 (1) | 472.1 mV | 1 (1: 17, 2: 3) | 37 x 12.2 = 452.9 mV | 0.994 |
| ff_hot | 8 dB | 2 (2) | 469.0 mV | 2 (2: 20) | 37 x 12.2 = 452.9 mV | 1.000 |
| ff_hot | 10 dB | 3 (3) | 375.5 mV | 3 (3: 20) | 30 x 12.2 = 367.2 mV | 1.000 |
| ff_hot | 12 dB | 4 (4) | 296.2 mV | 4 (4: 20) | 23 x 12.2 = 281.5 mV | 1.000 |

"Best code" is the widest eye at the fixed phase, and in parentheses the widest with each code at its
own best phase.

How to read it:
- On the 8 dB channel the model's best codes are 4 and 2 at tt and ff_hot, as the transistor scan of
  `top` chooses. At ss_cold the model's phase (set by code 4) puts code 4 ahead, while code 5 is widest
  at its own best phase, as in `top`'s scan.
- At tt the model finds code 5 widest on 12 dB, and code 4 on 10 dB. The model reads 0.10 and
  0.16 dB low at codes 4 and 5 (model bench), which favours code 4 over what the transistors would
  give. No transistor bench has run on the 10 and 12 dB channels.
- The adapted code reaches at least 97.2 % of the best code's eye in every row. Each edge is found to
  one step, so an eye of E steps reads floor(E) - 1 or ceil(E) - 1 steps depending on where the edges
  fall between thresholds; two codes whose eyes differ by less than two steps can read the same, and
  then the lower code is kept. With the earlier assumed steps (13.5 / 15.0 / 12.5 mV) ff_hot on 12 dB
  read 0.942 this way (design notes).
- eye_steps x step lies up to two steps below the eye at the adapted code, for the same reason.
- The threshold range bounds the widest eye the monitor can tell apart. The widest reading was 58
  steps (ss_cold, 6 dB), below the range's 63.

You can change the settings on the command line, for example
`make model-adapt ADAPT_STEP_ff_hot=14.0 ADAPT_SEEDS=200`, or run the scan alone on fitted
models with `python3 tools/model_adapt.py --params tt=FILE ... --step tt=13.5 ...`, where
`--sigma-data-mv`, `--sigma-mon-mv`, `--slope-in`, `--phase-code` and `--losses` set the rest.

**What the model leaves out.** These results are only as good as the following simplifications:
- The eye is the linear model's periodic steady state. It has no noise (0.13-0.21 mV rms input-referred
  from .noise, far below a step), no large-signal compression, no comparator kickback or metastability.
- Each code is in steady state when it is scanned. The W cycles of settling after a code change are
  not modelled.
- The stage's own offset and the calibration trim are left out. The data comparator's threshold is its
  untrimmed offset, and the trim made at slope_in is not carried to the other codes.
- The monitor's threshold is exactly thr x step. It has no DAC error or nonlinearity, and its offset
  sigma is assumed, not measured.
- The counts are noise-free and therefore monotonic in thr. Near an edge, noise can make them
  non-monotonic on silicon, which the binary search does not allow for.
- The scan is the Python in `model/slope_adapt.py`, written from the controller's interface. It has not
  been compared with the RTL controller decision for decision.
- The clock phase is one fixed delay set by code 4 on a 7.8 ps grid. There is no clock recovery.
- The channels of 6, 10 and 12 dB are the model's own ladders. No transistor bench has run on them.

## The controller's sign-off

**Self-checking bench** (`logic`: `rtl/tb/smirel_ctrl_tb.sv` around `rtl/tb/frontend_model.sv` and
`rtl/tb/eye_model.sv`, Icarus, `tools/rtl_bench.py`; `make logic-bench`). While the transmitter
idles the comparator sees the front end as the calibration does: the offset at zero input (with a
part that follows the slope code) less the DAC's correction, with the half-step unit released by
cal_short's fall, a step error at the major carry, 4 ns of settling after a code changes, wrong
decisions while the front end is off (rst_n low or pd high) and for 260 ns after it wakes (1.3 x the
0.2 us start-up target; 417.3 ns, 1.3 x the slowest start-up without the charge path, if chg is
already low then), and optionally one decision in four flipped. While it sends PRBS7 both
comparators see an eye: at each slope code 127 sample values, one per bit position, decision k on
position (p0 + 20 k) mod 127, cmp above the data comparator's threshold, mon above the monitor's
threshold at thr, with offsets between the two, 900 ns of settling after a slope change and 30 ns
after a change of thr. Each case's expected answer comes from a linear scan of the model (every DAC
code, every threshold), not from a search. Calibration cases: offsets over both signs and beyond
both ends of the range; steps of 2.5 and 5 mV; carry errors of ±0.2 step; half-steps of 0.43 and
0.55; one decision of three flipped at each phase; cal_en raised at several phases of the clock,
re-raised in the middle of a search and after done, falling mid-search, held high; reset at every
state; a slope_in change after and during a calibration. Adaptation cases: code 5 the widest at
three clock phases; a tie of two codes, then one step between them; eyes wider than the threshold
range; every code closed with the comparators' offsets apart either way and with either comparator
beyond the range; 16 random sets of eyes and comparators; calibration at the adapted code
afterwards; adapt_en falling mid-scan and after done; cal_en raised during a scan; adapt_en raised
during a calibration; both on one edge; a second adaptation; reset at six points of a scan.
Power-down cases, each checking the flags and codes after it: pd in every cycle of a calibration and
after it; pd in each state of a scan (SETTLE, ARM, PROBE on either edge, COMPARE and NEXT at an
inner code and at code 7, IDLE after done) and before a scan's start; pd with rst_n (reset during
pd, pd within a reset, pd falling with the release, reset inside the window); a pd pulse with the
clock stopped, and the clock back before and after pd falls; cal_en raised two cycles before, with
and two cycles after pd falls, a cal_en pulse inside the window, cal_en and adapt_en both during pd;
chg and kick edge by edge after each release and each fall of pd; the first decision's edge after
the release and after pd's fall against `tools/ctrl_timing.py`'s count (passed in by
`tools/rtl_bench.py`), and at least 260 ns after the wake-up. On every change it checks that
cal_done and cal_short are never high together, that mon_en is low during a calibration and after
adapt_done, that slope never changes with cal_done or cal_short high, that thr holds 4 cycles before
and throughout each 128-cycle probe, and 96 probes a scan. Row logic_bench: 0 failures of 10,760
checks; calibration 35 cycles, adaptation 13,491 cycles from the rise of adapt_en (`signoff sim
signoff/smirel.toml logic`, about 13 s).

**Reset test** (`reset`: `rtl/tb/smirel_ctrl_reset_tb.sv`; `make reset-test`). rst_n falls with clk
and every input unknown, pd too; the clock starts under reset; cal_en, adapt_en, slope_in and pd are
driven before the release, cmp and mon stay unknown until the comparators run; a calibration, an
adaptation, a pd pulse while idle and a calibration at its code run; a reset in mid-calibration and
one in mid-probe make every input unknown again (pd toggling at random under the second), released
with cal_en and then adapt_en high. Every output bit, chg and kick included, is checked at each
change and every 0.5 ns from the first fall of rst_n onwards. Row logic_reset: 0 unknown outputs
over 552,073 samples, 3 calibrations and 2 adaptations completed (`signoff sim signoff/smirel.toml
reset`).

**Stock OpenROAD flow** (`flow`: `flow/run.sh`, `flow/config.mk`, `flow/constraint.sdc`; `make flow`).
ORFS on sky130hd (sky130_fd_sc_hd) places and routes `smirel_ctrl` in a 130 x 130 um die, repaired
at CORNERS = slow fast with hold margin 0.1 ns; then `flow/sta.tcl` times the routed design with its
extracted parasitics at each Liberty loaded alone, with a 5 % derate (late paths 5 % slower, early
ones 5 % faster). The constraints: clk 100 MHz with 0.25 ns uncertainty; cmp and mon arrive 0.2-3.0
ns after the edge (the comparators' latches); cal_en, adapt_en, slope_in and rst_n 0-2 ns after it;
pd is asynchronous and not timed (its fall reaches the logic through its synchroniser); every
output must reach its DAC, switch or the chip's logic within half a period (5 ns output delay).

| Flow figure | Limit | Result |
|---|---|---|
| Detailed-route violations (DRC and antenna) | 0 | 0 |
| Setup slack, sky130_fd_sc_hd__ss_100C_1v60 | >= 0 | 0.754 ns |
| Hold slack, ss_100C_1v60 | >= 0 | 0.712 ns |
| Setup slack, sky130_fd_sc_hd__ff_n40C_1v95 | >= 0 | 3.820 ns |
| Hold slack, ff_n40C_1v95 | >= 0 | 0.094 ns |
| Cells (fill and taps not counted) | | 705 (a `make flow` run of the same logic with a 16-cycle window had 102 flip-flops and 112 timing-repair buffers in 699) |
| Cell area | | 6974 um2 |

Run: the CI run's `flow` bench (flow/run.sh, 2026-12-21; the flow 212 s). The worst setup path at the
slow Liberty runs from the lower edge's search register through the opening's adder and the
comparison with the best opening to best_code; the worst hold at the fast one is a register's own
feedback. The kit's slow and fast Liberty sit at 1.60 and 1.95 V, just outside the supply range on
either side.

**The logic's supply current.** In the whole-circuit benches the logic runs in d_cosim behind ideal
bridges, so its current is in no power figure above. The flow's power report, at OpenSTA's default
switching activity (not a measured activity of the calibration or the scan), gives 1140 uW at the
slow Liberty (ss, 1.60 V, 100 C: 713 uA) and 1660 uW at the fast one (ff, 1.95 V, -40 C: 851 uA) in
the CI run, against 638 and 932 uW before pd and the charge window (90 flip-flops); a `make flow`
run with a 16-cycle window gave 1010 and 1470 uW, of which 349 uW at the slow Liberty was the clock
tree (OpenSTA's report_power by instance on the routed design: 9 clock buffers and 4 load cells). No
run compared the trees, so the cause of the rise is not known. Budget about 0.7-0.85 mA from the
logic supply while the clock runs.

## Layout

Four of the nine blocks are drawn: the equalizing stage and the three blocks on its outputs. Each is a
short Magic script with the kit's device generators (`make layout`, `layout/NAME.tcl`); the
pictures come from `make layout-plot` (`tools/layout_png.py` from the built GDS). Each block has its
own configuration of kind analog (`signoff/NAME.toml`): no DRC error in the kit's KLayout deck or
Magic's full rules, LVS against its schematic, extraction with capacitance only, and one row on the
block alone. In `smirel.toml` every bench simulates the four from their extractions.

| Block | Bounding box | Area | Extracted wiring | Its own row (CI run) |
|---|---|---|---|---|
| eq_core | 53.0 x 90.8 um | 4815 um2 | 655 fF | peaking at code 7, alone (core_ac) |
| strongarm | 26.8 x 41.0 um | 1099 um2 | 141 fF | decision time at 1 mV (cmp_delay) |
| eye_slicer | 35.0 x 42.6 um | 1494 um2 | 230 fF | flip point at full-scale threshold (slicer_fs) |
| offset_dac | 112.6 x 79.3 um | 8926 um2 | 1328 fF | largest code step over the smallest, 20 samples (dac_step) |
| the four | | 16,334 um2 | | |

The areas are signoff's bounding boxes (`NAME.area_um2`), the wiring its `NAME.wiring_fF`.

### eq_core

![eq_core as drawn](eq_core_layout.png)

From the bottom: the tail row, common-centroid (C1 M1 M2 C2 C2 M2 M1 C1, mirrored and CMFB-trimmed
tails); the input pair, common-centroid with a dummy at each end; the isolated degeneration device in
its deep n-well (tied to VDD through its n-well ring, the p-well tapped to vbody) between R_fix and the
10 kOhm body resistor; the loads and the CM sensing resistors. The two C_s halves sit side by side over
the tail row and the pair. Every net has a metal3 spine on the right, with VSS spines between
differential pairs. LVS matches, 17 devices and 12 ports, against the schematic less its two
well-junction diodes, which the extraction holds as capacitances; LVS catches the planted layout
fault. `make check-wells` reads the extraction and finds C(vbody, VDD) = 12.8 fF, the isolated
p-well's junction.

### strongarm and eye_slicer

![strongarm as drawn](strongarm_layout.png) ![eye_slicer as drawn](eye_slicer_layout.png)

The two comparators share one geometry (`layout/slicer_core.tcl`); the eye monitor's adds its
threshold pair and its enable logic. Rows, bottom to top: the clock buffer's PMOS; the tail on the
pair's axis with the clock NMOS beside it; the input pair in common centroid with a dummy at each end
(the slicer's row: dummy, M1t M2t M1 M2 | M2 M1 M2t M1t, dummy); the latch's NMOS with the buffers;
the reset devices; the latch's PMOS; the SR latch and the output inverters. Every row is
mirror-symmetric about the pair's axis, its right half drawn flipped. The core's nets (tail, di_p,
di_n, outa, outb and the buffers' xa, xb) are wired straight between the stacked rows, with no track
or spine; the latch's cross is in metal3 on either side of its NMOS row, and the di buses and the
input tracks are twisted on the axis. clkb runs on the axis through the clock rows and the tail, and
reaches the reset row on two mirrored spines just beyond the pair row. In the strongarm's extraction
outa / outb carry 5.65 / 5.63 fF and di_p / di_n 4.85 / 4.84 fF, every coupling of one matched by its
mirror's within a few percent; its input offset on the extraction is 0.06-0.27 mV. The inputs are
labelled on the bottom edge, their spines rising only to the pair's row.

Expect the drawn comparator to decide at 1 mV in 1.39 / 2.28 / 1.05 ns at tt / ss_cold / ff_hot
(0.73 / 1.28 / 0.56 ns on the schematic); the row's limit is 2.5 ns, half the evaluation phase. The
monitor's flip point with its threshold at full scale is 400-402 mV at +-400 mV of thp - thn.

The drawn monitor loads outp and outn more than its target: 21.5 fF at tt with the route, against
10 fF (the row monitor_load is pending; the design notes give the attempts).

### offset_dac

![offset_dac as drawn](offset_dac_layout.png)

Left column: the unit array, nine rows of W = 4 L = 3 fingers in one orientation, point-symmetric, so
that each bit's units, the mirror's diode Md and the start-up copy Mdx have their centroid at the
array's centre; bit 0 at the centre with the half-step stack beside it; dummies around it. Below it the
cascodes, then each bit's steering pair (drains on outp and outn one track either side of the
switches, outp and outn 9.18 / 8.95 fF, equal lengths) with its drivers on vddf. Right column: the
PMOS generator and its copies, the start-up shadow, the slope-weighted mirror and the switches (each
mirror's copies fingers of its reference's W and L, side by side), the tracking branch, the logic and
the power-down clamps; the resistors in the channel between the columns and at the right edge; the
three MIMs at the bottom right, reached on metal4.

The whole circuit simulates a second extraction of the same GDS in which parallel devices are merged
(`build/pex/offset_dac.spice`, `tools/pex_merged.tcl`): the 404 drawn devices become 117 (the
capacitances under 0.1 fF, 0.8 % of the total, left out). A merged device of M units has the kit's
mult = M: one mismatch draw with the sigma of M units' area, as the schematic's units of one bit
have. The DAC's own row simulates the same netlist.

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
- Burst: subcircuit `prbs7_burst txp txn t0=2n` sends the same bits, levels and edges for two periods
  (254 bits, to t0 + 127 ns) and then idles at 1.2 V a side. Its sources set no breakpoints after the
  burst, so a long run that needs data only at its start (`pd`, 3 us) steps freely: 24 s a corner
  against 100 s with the endless transmitter gated off.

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
into rounding; halfstep_err is the largest |halfstep_c - 0.5| over the codes. step_min_mv and step_max_mv are the
least and largest step_mv_c over the codes, and step_ratio their quotient (project rows dac_step_min,
dac_step_max and dac_step_ratio, at every corner and crossing: the two bounds, 2.07 and 3.1 mV, hold
the step's band within 1.5 over every corner, and 15 steps of 2.07 mV give the 31 mV range target).

**Offset DAC's major carry (`dac_carry`).** The same fixture at slope code 4 with 20 mismatch samples
at tt: the differential output at DAC codes 0, 15, 16 and 31 (cal_short low); carry_step is
(Vout(16) - Vout(15)) over the mean step (Vout(31) - Vout(0)) / 31, which is 1 for an exact carry.
The project rows take its sigma over the samples (dac_carry_sigma, at most 0.08) and every sample
(dac_carry, 0.8-1.2).

**Calibration (`calib`).** The whole circuit with the SAR logic in d_cosim: VDD ramps in 100 ns
(`tramp`; 10 ns in the project row offset_after_fast_ramp, at ss_cold), rst_n and cal_en rise at the
ramp's end, and cal_time_us runs from cal_en to cal_done. Then each offset is found by a binary
search of the transmitter's differential input vd, which the bench runs between comparator
decisions: 2 to 4 ns after each rising clock edge a bench integrator moves vd one step, down after a
1 (outp above outn) and up after a 0, step k being 2^-k of the first. After trim: 11 steps from 4 mV
(range +-8 mV, last step 4 uV); then cal_en falls and a reset pulse returns the logic to its middle
code with cal_short low, and before trim: 10 steps from 32 mV (range +-64 mV, last step 62.5 uV).
The offset is where the search ends; its magnitude is the figure and the signed value is printed
beside it, with the trimmed DAC code.

**Whole circuit (`top`, `tools/top.py`).** A command bench of two decks. The scan deck
(`benches/top_scan.sp`) runs the receiver as after reset at each of the eight codes: 16 bits to
settle, then one PRBS7 period, judged by `tools/eye.py` at the comparator input. The receive deck
(`benches/top.sp`) ramps VDD, calibrates at the chosen code (cal_en at the ramp's end), idles the
transmitter at zero differential until calibration ends, then sends PRBS7 through the channel with the
clock's rising edges at the scan's best sampling delay; `tools/ber.py` counts bit errors over 127
decisions (20 UI apart, so every bit of the pattern is decided once) at the best cyclic alignment.

**Start-up (`startup`).** Four transients of 3 us. In the first three VDD ramps from 0 to its
corner value in 200 ns, from 10 ns, at slope codes 7, 4 and 0; the reference current flows
throughout; logic inputs that sit high follow the supply (DAC code 16); kick and chg are high through
the ramp and fall kick_cycles and charge_cycles clock periods (10 ns) after its end, the counts that
`make rtl` writes from the RTL's constants (`build/rtl/ctrl_timing.spice`; the comparator's clock
is not run). In the fourth the supply is steady and the run starts from the operating point with pd
high (the node voltages of a long power-down: every clamp on, the reference source off); pd falls at
250 ns, the reference returns with it, and kick and chg fall pd_sync_stages plus their counts later.
A transient only, since an operating point would hide a false state. settle_us (and the codes' and
the wake-up's figures) run from the end of the ramp (or pd's fall) to the last time that any of these
leaves its band around its value at 3 us:
- within 2 %: the drop across each load, VDD - v(outp) and VDD - v(outn) (the load's current: its side
  of the pair plus the DAC's share); the supply current; vsrc (the sources' common mode, the tails'
  V_DS); the output common mode;
- within 0.43 mV: vtail and vcmfb (the gates of the mirrored and the trimmed tails), vbn (the CMFB
  OTA's tail gate), vbdac (the DAC's reference gate) and vslope (the degeneration device's gate). A
  MOS's gm/I_D is at most q/kT, 45.9 /V at -20 C, so 0.43 mV moves a current by at most 2 % at every
  corner.

Every watched signal is a node voltage or a source's current, so the bench holds once the blocks are
drawn; it read the drain currents of the CMFB OTA's tail, of the slope string's replica and of the
DAC's reference diode before (2 % bands), and at code 7 those were never the last signal. The first
landing's bench read the four tails' and the pair's drain currents in eq_core instead; those reads fail
on the extracted stage. decision_margin is first_decision_cycles periods (the RTL's count from a
cal_en raised with the reset's release to the first decision) over settle_us.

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
eq_core's vcmfb through the probes; slope code 7; pd, chg and kick low. It also prints the OTA's
operating point from node voltages (inputs, tail node, mirror node, output, headroom) and its tail
current from a supply source of its own on cmfb_ota's VDD pin (the mirror returns the whole tail
current and the local inverter draws none), and the DC loop gain. It reads no device current or
parameter, so that it holds for a drawn OTA.

**Power-down (`pd`).** A transient from the receiving state of the power bench (slope code 4, DAC
code 16, cal_short low, clock 100 MHz, PRBS7 through the channel): the transmitter sends two periods
(`prbs7_burst`, 2-129 ns) and then idles at 1.2 V, pd rises at 130 ns (1 ns edge), the clock stops low
after its 13th cycle and the reference source follows pd. An operating point with pd high would leave
vcmfb floating, so the run takes every node from where it was. The reference source and its 1 MOhm
hang on a supply source of their own, so pd_supply_ua is the receiver's own current from VDD, averaged
over 2.9-3.0 us; pd_settle_pct compares it with its average over 1.9-2.0 us. pd_vcmfb_mv, pd_iref_v
and pd_out_v (the lower output) are read at 3 us, with the clamped gates (vtail, vbn, vbdac, ibth,
VDD - vpg) and vcm_ref and vcm_s. Rows pd_supply (at most 2 uA, tt), pd_supply_all (printed at every
corner) and pd_vcmfb (at most 50 mV).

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
The deck takes the slope code as a parameter, `code` (7 unless given, as in the row); the body
comparison sweeps it with `signoff sim ... thd --at code=0,1,2,3,4,5,6,7`.

**The device's common mode (`body_cm`, body comparison only).** The THD bench's drive and conditions at
a slope code (`code`): a transient to 30 ns on a 5 ps step, then an AC run from 1 MHz to 10 GHz with
1 V of common mode at the transmitter (both sides in phase). From the transient, over 10-30 ns (four
periods of 200 MHz): the peak-to-peak swing of the source midpoint (srcp + srcn)/2 (src_mid_pp_mv), of
the body vbody (body_pp_mv) and of the device's V_DS, srcp - srcn (vds_pp_mv); V_SB of either source
terminal against the body, least and greatest (vsb_min_mv, vsb_max_mv). From the AC run, at 10 MHz,
100 MHz and 1 GHz: |midpoint|, |vbody| and |midpoint - vbody| over the input common mode (cm_mid_F,
cm_body_F, cm_vsb_F). With the body tied, vbody is the body resistor's idle end and reads 0 V.

**Eye monitor threshold (`threshold`).** The top cell for cell, the monitor's two cells on a supply
source of their own and ibth through a 0 V source; slope code 0, offset DAC at code 16. A few
operating points give the common modes and the stage's DC transfer, fitted as out0 + a x + b x^3
(x the differential input, from +-10 mV and +-0.48 V / a). An AC run at 100 MHz, through 0 V sources
between outp, outn and the slicer's inputs (the monitor's route on the slicer's side), gives the
monitor's load in reset (mon_en low) and resolved (clock held high, 50 mV at the input); monitor_load_ff
is the larger side and state. Then one transient: with the clock idle the code steps through -32..+31,
16 ns a code, and thp - thn is read at the end of each; then with the clock running and mon_en high, at
codes 31, 0 and -32 the slicer's flip point and at code 0 the data comparator's are each found as
outp - outn by a bench servo on the transmitter's input: it starts from the input that the fitted
transfer gives for thp - thn, and after each of nine decisions moves 48 mV / 2^k (output-referred)
against it, 3-8 ns after the clock edge (last step 0.19 mV). servo_margin below 0.05 means that a flip
point lay outside the search, and no threshold figure is printed. The threshold at every code is
thp - thn plus the referral error (flip point less thp - thn) interpolated in the code between the three
measured codes; `threshold_transfer.txt` in the run folder holds it (code, threshold in mV). range_mv is
the smaller of -threshold(-32) and threshold(31), step_mv the largest step between adjacent codes,
nonmonotonic the count of steps that do not rise, cmp_threshold_mv the data comparator's flip point.
monitor_power_mw is VDD times the monitor's supply current and ibth, averaged while the servo runs.

## CI and its cost

CI is stated by two figures of one clean-clone run: its wall time on an idle machine, and its CPU
time, which does not depend on the load. The specification aims at 30 minutes of wall time, and CI's
limit is 120 minutes.

A clean clone of commit d88865d (`.ci/run` wrapped in `/usr/bin/time -v`, the shared lock folder
beside it, empty HOME, 8 cores, nothing else running, 2026-12-22), the run that this datasheet
quotes, took **21 min 22 s** of wall time and **158.0 CPU-minutes** (9,353 s user and 129 s system
time over every process that `.ci/run` started); after it only documents, one pending row's
wording and the `startup` deck's reference time for a ramp other than 200 ns changed. Against the
run of commit 93def8f below it adds the row offset_after_fast_ramp, 10 `calib` runs at ss_cold that took 20.6 minutes of run time (the 20 at tt: 56.8). Its simulation
runs' own wall times, from each folder that holds a run.log or command.log, sum to 177.1 minutes
over 187 runs; the table below is the earlier run's, counted over 262 runs. A clean clone of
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

A clean clone of commit 93def8f (2026-12-21, run the same way) took **21 min 12 s** of wall time and
**145.2 CPU-minutes** (8,590 s user and 120 s system time); its runs' own wall times sum to 169.0
minutes over 262 runs. The last CI run before the output blocks were drawn (commit 0b4179d) took 24
min 39 s and 180.3 CPU-minutes. Two runs on the way are in the design notes: the first with the
three blocks drawn took 34 min 28 s and 238.5 CPU-minutes; the merged DAC's mult, its small
capacitances left out and the DAC's own row on the merged netlist brought the next to 22 min 25 s
and 156.2 CPU-minutes. `calib`'s two offset searches start 140 ns earlier than before (after the
calibration's 0.465 us, a count of cycles), a 13 % shorter transient.

In the run of commit 93def8f `smirel.toml` ran beside the project's tests (4 min 30 s on 2 workers), `crossings.toml`
and the four drawn blocks' configurations. Each run's own wall time, from its folder's files (the
deck or command written at its start, its log at its end), summed by bench over the corners and
samples:

| Bench | Runs | Sum of the runs' wall times |
|---|---|---|
| calib | 20 samples | 55.3 min |
| top | 3 corners (each with its eight scan decks side by side) | 26.7 min |
| planted faults (`smirel.toml`: 7, each its row at every corner) | | 19.3 min |
| eye | 3 | 18.3 min |
| monitor | 3 (ss_cold stops at its aperture deck) | 8.7 min |
| adapt | 3 | 7.9 min |
| dac_step in `offset_dac.toml` | 20 samples | 4.3 min |
| the controller's flow | 1 | 3.2 min |
| thd | 1 | 2.7 min |
| dac in `crossings.toml` | 5 | 2.4 min |
| model | 3 | 2.2 min |
| startup | 3 | 2.1 min |
| threshold | 3 | 2.0 min |
| every other run (dac, power, pd, psrr, dac_carry, the blocks' own rows, the crossings' other benches, DRC, LVS, extraction, logic) | | 13.9 min |
| all 262 runs | | 169.0 min |

A 2-core machine would need about 158 / 2, some 80 minutes, within CI's 120-minute limit. The
design notes record what was tried against CI's time ("CI time and the SAR's first decision", and the
drawn output blocks' section).

## Not yet shown
The body comparison runs at tt on the schematic only (its section above), and the model's long eye and
PSRR records at tt only (its offset record runs at three corners). The adaptive slope mode runs on the model only (its section above). Noise is an estimate from .noise (ngspice's devices are silent in transient). THD misses
the stretch limit at slope codes 0-2 (the row is judged at code 7). The top level between the blocks
is not drawn: its wire loads are estimates; five of the nine blocks (in_short, cmfb_ota, bias_gen,
slope_dac, eye_dac) are simulated as schematics. The drawn eye monitor loads outp and outn with
21.6 fF against its 10 fF target, and the monitor's two disagreement rows are not measured at
ss_cold, where the drawn comparators sample about 300 ps after the clock edge (both in
`signoff/pending`). The step at the DAC's
major carry has a sigma of 0.060 over `dac_carry`'s 20 seeds in this run (0.047 and 0.058 on the
dies that the same seeds drew before the output blocks were drawn) and 0.090 over the model
fixture's 20 other seeds, so its true sigma is near the 0.08 target. The power-down bench
runs with chg and kick low, as in operation. The wake-up from a long power-down misses its 0.2 us
target (0.36-0.68 us with the drawn blocks extracted, 0.33-0.59 us at the crossings; "Start-up
and power-down"), and the start-up at slope codes 0-6 is slower than at code 7 (0.18-0.46 us); both
stand in `signoff/pending`. Power-up calibration after a 10 ns supply ramp fails at ss_cold (5 of
10 dies beyond 8 mV, `signoff/pending`); ramps between 10 and 100 ns were not run; the PSRR row holds at slope code
7, and at code 0 at ss_cold a full-scale DAC code fails it (both in "Figures").
