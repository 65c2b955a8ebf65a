#!/usr/bin/env python3
"""Total harmonic distortion of the equalizer output for a sine input.

Usage: python3 tools/thd.py --bench thd [--dir RUN] [--f0 200e6] [--skip 10e-9]
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eye import WaveError, read_wave  # noqa: E402

HARMONICS = range(2, 10)
MIN_PERIODS = 10
MIN_SAMPLES = 40      # a period: harmonics up to 19 keep their own bins, none folds onto 2-9


def thd(t, v, f0, skip):
    """(thd_dbc, fundamental peak amplitude, periods used) of the record's tail."""
    if f0 <= 0:
        raise WaveError("f0 must be positive")
    period = 1.0 / f0
    dt = float(np.median(np.diff(t)))
    start = max(skip, t[0])
    n_per = int(np.floor((t[-1] - start) / period * (1 + 1e-9)))
    if n_per < MIN_PERIODS:
        raise WaveError("only %d whole periods of %.4g Hz after %.4g s (need %d)"
                        % (max(n_per, 0), f0, start, MIN_PERIODS))
    spp = period / dt                         # samples per period
    spp_int = int(round(spp))
    if spp_int < MIN_SAMPLES:
        raise WaveError("time step %.3g s too coarse: %.1f samples a period of %.4g Hz (need %d)"
                        % (dt, spp, f0, MIN_SAMPLES))
    # the last n_per whole periods, resampled onto a whole number of samples a period if needed
    n = n_per * spp_int
    t_win = t[-1] - n_per * period + (np.arange(n) + 1) * (period / spp_int)   # ends at t[-1]
    if abs(spp - spp_int) < 1e-6 * spp:
        # whole samples per period: take the record's own last n samples
        i0 = len(t) - n
        if i0 < 0 or abs(t[i0] - t_win[0]) > 0.01 * dt:
            x = np.interp(t_win, t, v)
        else:
            x = v[i0:]
    else:
        x = np.interp(t_win, t, v)
    # rectangular window on whole periods: harmonic h sits in bin h * n_per
    spec = np.fft.rfft(x) / n
    amp = 2 * np.abs(spec)
    a1 = amp[n_per]
    if a1 <= 0:
        raise WaveError("no fundamental at %.4g Hz" % f0)
    harm = np.array([amp[h * n_per] for h in HARMONICS])
    return 20 * np.log10(np.sqrt(np.sum(harm ** 2)) / a1), a1, n_per


def main(argv=None):
    ap = argparse.ArgumentParser(description="THD of a sine record")
    ap.add_argument("--bench", default="thd", help="bench name (file BENCH_wave.txt)")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                    help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--f0", type=float, default=200e6, help="fundamental (Hz)")
    ap.add_argument("--skip", type=float, default=10e-9, help="settling time left out (s)")
    args = ap.parse_args(argv)
    if not args.dir:
        print("thd: no run folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    path = os.path.join(args.dir, "%s_wave.txt" % args.bench)
    try:
        t, v = read_wave(path, uniform=True)
        thd_dbc, a1, n_per = thd(t, v, args.f0, args.skip)
    except WaveError as e:
        print("thd: %s" % e, file=sys.stderr)
        return 1
    print("* %d periods of %.4g Hz ending at %.4g s" % (n_per, args.f0, t[-1]))
    print("thd_dbc = %.3f" % thd_dbc)
    print("fund_mv = %.3f" % (a1 * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
