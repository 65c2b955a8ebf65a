#!/usr/bin/env python3
"""Adapt bench: the adaptive slope logic's choice on the transistor front end's outputs.

signoff's command bench `adapt` (run in the project's root; $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set). The front end and the monitor's threshold transfer are simulated; the
logic runs in Icarus with both comparators modelled by that transfer, so the choice is a model
figure with transistor inputs. Prints each code's eye at the bench's clock phase, the adapted
code, eye_steps, the adaptation time and the eye ratio; exits non-zero when a deck, a simulation,
a reading or the logic's run fails.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eye import WaveError, read_wave, samples_at  # noqa: E402
from monitor import CODES as THRESHOLD_CODES  # noqa: E402
from monitor import THRESHOLD_DECK, TRANSFER_FILE, read_transfer  # noqa: E402
from prbs7 import PERIOD, UI  # noqa: E402
import rtl_bench  # noqa: E402
from top import (ROOT, SCAN_DECK, SCAN_FILE, SCAN_SKIP, SCAN_T0,  # noqa: E402
                 BenchError, bench_args, expand_deck, run_ngspice_all)

CODES = range(8)
SLOPE_IN = 4                        # the fixed code the logic starts from
CLOCK_EDGE = 5.05e-9                # the scan deck's first rising clock edge (50 %)
MAX_DELAY = 2.5e-9
CLOCK_HZ = 100e6


def phase_delays(edge=CLOCK_EDGE, t0=SCAN_T0, ui=UI, max_delay=MAX_DELAY):
    """Delays after a bit's start at which the bench's clock edges fall: one phase, every whole
    UI of latency up to max_delay."""
    phase = (edge - t0) % ui
    return [phase + j * ui for j in range(int((max_delay - phase) / ui) + 1)]


def eye_at_phase(t, v, delays, t0=SCAN_T0, skip=SCAN_SKIP):
    """(opening V, delay, samples in time order over one period) at the latency with the widest
    opening, the bits labelled by the pattern sent."""
    best = None
    for d in delays:
        values, sent = samples_at(t, v, t0, skip, d)
        opening = float(values[sent].min() - values[~sent].max())
        if best is None or opening > best[0]:
            k = np.arange(skip, skip + PERIOD)
            in_time = np.interp(t0 + k * UI + d, t, v)
            best = (opening, d, in_time)
    return best


def write_inputs(folder, samples, transfer, cmp_threshold):
    """samples.txt (a line a code, 127 values in mV in time order) and thresholds.txt (the data
    comparator's threshold in mV, then `code mV` for each monitor code)."""
    with open(os.path.join(folder, "samples.txt"), "w") as f:
        for code in CODES:
            f.write(" ".join("%.4f" % (x * 1e3) for x in samples[code]) + "\n")
    with open(os.path.join(folder, "thresholds.txt"), "w") as f:
        f.write("%.4f\n" % (cmp_threshold * 1e3))
        for code in THRESHOLD_CODES:
            f.write("%d %.4f\n" % (code, transfer[code] * 1e3))


def main(argv=None):
    args = bench_args("adapt", "adaptive slope: the logic's choice on the front end's outputs", argv)
    if args is None:
        return 1
    try:
        # 1: the threshold transfer and the eight codes' outputs, side by side
        figs = run_ngspice_all([
            (expand_deck(os.path.join(ROOT, THRESHOLD_DECK), args.header, args.netlist),
             "threshold", args.dir, ("cmp_threshold_mv",)),
            (expand_deck(os.path.join(ROOT, SCAN_DECK), args.header, args.netlist),
             "top_scan", args.dir, ())])
        transfer = read_transfer(os.path.join(args.dir, TRANSFER_FILE))
        cmp_threshold = figs[0]["cmp_threshold_mv"] * 1e-3

        # 2: each code at the bench's clock phase
        delays = phase_delays()
        eyes, samples = {}, {}
        for code in CODES:
            t, v = read_wave(os.path.join(args.dir, SCAN_FILE % code), uniform=True)
            opening, delay, samples[code] = eye_at_phase(t, v, delays)
            eyes[code] = opening
            print("* code %d at the clock's phase: latency %.1f ps" % (code, delay * 1e12))
            print("eye_phase_code%d_mv = %.3f" % (code, opening * 1e3))
        best = max(CODES, key=lambda c: (eyes[c], -c))
        if not eyes[best] > 0:
            raise BenchError("every eye at the clock's phase is closed")

        # 3: the logic in Icarus
        write_inputs(args.dir, samples, transfer, cmp_threshold)
        drive = rtl_bench.run_adapt(os.path.join(args.dir, "samples.txt"),
                                    os.path.join(args.dir, "thresholds.txt"), SLOPE_IN,
                                    workdir=os.path.join(args.dir, "logic"))
        if drive["adapted_code"] not in CODES:
            raise BenchError("adapted code %d is not a slope code" % drive["adapted_code"])
    except (BenchError, WaveError, rtl_bench.BenchError) as e:
        print("adapt: %s" % e, file=sys.stderr)
        return 1

    code = drive["adapted_code"]
    step = (transfer[max(THRESHOLD_CODES)] - transfer[min(THRESHOLD_CODES)]) / (len(THRESHOLD_CODES) - 1)
    print("* a model figure with transistor inputs: the logic in Icarus, comparators modelled by "
          "the threshold transfer simulated in this run")
    print("best_code_at_phase = %d" % best)
    print("adapted_code = %d" % code)
    print("eye_steps = %d" % drive["eye_steps"])
    print("eye_steps_mv = %.2f" % (drive["eye_steps"] * step * 1e3))
    print("adapt_cycles = %d" % drive["adapt_cycles"])
    print("adapt_time_us = %.3f" % (drive["adapt_cycles"] / CLOCK_HZ * 1e6))
    print("eye_ratio = %.4f" % (eyes[code] / eyes[best]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
