#!/usr/bin/env python3
"""Vertical eye opening of the equalizer output on the PRBS7 pattern.

Usage: python3 tools/eye.py --bench eye [--dir RUN] [--t0 2e-9]
"""

import argparse
import os
import sys
import warnings

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prbs7 import PERIOD, UI, prbs7  # noqa: E402

CODES = range(8)


class WaveError(Exception):
    pass


def read_wave(path, uniform=False):
    """Read a two-column wave file (header line, then time and value).

    Fails (WaveError) on a missing, empty or garbled file, fewer than two rows,
    non-finite numbers, time that does not rise, or, with uniform=True, a time
    step that varies by more than 1 %.
    """
    if not os.path.isfile(path):
        raise WaveError("%s: missing" % path)
    with open(path) as f:
        header = f.readline()
    if not header.strip():
        raise WaveError("%s: empty" % path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")          # an empty body is judged below
            data = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float)
    except ValueError as e:
        raise WaveError("%s: garbled (%s)" % (path, e))
    if data.shape[0] < 2:
        raise WaveError("%s: fewer than two data rows" % path)
    if data.shape[1] != 2:
        raise WaveError("%s: expected two columns, got %d" % (path, data.shape[1]))
    t, v = np.ascontiguousarray(data[:, 0]), np.ascontiguousarray(data[:, 1])
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("%s: non-finite values" % path)
    dt = np.diff(t)
    if np.any(dt <= 0):
        raise WaveError("%s: time does not rise at row %d" % (path, int(np.argmax(dt <= 0)) + 3))
    if uniform and (dt.max() - dt.min()) > 0.01 * np.median(dt):
        raise WaveError("%s: time step is not uniform (%.3g to %.3g s); linearize before wrdata"
                        % (path, dt.min(), dt.max()))
    return t, v


def eye_opening(t, v, t0, skip, bits, max_delay, step=None, ui=UI):
    """Best vertical opening (V) and the delay D (s) that gives it."""
    if bits < 1:
        raise WaveError("no bits to judge")
    pattern = prbs7(PERIOD)
    k = np.arange(skip, skip + bits)
    expect = pattern[k % PERIOD].astype(bool)
    if expect.all() or not expect.any():
        raise WaveError("the judged bits hold only one value; take more bits")
    if step is None:
        step = float(np.median(np.diff(t)))
    step = max(step, 1e-13)
    delays = np.arange(0.0, max_delay + step / 2, step)
    t_bits = t0 + k * ui
    # only delays whose samples all fall inside the file
    ok = (t_bits[0] + delays >= t[0]) & (t_bits[-1] + delays <= t[-1])
    delays = delays[ok]
    if delays.size == 0:
        raise WaveError("the file (%.4g to %.4g s) does not cover bits %d..%d after t0 = %.4g s"
                        % (t[0], t[-1], skip, skip + bits - 1, t0))
    openings = np.empty(delays.size)
    for i in range(0, delays.size, 256):           # blocks of delays, one interp each
        d = delays[i:i + 256]
        s = np.interp(t_bits[None, :] + d[:, None], t, v)
        openings[i:i + 256] = (np.where(expect, s, np.inf).min(axis=1)
                               - np.where(expect, -np.inf, s).max(axis=1))
    best = int(np.argmax(openings))                # first of equal openings: least delay
    best_open, best_d = openings[best], delays[best]
    return best_open, best_d


def samples_at(t, v, t0, skip, delay, ui=UI):
    """One PRBS7 period sampled at one delay: (values, sent bits), both indexed by the bit's
    position in the pattern (0..126), from bits skip..skip+126."""
    k = np.arange(skip, skip + PERIOD)
    t_bits = t0 + k * ui + delay
    if t_bits[0] < t[0] or t_bits[-1] > t[-1]:
        raise WaveError("the file (%.4g to %.4g s) does not cover bits %d..%d at delay %.4g s"
                        % (t[0], t[-1], skip, skip + PERIOD - 1, delay))
    position = k % PERIOD
    values = np.empty(PERIOD)
    values[position] = np.interp(t_bits, t, v)
    return values, prbs7(PERIOD).astype(bool)


def edges_at(t, v, t0, skip, delay, ui=UI):
    """Eye edges at one delay over one period: (inner edge of the ones, inner edge of the
    zeros, mean of the ones, mean of the zeros), in V. The opening is the first less the second."""
    values, sent = samples_at(t, v, t0, skip, delay, ui)
    ones, zeros = values[sent], values[~sent]
    return float(ones.min()), float(zeros.max()), float(ones.mean()), float(zeros.mean())


def main(argv=None):
    ap = argparse.ArgumentParser(description="PRBS7 eye opening for each slope code")
    ap.add_argument("--bench", default="eye", help="bench name (file prefix BENCH_code{N}.txt)")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--t0", type=float, default=2e-9, help="time of bit 0 at the transmitter (s)")
    ap.add_argument("--ui", type=float, default=UI, help="unit interval (s)")
    ap.add_argument("--skip-bits", type=int, default=PERIOD, help="bits left to settle")
    ap.add_argument("--bits", type=int, default=PERIOD, help="bits judged (one PRBS7 period)")
    ap.add_argument("--max-delay", type=float, default=2.5e-9,
                    help="largest delay from the transmitter to the sample searched (s)")
    ap.add_argument("--step", type=float, default=None, help="delay step (s; default: file step)")
    args = ap.parse_args(argv)
    if not args.dir:
        print("eye: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    results = {}
    try:
        for code in CODES:
            path = os.path.join(args.dir, "%s_code%d.txt" % (args.bench, code))
            t, v = read_wave(path)
            results[code] = eye_opening(t, v, args.t0, args.skip_bits, args.bits,
                                        args.max_delay, args.step, args.ui)
    except WaveError as e:
        print("eye: %s" % e, file=sys.stderr)
        return 1
    for code in CODES:
        opening, d = results[code]
        print("* code %d: best sample at t0 + k UI + %.1f ps" % (code, d * 1e12))
        print("eye_code%d_mv = %.3f" % (code, opening * 1e3))
    best = max(CODES, key=lambda c: results[c][0])
    print("eye_mv = %.3f" % (results[best][0] * 1e3))
    print("best_code = %d" % best)
    return 0


if __name__ == "__main__":
    sys.exit(main())
