# Smirel: a self-calibrating receive equalizer for a 2 Gb/s die-to-die link (SKY130)

Smirel is a continuous-time linear equalizer (CTLE) for the receive end of a 2 Gb/s die-to-die link on
an accelerator chip, in SKY130 (1.71-1.89 V, -20 to 105 C, input common mode 1.2 V). One
resistor-loaded NMOS pair with RC source degeneration peaks at 1 GHz; the degeneration resistor is an
`nfet_01v8` in triode inside a deep n-well tied to VDD, its isolated p-well body returned to ground
through a 10 kOhm `res_high_po`, so that above a few hundred megahertz the body follows the channel
(less junction loading, a more linear resistance at large swing). A 3-bit slope code sets that
device's gate voltage and with it the peaking. At power-up a successive-approximation loop in
SystemVerilog shorts the inputs and trims the offset of stage and comparator with a 5-bit current DAC,
deciding with a StrongARM comparator clocked at 100 MHz.

## Block diagram

```
 TX (PRBS7, 50 ohm a side) -> lumped channel (8 dB at 1 GHz) -> inp, inn
                                                                  |
   +--[in_short]<-cal_short                                       v
   |                 +---------------------------[eq_core]---------------- outp, outn --+--> [strongarm] --> cmp
   |                 |  pair, R_L loads, per-side tails (mirrored + CMFB-trimmed),        |        ^ clk 100 MHz
   |                 |  C_s || R_fix || isolated nfet in a deep n-well (body: 10 kOhm)    |        |
   |            vtail| vcmfb ^        vslope ^      | vcm_s   | vsrc                    +<-- [offset_dac] <-- dac[4:0],
   |                 |       |               |      v         v                                   ^        slope, cal_short
   |  iref -->  [bias_gen]  [cmfb_ota] <--vcm_ref  [slope_dac] <-- slope[2:0]                     | vbdac
   |              vtail vbn vcm_ref ibstr vbdac --------------------------------------------------+
   +------------------------------ [sar_cal] (SystemVerilog): clk rst_n cal_en cmp -> dac[4:0] cal_short cal_done
```

Leaf cells are xschem schematics (`cells/NAME/NAME.sch`, netlisted by `make netlists`); the level above
is hand-written SPICE (`spice/smirel.spice`); the logic is `rtl/sar_cal.sv`, run inside ngspice by
d_cosim with Icarus (`benches/sar_cosim.spice`). Benches are plain ngspice decks in `benches/`.

## Results

All figures below come from one run of `.ci/run` (`make test`, which runs
`signoff run signoff/smirel.toml -j 8`) on a clean clone, 2026-12-20, 8 cores: every analog block as
**schematic** transistors (xschem netlists, the kit's models, estimated wire loads), the SAR logic in
d_cosim where the bench needs it. No figure here comes from an extracted layout or from a model yet: the
layout of eq_core and the Python model are not built (see `signoff/pending`). Bench decks are
`benches/NAME.sp`; corners: tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors
high), ff_hot (ff, 1.89 V, 105 C, low). Rows with samples run 20 fixed-seed mismatch samples at tt.
The last line of that run: `SIGNOFF OPEN` (every failure is on the pending list).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Peaking at code 7 (1 GHz over 20 MHz) | >= 6 dB | 11.03 | 12.18 | 9.65 | peaking | schematic (extracted: pending) |
| Peaking span over the 8 codes | >= 3 dB | 10.19 | 11.58 | 8.00 | peaking | schematic (extracted: pending) |
| Vertical eye at the comparator input, PRBS7, best code | >= 100 mV | 585 (code 4) | 708 (code 5) | 466 (code 2) | eye | schematic |
| Offset after calibration, worst of 20 seeds | <= 3 mV | 1.56 (0.16-1.56) | - | - | calib | schematic |
| Calibration time, worst of 20 seeds | <= 1 us | 0.535 | - | - | calib | schematic |
| Offset before trim (printed) | - | 0.42-19.6 mV | - | - | calib | schematic |
| DAC range, input-referred, least side and code | >= 30 mV | 49.8 | 37.3 | 53.3 | dac | schematic |
| PSRR 10-500 MHz, DAC 0/16/31, worst of 20 seeds | >= 30 dB | 40.2 | - | - | psrr | schematic (extracted: pending) |
| CMFB phase margin | >= 55 deg | 83.0 | 81.6 | 85.0 | cmfb | schematic |
| Bias start-up after the supply ramp | <= 1 us | 0.193 | 0.263 | 0.127 | startup | schematic |
| Supply power | <= 7 mW | 4.33 | - | - | power | schematic |
| Whole circuit, bit errors over 127 decisions (tt row) | 0 | 0 | - | - | top | schematic + SAR in d_cosim |
| Whole circuit, bit errors over 127 decisions (every corner) | 0 | 0 | 0 | 0 | top | schematic + SAR in d_cosim |
| THD, 500 mVppd 200 MHz, code 7 (stretch) | <= -35 dBc | -44.0 | - | - | thd | schematic |
| Input noise to 1 GHz, code 7, estimated from .noise (stretch) | <= 0.5 mV | 0.216 | - | - | noise | schematic |
| Model peaking against the extracted stage | <= 0.5 dB | pending | pending | pending | model (not built) | - |
| Logic bench failures / reset unknowns / route violations / slacks | 0 / 0 / 0 / >= 0 | pending | - | - | logic, reset, flow (not built) | - |

Also printed by the same run: the input short's on-resistance 922 / 1299 / 602 ohm (tt / ss_cold /
ff_hot, `top`), trimmed DAC code 15 at every corner (`top`), eye at every code (`eye`). The selected
slope code of the `top` and `calib` benches is 4, the best eye at tt; at ss_cold and ff_hot the
best eye is at codes 5 and 2, and `top` still receives every bit at code 4.

The datasheet (`doc/datasheet.md`) gives the interface and the figures by code. The plots
`doc/eye_tt.png` and `doc/peaking_tt.png` are made by `make` (`tools/plots.py` from the
`eye` and `peaking` benches at tt, schematic).

## Departures from the first plan

- `offset_dac` has one port more than the plan's table, `cal_short`, which steers its half-step unit
  (I_u/2) into outn during the search and into outp after it: the keep/clear search then rounds, and the
  residual is at most half a step. The SAR's "half-step rounding" is the fall of cal_short.
- `in_short` is a transmission gate, not an LVT NMOS alone: at 1.2 V input common mode an NMOS sees
  0.51 V of V_GS at 1.71 V, and an LVT device alone measured ~250 kOhm for W = 10 um at ss_cold. The LVT
  NMOS stays in its isolated p-well; a PMOS in its own n-well carries the on-resistance; both wells are
  held at the input common mode through 200 kOhm.
- The SAR reads cmp without a synchroniser (the comparator is clocked by the same clock and settles a
  cycle before the edge that reads it): 4 cycles a bit, 53-54 cycles in all.
- The offset DAC's input-referred step is 2.5-5.0 mV over codes and corners (`dac`, schematic) against
  the plan's 2.4 mV target: a range of >= 36 mV at ss_cold sets I_u, and K/gm moves 1.5x over corners.
  The rounding keeps the residual within half a step (limit 3 mV; 1.56 mV worst of 20 seeds at tt).

Design failures met on the way, with their causes and fixes, are in `doc/design-notes.md`; each
finding of the design review, with its severity and the run that covers it, in `doc/design_review.rst`.

## Set-up and use

Two commands do all the set-up on a fresh machine (with the tools listed below on PATH):

    make          # the main job: Python packages, build, peaking, eye and the whole circuit at tt, plots
    make test     # what CI runs: build, the project's own tests, `signoff run signoff/smirel.toml`, pending list

Both start with `make deps`, which installs the Python packages that the project imports (numpy,
pytest, matplotlib) with pip; `.ci/run` runs it too, so the list lives in the Makefile alone. Each
long step prints a line (`== main 2/4: ...`) before it starts: `signoff` prints its figures only when
a call ends, so `make` runs the main job's benches one call at a time.

Tools the project needs: ngspice 45 (with XSPICE d_cosim and Icarus' ivlng), xschem, Icarus Verilog,
the SKY130 kit under `$PDK_ROOT`, Python 3 with pip, and **`signoff`**, the project's sign-off command
(`signoff help`). `signoff run` prints a last line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists every row not met and every
part not built yet, with its reason.

While designing, run one bench at one corner:

    make netlists rtl
    signoff sim signoff/smirel.toml peaking --corner tt

## Layout of the repository

| Folder | What |
|---|---|
| `cells/` | the seven leaf cells, xschem schematics and symbols |
| `spice/smirel.spice` | the top level, hand-written |
| `rtl/sar_cal.sv` | the calibration logic |
| `benches/` | ngspice benches, the channel, the PRBS7 transmitter (generated by `tools/prbs7.py`), the logic's d_cosim wrapper |
| `tools/` | the project's own measurements (eye, THD, bit errors), the PRBS7 generator, plots |
| `tests/` | tests of the measurements and of the channel (`pytest`); `tests/cases/`: inputs the project writes |
| `signoff/` | sign-off configuration, the locked limits' copies, the pending list |
| `doc/` | review table, design notes, plots |
