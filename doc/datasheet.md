# Smirel datasheet

Self-calibrating receive equalizer (CTLE) for a 2 Gb/s die-to-die link, SKY130 (sky130A).
Every figure names its run; all come from schematic transistor netlists (xschem netlists with the
kit's models and estimated wire loads) in one `signoff run signoff/smirel.toml` (`.ci/run` on a clean
clone, 2026-12-20). None comes from an extracted layout or from the model yet: both are pending.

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

Calibration logic `sar_cal`: clk rst_n cal_en cmp -> dac[4:0] cal_short cal_done. On every rising
edge of cal_en: dac = 10000, inputs shorted, 32 cycles of settling, five bits each with one settling
cycle and a majority of three decisions, then the short opens (the DAC's half-step unit moves to the
other side, rounding the search) and cal_done rises: 53-54 cycles. The transmitter must idle at zero
differential during calibration.

## Figures

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Peaking at code 7, 1 GHz over 20 MHz | >= 6 dB | 11.03 dB | 12.18 dB | 9.65 dB | peaking |
| Peaking span, codes 0-7 | >= 3 dB | 10.19 dB | 11.58 dB | 8.00 dB | peaking |
| Eye at the comparator input, best code | >= 100 mV | 585 mV (4) | 708 mV (5) | 466 mV (2) | eye |
| Offset after calibration, 20 seeds, code 4 | <= 3 mV | 1.56 mV worst | | | calib |
| Offset before trim, 20 seeds | printed | 0.42-19.6 mV | | | calib |
| Calibration time | <= 1 us | 0.535 us | | | calib, top |
| DAC range, input-referred | >= 30 mV | 49.8 mV | 37.3 mV | 53.3 mV | dac |
| PSRR 10-500 MHz, 20 seeds, DAC 0/16/31 | >= 30 dB | 40.2 dB | | | psrr |
| CMFB phase margin | >= 55 deg | 83.0 deg | 81.6 deg | 85.0 deg | cmfb |
| Bias start-up after the supply ramp | <= 1 us | 0.193 us | 0.263 us | 0.127 us | startup |
| Supply power (clock and data running) | <= 7 mW | 4.33 mW | | | power |
| Bit errors, whole circuit, 127 decisions | 0 | 0 | 0 | 0 | top |
| THD, 500 mVppd at 200 MHz, code 7 (stretch) | <= -35 dBc | -44.0 dBc | | | thd |
| Input noise to 1 GHz, code 7, from .noise (stretch) | <= 0.5 mV | 0.216 mV | | | noise |
| Input short on-resistance | (design 2 kOhm) | 922 ohm | 1299 ohm | 602 ohm | top |

By code at tt (`peaking`, schematic):

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Peaking, dB | 0.84 | 1.38 | 2.19 | 3.21 | 4.65 | 6.45 | 8.65 | 11.03 |
| Gain at 20 MHz | 2.55 | 2.41 | 2.22 | 2.00 | 1.74 | 1.45 | 1.15 | 0.89 |
| K = gm R_L / gain | 1.94 | 2.06 | 2.23 | 2.47 | 2.85 | 3.42 | 4.29 | 5.54 |

![Equalizer response at tt](peaking_tt.png)

![Eye at the comparator input at tt](eye_tt.png)

Both plots: `make` (`tools/plots.py` from the `eye` and `peaking` benches at tt, schematic).

## Not yet shown
The extracted stage (layout of eq_core), the Python model and its agreement with the extracted stage,
the logic's self-checking bench, its reset test and its OpenROAD flow, and the planted faults: each
stands in `signoff/pending`. Noise is an estimate from .noise (transient devices are silent in ngspice).
