#!/usr/bin/env python3
"""Adaptive slope on the model over channels of 6-12 dB."""

import argparse
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import slope_adapt as sa  # noqa: E402
import smirel_model as sm  # noqa: E402
from model_records import load_params  # noqa: E402

SEED = 20261222
TARGET_RATIO = 0.95             # eye at the adapted code over the best code's, same phase


def parse_pairs(words, what):
    """{corner: float} from ['tt=13.5', ...]."""
    out = {}
    for w in words:
        name, sep, value = w.partition("=")
        try:
            out[name] = float(value) if sep else float("nan")
        except ValueError:
            out[name] = float("nan")
        if not name or not math.isfinite(out[name]):
            raise sm.ModelError("%s: %r is not CORNER=NUMBER" % (what, w))
    return out


def channel_family(losses):
    """{loss: (ladder, route length factor)} from benches/channel.spice."""
    base = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    return {loss: sm.channel_of_loss(base, loss) for loss in losses}


def code_samples(st, c_in, ladder, bits, spu, phase_code):
    """Each code's output at one fixed clock phase, one value a bit position: the delay that
    gives phase_code its widest eye. Also each code's eye at its own best phase."""
    nb = len(bits)
    waves = [sm.received_wave(bits, lambda f, c=c: sm.channel_h(ladder, f, sm.R_TX, c_in)
                              * st.h(2j * np.pi * f, c), spu) for c in sa.CODES]
    own = [sm.eye_at(y, bits, spu) for y in waves]
    lat, phase = own[phase_code]["latency"], own[phase_code]["phase"]
    rows = (np.arange(nb) + lat) % nb
    samples = [y.reshape(nb, spu)[rows, phase] for y in waves]
    delay = (lat + phase / spu) * sm.UI
    return samples, [e["eye"] for e in own], delay


def eye_of(samples, bits):
    """Vertical opening at the phase: least '1' sample less the largest '0' sample."""
    return float(samples[bits > 0].min() - samples[bits == 0].max())


def widest(eyes):
    """The code of the widest eye, the lower code on equal eyes."""
    best = 0
    for c in range(1, len(eyes)):
        if eyes[c] > eyes[best]:
            best = c
    return best


def worst_seed(runs):
    """The run with the least ratio, the first on equal ratios; a run whose ratio is None (no
    open eye to compare with) is never picked over one that has a ratio."""
    pick = None
    for r in runs:
        if r["ratio"] is None:
            continue
        if pick is None or r["ratio"] < pick["ratio"]:
            pick = r
    return pick if pick is not None else runs[0]


def offsets(seeds, sigma_data, sigma_mon):
    """(data comparator, monitor) offsets at the comparator input, V, one pair a seed."""
    out = []
    for s in range(1, seeds + 1):
        rng = np.random.default_rng([SEED, s])
        out.append((sigma_data * rng.standard_normal(), sigma_mon * rng.standard_normal()))
    return out


def run_case(samples, bits, step, draws, slope_in):
    eyes = [eye_of(s, bits) for s in samples]
    best = widest(eyes)
    runs = []
    for seed, (off_d, off_m) in enumerate(draws, 1):
        r = sa.adapt(samples, step, off_d, off_m, slope_in)
        ratio = eyes[r["slope"]] / eyes[best] if eyes[best] > 0 else None
        at_end = sum(1 for c in sa.CODES if r["e_top"][c] == sa.THR_MAX or r["e_bot"][c] == sa.THR_MIN)
        runs.append(dict(seed=seed, off_data_mv=off_d * 1e3, off_mon_mv=off_m * 1e3, slope=r["slope"],
                         eye_steps=r["eye_steps"], openings=r["openings"], ratio=ratio, edges_at_range_end=at_end))
    return eyes, best, runs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", nargs="+", required=True, metavar="CORNER=FILE",
                    help="the model bench's model_params.json at each corner")
    ap.add_argument("--step", nargs="+", required=True, metavar="CORNER=MV",
                    help="the monitor's threshold step referred to outp - outn at each corner, mV")
    ap.add_argument("--losses", default="6,8,10,12", help="channel losses at 1 GHz, dB")
    ap.add_argument("--seeds", type=int, default=20)
    ap.add_argument("--sigma-data-mv", type=float, default=9.0,
                    help="data comparator's offset sigma at its input (outp - outn), mV")
    ap.add_argument("--sigma-mon-mv", type=float, default=9.0, help="the monitor's, mV")
    ap.add_argument("--slope-in", type=int, default=4, help="the fixed code kept when every eye reads closed")
    ap.add_argument("--phase-code", type=int, default=4, help="the code whose widest eye sets the clock phase")
    ap.add_argument("--spu", type=int, default=64, help="samples a UI")
    ap.add_argument("--out", help="JSON of the rows and every seed's scan")
    args = ap.parse_args(argv)
    try:
        params = {}
        for w in args.params:
            name, sep, path = w.partition("=")
            if not (name and sep and path):
                raise sm.ModelError("--params: %r is not CORNER=FILE" % w)
            params[name] = path
        steps = parse_pairs(args.step, "--step")
        missing = sorted(set(params) - set(steps))
        if missing:
            raise sm.ModelError("--step: no step for %s" % ", ".join(missing))
        if any(not 1.0 <= steps[c] <= 100.0 for c in params):
            raise sm.ModelError("--step: a step outside 1-100 mV: %s" % steps)
        losses = [float(x) for x in args.losses.split(",")]
        if args.seeds < 1 or args.phase_code not in sa.CODES or args.slope_in not in sa.CODES:
            raise sm.ModelError("seeds, phase code or slope_in out of range")
        models = {}
        for corner, path in params.items():
            st, _, c_in, file_corner = load_params(path)
            if not 10e-15 <= c_in <= 1e-12:
                raise sm.ModelError("%s: receiver input capacitance %r F" % (path, c_in))
            if file_corner and file_corner != corner:
                raise sm.ModelError("%s: fitted at %s, given as %s" % (path, file_corner, corner))
            models[corner] = (st, c_in)
        print("* channels: route of benches/channel.spice scaled in length, loss at 1 GHz with %.0f fF a side"
              % (sm.C_RX_REF * 1e15))
        family = channel_family(losses)
        for loss, (ladder, length) in family.items():
            print("channel_%g_db: route x %.4f, loss %.3f dB at 1 GHz, %.4f dB at 1 kHz"
                  % (loss, length, sm.channel_loss_db(ladder, [1e9])[0], sm.channel_loss_db(ladder, [1e3])[0]))
    except (sm.ModelError, ValueError) as e:
        print("model adapt: %s" % e, file=sys.stderr)
        return 1

    bits = sm.prbs(7)
    draws = offsets(args.seeds, args.sigma_data_mv * 1e-3, args.sigma_mon_mv * 1e-3)
    rows = []
    for corner, (st, c_in) in models.items():
        step = steps[corner] * 1e-3
        for loss in losses:
            ladder, length = family[loss]
            print("== %s, %g dB channel: eight codes through the model, then the scan with %d seeds (step %.1f mV)"
                  % (corner, loss, args.seeds, step * 1e3), flush=True)
            samples, own, delay = code_samples(st, c_in, ladder, bits, args.spu, args.phase_code)
            eyes, best, runs = run_case(samples, bits, step, draws, args.slope_in)
            w = worst_seed(runs)
            chosen = {}
            for r in runs:
                chosen[r["slope"]] = chosen.get(r["slope"], 0) + 1
            row = dict(corner=corner, loss_db=loss, route_length=length, c_in_ff=c_in * 1e15,
                       step_mv=step * 1e3, delay_ps=delay * 1e12,
                       eye_mv=[e * 1e3 for e in eyes], own_phase_eye_mv=[e * 1e3 for e in own],
                       own_phase_best=widest(own), best_code=best, best_eye_mv=eyes[best] * 1e3,
                       adapted_code=w["slope"], eye_steps=w["eye_steps"],
                       eye_steps_mv=w["eye_steps"] * step * 1e3, ratio=w["ratio"], worst_seed=w["seed"],
                       chosen=chosen, edges_at_range_end=sum(r["edges_at_range_end"] for r in runs), runs=runs)
            rows.append(row)
            print("   eyes at %.0f ps, mV: %s" % (row["delay_ps"], " ".join("%.1f" % e for e in row["eye_mv"])))
            print("   best code %d (own phase: %d); adapted %s over seeds; worst seed %d: code %d, %d steps, ratio %s"
                  % (best, row["own_phase_best"], ", ".join("%d x%d" % kv for kv in sorted(chosen.items())),
                     w["seed"], w["slope"], w["eye_steps"], fmt_ratio(w["ratio"])), flush=True)
            if row["edges_at_range_end"]:
                print("   %d scans (seed and code) with an edge at the end of the threshold range"
                      % row["edges_at_range_end"])

    print()
    print(table(rows))
    misses = [r for r in rows if r["ratio"] is None or r["ratio"] < TARGET_RATIO]
    print("adapt_rows = %d" % len(rows))
    print("adapt_worst_ratio = %s" % fmt_ratio(min((r["ratio"] for r in rows if r["ratio"] is not None),
                                                    default=None)))
    print("adapt_rows_below_%.2f = %d" % (TARGET_RATIO, len(misses)))
    out = dict(seed=SEED, seeds=args.seeds, sigma_data_mv=args.sigma_data_mv, sigma_mon_mv=args.sigma_mon_mv,
               slope_in=args.slope_in, phase_code=args.phase_code, spu=args.spu, target_ratio=TARGET_RATIO,
               channels={str(k): dict(route_length=v[1], ladder=v[0]) for k, v in family.items()}, rows=rows)
    if args.out:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w") as f:
            json.dump(out, f, indent=1)
    return 0


def fmt_ratio(r):
    return "closed" if r is None else "%.3f" % r


def table(rows):
    head = ("| Corner | Channel loss | Best code (own phase) | Best code's eye | Adapted code, worst seed "
            "(codes over seeds) | eye_steps x step | Ratio adapted/best |")
    lines = [head, "|---|---|---|---|---|---|---|"]
    for r in rows:
        chosen = ", ".join("%d: %d" % kv for kv in sorted(r["chosen"].items()))
        lines.append("| %s | %g dB | %d (%d) | %.1f mV | %d (%s) | %d x %.1f = %.1f mV | %s |"
                     % (r["corner"], r["loss_db"], r["best_code"], r["own_phase_best"], r["best_eye_mv"],
                        r["adapted_code"], chosen, r["eye_steps"], r["step_mv"], r["eye_steps_mv"],
                        fmt_ratio(r["ratio"])))
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
