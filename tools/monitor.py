#!/usr/bin/env python3
"""Monitor bench: the eye monitor's decisions inside and outside the eye that it measures.

signoff's command bench `monitor` (run in the project's root; $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set). Prints the eye's edges, the probes' thresholds and their counts; exits
non-zero when a deck, a simulation, the eye reading, the transfer or a count fails.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from ber import decisions_from_wave  # noqa: E402
from eye import WaveError, edges_at, eye_opening, read_wave  # noqa: E402
from prbs7 import PERIOD, UI  # noqa: E402
from top import (ROOT, BenchError, bench_args, expand_deck,  # noqa: E402
                 finish_ngspice, run_ngspice, run_ngspice_all, start_ngspice)

SLOPE_CODE = 4                      # the monitor's fixed slope code (tt's choice)
CODES = range(-32, 32)              # signed threshold codes
INSIDE_STEPS = 3                    # probe this many steps inside each edge

THRESHOLD_DECK = "benches/threshold.sp"
TRANSFER_FILE = "threshold_transfer.txt"

EYE_DECK = "benches/monitor_eye.sp"
EYE_FILE = "monitor_eye"
EYE_T0 = 2e-9
EYE_SKIP = 16
MAX_DELAY = 2.5e-9

APERTURE_DECK = "benches/aperture.sp"
APERTURE_PARAM = re.compile(r"^\.param vcm=\S+\s*$")
APERTURE_X0 = -120e-12              # ramp's zero crossing after edge 0, and its step an edge
APERTURE_DX = 10e-12
APERTURE_EDGES = 43

PROBE_DECK = "benches/monitor.sp"
PROBE_PARAM = re.compile(r"^\.param slope_code=\S+ ua=\S+ ub=\S+ t0rx=\S+\s*$")
T_FIRST = (105.05e-9, 435.05e-9)    # first decision's rising clock edge of each probe
DECISIONS = 30                      # decisions a probe
EDGE_UI = 40                        # whole UI from the pattern's start to the first decision
PERIOD_CLK = 10e-9
CLOCK_EDGE0 = 5.05e-9               # the decks' first rising clock edge (50 %)


def read_transfer(path):
    """{signed code: threshold in V} from a header line and rows `code threshold_mv`; every code
    of -32..31 once, finite. BenchError otherwise."""
    if not os.path.isfile(path):
        raise BenchError("%s: missing" % path)
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise BenchError("%s: no rows" % path)
    transfer = {}
    for ln in lines[1:]:
        parts = ln.split()
        try:
            code, mv = float(parts[0]), float(parts[1])
        except (IndexError, ValueError):
            raise BenchError("%s: unparsed row '%s'" % (path, ln))
        if len(parts) != 2 or code != round(code) or not np.isfinite(mv):
            raise BenchError("%s: unparsed row '%s'" % (path, ln))
        if int(code) in transfer:
            raise BenchError("%s: code %d twice" % (path, int(code)))
        transfer[int(code)] = mv * 1e-3
    if sorted(transfer) != list(CODES):
        raise BenchError("%s: codes %s, not -32..31" % (path, sorted(transfer)[:3]))
    return transfer


def probe_codes(transfer, top, bottom, ones_mean, zeros_mean, inside=INSIDE_STEPS):
    """Signed codes of the four probes: (inside the upper edge, on the ones' rail, inside the
    lower edge, on the zeros' rail). Inside: `inside` steps in from the last code whose threshold
    is within the eye at that edge. BenchError when an edge or a probe is out of the range."""
    below_top = [c for c in CODES if transfer[c] <= top]
    above_bottom = [c for c in CODES if transfer[c] >= bottom]
    if not below_top or not above_bottom:
        raise BenchError("an eye edge (%.1f / %.1f mV) lies beyond the threshold range"
                         % (top * 1e3, bottom * 1e3))
    top_inside = max(below_top) - inside
    bottom_inside = min(above_bottom) + inside
    if top_inside not in transfer or bottom_inside not in transfer:
        raise BenchError("a probe %d steps inside an edge lies beyond the threshold range" % inside)
    top_rail = min(CODES, key=lambda c: (abs(transfer[c] - ones_mean), c))
    bottom_rail = min(CODES, key=lambda c: (abs(transfer[c] - zeros_mean), c))
    return top_inside, top_rail, bottom_inside, bottom_rail


def unsigned(code):
    if code not in CODES:
        raise BenchError("threshold code %d outside -32..31" % code)
    return code % 64


def aperture_from(decisions, x0=APERTURE_X0, dx=APERTURE_DX):
    """The sampling instant after the clock edge's 50 % point, from decisions on a ramp that
    crosses zero x0 + k dx after edge k: ones while the instant lies after the crossing, then
    zeros. BenchError on an undecided level or anything but one turn from ones to zeros."""
    d = np.asarray(decisions)
    if np.any(d < 0):
        raise BenchError("an undecided level in the aperture deck")
    turns = np.flatnonzero(np.diff(d) != 0)
    if len(turns) != 1 or d[0] != 1 or d[-1] != 0:
        raise BenchError("the aperture deck's decisions %s do not turn once from 1 to 0"
                         % "".join(str(int(x)) for x in d))
    return x0 + dx * (turns[0] + 0.5)


def probe_t0(delay, aperture=0.0, t_first=T_FIRST[0], edge_ui=EDGE_UI, ui=UI):
    """The pattern's start so that the comparators sample the first probe at delay D: their
    sampling instant lies `aperture` after the clock edge's 50 % point."""
    if not 0 <= delay <= MAX_DELAY:
        raise BenchError("sampling delay %.4g s outside 0..%.4g s" % (delay, MAX_DELAY))
    if not 0 <= aperture <= 0.5 * UI:
        raise BenchError("aperture %.4g s outside 0..%.4g s" % (aperture, 0.5 * UI))
    return t_first - edge_ui * ui - delay + aperture


def probe_line(slope_code, code_a, code_b, t0):
    return ".param slope_code=%d ua=%d ub=%d t0rx=%.6gn" % (
        slope_code, unsigned(code_a), unsigned(code_b), t0 * 1e9)


def count_probes(cmp_wave, mon_wave, vdd, t_first=T_FIRST, count=DECISIONS, period=PERIOD_CLK):
    """For each probe: (decisions with cmp = 1 and mon = 0, decisions with cmp = 0 and mon = 1).
    WaveError on an undecided level or a data comparator that never changes."""
    out = []
    for t1 in t_first:
        c = decisions_from_wave(*cmp_wave, t1, period, count, vdd)
        m = decisions_from_wave(*mon_wave, t1, period, count, vdd)
        if np.any(c < 0) or np.any(m < 0):
            raise WaveError("an undecided comparator level in the probe from %.4g s" % t1)
        if np.all(c == c[0]):
            raise WaveError("cmp never changes in the probe from %.4g s" % t1)
        out.append((int(np.sum((c == 1) & (m == 0))), int(np.sum((c == 0) & (m == 1)))))
    return out


def main(argv=None):
    args = bench_args("monitor", "eye monitor: counts inside and outside the measured eye", argv)
    if args is None:
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        # 1: the threshold transfer beside the eye at the monitor's code, then the aperture at
        # the eye's common mode
        threshold = start_ngspice(expand_deck(os.path.join(ROOT, THRESHOLD_DECK), args.header,
                                              args.netlist), "threshold", args.dir,
                                  ("cmp_threshold_mv",))
        try:
            out_cm = run_ngspice(expand_deck(os.path.join(ROOT, EYE_DECK), args.header,
                                             args.netlist), "monitor_eye", args.dir,
                                 ("out_cm_v",))["out_cm_v"]
            run_ngspice(expand_deck(os.path.join(ROOT, APERTURE_DECK), args.header, args.netlist,
                                    param_line=".param vcm=%.4f" % out_cm,
                                    param_pattern=APERTURE_PARAM), "aperture", args.dir)
        finally:
            finish_ngspice([threshold])
        apertures = []
        for name in ("aperture_cmp", "aperture_mon"):
            t, v = read_wave(os.path.join(args.dir, name))
            apertures.append(aperture_from(decisions_from_wave(t, v, CLOCK_EDGE0, PERIOD_CLK,
                                                               APERTURE_EDGES, vdd)))
        aperture = float(np.mean(apertures))
        print("aperture_cmp_ps = %.1f" % (apertures[0] * 1e12))
        print("aperture_mon_ps = %.1f" % (apertures[1] * 1e12))
        transfer = read_transfer(os.path.join(args.dir, TRANSFER_FILE))
        t, v = read_wave(os.path.join(args.dir, EYE_FILE), uniform=True)
        opening, delay = eye_opening(t, v, EYE_T0, EYE_SKIP, PERIOD, MAX_DELAY)
        top, bottom, ones_mean, zeros_mean = edges_at(t, v, EYE_T0, EYE_SKIP, delay)
        print("eye_mv = %.3f" % (opening * 1e3))
        print("sample_delay_ps = %.1f" % (delay * 1e12))
        print("edge_top_mv = %.3f" % (top * 1e3))
        print("edge_bottom_mv = %.3f" % (bottom * 1e3))
        codes = probe_codes(transfer, top, bottom, ones_mean, zeros_mean)
        names = ("top_inside", "top_rail", "bottom_inside", "bottom_rail")
        for name, code in zip(names, codes):
            print("%s_code = %d" % (name, code))
            print("%s_mv = %.3f" % (name, transfer[code] * 1e3))

        # 2: the probes, upper edge and lower edge side by side
        t0 = probe_t0(delay, aperture)
        jobs = []
        for side, (a, b) in (("upper", codes[:2]), ("lower", codes[2:])):
            folder = os.path.join(args.dir, side)
            os.makedirs(folder, exist_ok=True)
            jobs.append((expand_deck(os.path.join(ROOT, PROBE_DECK), args.header, args.netlist,
                                     param_line=probe_line(SLOPE_CODE, a, b, t0),
                                     param_pattern=PROBE_PARAM), "monitor", folder, ()))
        run_ngspice_all(jobs)
        counts = {}
        for side, folder in (("upper", jobs[0][2]), ("lower", jobs[1][2])):
            cmp_wave = read_wave(os.path.join(folder, "monitor_cmp"))
            mon_wave = read_wave(os.path.join(folder, "monitor_mon"))
            counts[side] = count_probes(cmp_wave, mon_wave, vdd)
    except (BenchError, WaveError) as e:
        print("monitor: %s" % e, file=sys.stderr)
        return 1

    # upper edge: cmp = 1 and mon = 0; lower edge: cmp = 0 and mon = 1
    top_inside, top_rail = counts["upper"][0][0], counts["upper"][1][0]
    bottom_inside, bottom_rail = counts["lower"][0][1], counts["lower"][1][1]
    print("count_top_inside = %d" % top_inside)
    print("count_top_rail = %d" % top_rail)
    print("count_bottom_inside = %d" % bottom_inside)
    print("count_bottom_rail = %d" % bottom_rail)
    print("decisions = %d" % DECISIONS)
    print("inside_count = %d" % (top_inside + bottom_inside))
    print("rail_count = %d" % min(top_rail, bottom_rail))
    return 0


if __name__ == "__main__":
    sys.exit(main())
