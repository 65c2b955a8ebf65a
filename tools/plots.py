#!/usr/bin/env python3
"""Datasheet plots from the main job's runs.

Usage: python3 tools/plots.py EYE_RUN PEAKING_RUN DOC NETLIST
(NETLIST: the words for the titles, e.g. "eq_core extracted")
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye  # noqa: E402
from prbs7 import UI  # noqa: E402


def main(eye_run, peaking_run, doc, netlist):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # eye: the best code's opening over the judged PRBS7 period, folded on two UI at its delay
    results = {}
    for code in eye.CODES:
        t, v = eye.read_wave(os.path.join(eye_run, "eye_code%d.txt" % code))
        results[code] = (t, v) + eye.eye_opening(t, v, t0=2e-9, skip=127, bits=127, max_delay=2.5e-9)
    best = max(results, key=lambda code: results[code][2])
    t, v, opening, delay = results[best]
    start = 2e-9 + 127 * UI + delay - UI       # one UI before the first judged sample
    mask = (t >= start) & (t < start + 127 * UI)
    phase = ((t[mask] - start) % (2 * UI)) / UI
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(phase, v[mask] * 1e3, ",", color="tab:blue", alpha=0.5)
    ax.axvline(1.0, color="grey", lw=0.8)
    ax.set_xlabel("time (UI, 500 ps)")
    ax.set_ylabel("v(outp) - v(outn) (mV)")
    ax.set_title("Eye, comparator input, tt, %s, bench eye, code %d: %.0f mV"
                 % (netlist, best, opening * 1e3), fontsize=7.5)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "eye_tt.png"))

    # peaking: differential gain against frequency, eight codes (a missing file fails)
    fig, ax = plt.subplots(figsize=(5.8, 3.2), dpi=100)
    for code in eye.CODES:
        f, g = eye.read_wave(os.path.join(peaking_run, "peaking_code%d" % code))
        ax.semilogx(f, 20 * np.log10(np.abs(g)), label="code %d" % code)
    ax.axvline(1e9, color="grey", lw=0.8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("differential gain (dB)")
    ax.set_title("Equalizer response, slope codes 0-7, tt, %s, bench peaking" % netlist, fontsize=8)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "peaking_tt.png"))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plots.py EYE_RUN PEAKING_RUN DOC NETLIST")
    try:
        sys.exit(main(*sys.argv[1:]))
    except eye.WaveError as error:
        sys.exit("plots: %s" % error)
