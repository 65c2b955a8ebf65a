#!/usr/bin/env python3
"""Long records on the model: PRBS15 eye, offset after calibration, PSRR against frequency.

    python3 tools/model_records.py offset --params P --mismatch DIR --cmp DIR --noise DIR --out J --png F
    python3 tools/model_records.py eye    --params P --noise DIR --offset J --out J
    python3 tools/model_records.py psrr   --supply DIR --out J --png F

P is the model bench's model_params.json; each DIR a signoff sim output folder of the named
fixture bench (benches/model_*.sp). Prints `name = value` lines, writes the JSON; exits
non-zero when an input is missing or garbled or a fit fails.
"""

import argparse
import glob
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import smirel_model as sm  # noqa: E402

SEED = 20261220
DRAWS = 10000
LIMIT_MV = 3.0


def load_params(path):
    try:
        with open(path) as f:
            p = json.load(f)
        st = sm.stage_from_dict(p["stage"])
        dac = p["dac"]
        c_in = float(p["c_in"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise sm.ModelError("%s: %s" % (path, e))
    if len(dac) != len(sm.CODES):
        raise sm.ModelError("%s: %d DAC entries" % (path, len(dac)))
    return st, dac, c_in, p.get("corner", "")


def sample_logs(folder, bench):
    """{sample: log text} of a signoff sim --samples run; ModelError when none is there."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "run.log")))
    if not logs:
        raise sm.ModelError("%s: no sample of bench %s" % (folder, bench))
    return {os.path.basename(os.path.dirname(p)): open(p).read() for p in logs}


def noise_file(folder, code):
    paths = glob.glob(os.path.join(folder, "spec", "model_noise", "*", "model_noise_code%d" % code))
    if len(paths) != 1:
        raise sm.ModelError("%s: %d noise files of code %d" % (folder, len(paths), code))
    return sm.read_wrdata(paths[0], ["out_density", "in_density"])


# ---------------------------------------------------------------- offset

def offset_record(args):
    st, dac, _, corner = load_params(args.params)
    mm = sample_logs(args.mismatch, "model_mismatch")
    cmp_ = sample_logs(args.cmp, "model_cmp")
    names = ["gain_dc_c%d" % k for k in sm.CODES] + ["stage_os_mv_c%d" % k for k in sm.CODES]
    mmv = [sm.read_figures(t, names) for t in mm.values()]
    cth = np.array([sm.read_figures(t, ["cmp_th_mv"])["cmp_th_mv"] for t in cmp_.values()]) * 1e-3
    if len(mmv) < 5 or len(cth) < 5:
        raise sm.ModelError("too few mismatch samples: %d stage, %d comparator" % (len(mmv), len(cth)))
    rng = np.random.default_rng(SEED)
    out = dict(corner=corner, samples_stage=len(mmv), samples_cmp=len(cth), draws=DRAWS,
               cmp_mean_mv=float(cth.mean() * 1e3), cmp_sigma_mv=float(cth.std(ddof=1) * 1e3), codes={})
    res_all = {}
    for k in sm.CODES:
        os_k = np.array([m["stage_os_mv_c%d" % k] for m in mmv]) * 1e-3
        gain = float(np.mean([m["gain_dc_c%d" % k] for m in mmv]))
        nz = noise_file(args.noise, k)
        n_in = sm.noise_rms(nz[:, 0], nz[:, 2], f_max=1e9)
        v_os = (os_k.mean() + os_k.std(ddof=1) * rng.standard_normal(DRAWS)
                + (cth.mean() + cth.std(ddof=1) * rng.standard_normal(DRAWS)) / gain)
        res, _ = sm.calibrate(v_os, dac[k]["step_v"], dac[k]["half"], n_in, rng)
        res_all[k] = res
        a = np.abs(res) * 1e3
        out["codes"][k] = dict(stage_mean_mv=float(os_k.mean() * 1e3), stage_sigma_mv=float(os_k.std(ddof=1) * 1e3),
                               gain=gain, noise_in_mv=n_in * 1e3, step_mv=dac[k]["step_v"] * 1e3,
                               half=dac[k]["half"], before_sigma_mv=float(v_os.std() * 1e3),
                               worst_mv=float(a.max()), mean_mv=float(res.mean() * 1e3),
                               sigma_mv=float(res.std() * 1e3), share_above=float(np.mean(a > LIMIT_MV)))
    worst_code = max(sm.CODES, key=lambda k: out["codes"][k]["worst_mv"])
    out["worst_mv"] = out["codes"][worst_code]["worst_mv"]
    out["worst_code"] = worst_code
    out["worst_signed_mv"] = float(res_all[worst_code][np.argmax(np.abs(res_all[worst_code]))] * 1e3)
    print("offset_samples_stage = %d" % len(mmv))
    print("offset_samples_cmp = %d" % len(cth))
    print("cmp_sigma_mv = %.4g" % out["cmp_sigma_mv"])
    for k in sm.CODES:
        c = out["codes"][k]
        for key in ("stage_sigma_mv", "step_mv", "half", "noise_in_mv", "worst_mv", "mean_mv", "sigma_mv",
                    "share_above"):
            print("%s_c%d = %.4g" % (key, k, c[key]))
    print("offset_worst_mv = %.4g" % out["worst_mv"])
    print("offset_worst_code = %d" % worst_code)
    write_json(args.out, out)
    if args.png:
        plot_offset(res_all[worst_code] * 1e3, worst_code, out, args.png)
    return 0


def plot_offset(res_mv, code, out, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = out["codes"][code]
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    ax.hist(res_mv, bins=80, color="0.35")
    for x in (-LIMIT_MV, LIMIT_MV):
        ax.axvline(x, color="r", lw=1)
    ax.set_xlabel("input-referred offset after calibration (mV)")
    ax.set_ylabel("draws")
    ax.set_title("Offset after calibration, model (%s, code %d, %d draws)\nworst %.2f mV, sigma %.2f mV"
                 % (out["corner"], code, len(res_mv), c["worst_mv"], c["sigma_mv"]), fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------- eye

def eye_record(args):
    st, dac, c_in, corner = load_params(args.params)
    try:
        with open(args.offset) as f:
            off = json.load(f)
        worst_mv = float(off["worst_signed_mv"])
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise sm.ModelError("%s: %s" % (args.offset, e))
    ladder = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    spu = args.spu
    bits = sm.prbs(args.order)
    rng = np.random.default_rng(SEED)
    scan = {}
    # the code: the widest noise-free eye over one PRBS7 period, as the top bench chooses
    short = sm.prbs(7)
    for k in sm.CODES:
        y = sm.received_wave(short, lambda f, k=k: sm.channel_h(ladder, f, sm.R_TX, c_in)
                             * st.h(2j * np.pi * f, k), spu)
        scan[k] = sm.eye_at(y, short, spu)["eye"]
        print("scan_eye_code%d_mv = %.4g" % (k, scan[k] * 1e3))
    code = max(sm.CODES, key=lambda k: (scan[k], -k))
    y = sm.received_wave(bits, lambda f: sm.channel_h(ladder, f, sm.R_TX, c_in) * st.h(2j * np.pi * f, code), spu)
    clean = sm.eye_at(y, bits, spu)
    nz = noise_file(args.noise, code)
    noise = sm.colored_noise(nz[:, 0], nz[:, 1], len(y), sm.UI / spu, rng)
    thr = worst_mv * 1e-3 * st.gain([1e3], code)[0]
    noisy = sm.eye_at(y + noise, bits, spu, threshold=thr)
    out = dict(corner=corner, order=args.order, bits=len(bits), code=code, c_in_ff=c_in * 1e15,
               eye_clean_mv=clean["eye"] * 1e3, eye_mv=noisy["eye"] * 1e3, margin_mv=noisy["margin"] * 1e3,
               bit_errors=noisy["errors"], noise_out_mv=float(np.std(noise) * 1e3),
               offset_in_mv=worst_mv, threshold_out_mv=thr * 1e3, latency_ui=noisy["latency"],
               phase=noisy["phase"], scan_mv={k: v * 1e3 for k, v in scan.items()})
    for key in ("order", "bits", "code", "c_in_ff", "eye_clean_mv", "noise_out_mv", "offset_in_mv",
                "threshold_out_mv", "eye_mv", "margin_mv", "bit_errors"):
        print("%s = %.6g" % (key, out[key]))
    write_json(args.out, out)
    return 0


# ---------------------------------------------------------------- PSRR

def psrr_record(args):
    runs = sorted(glob.glob(os.path.join(args.supply, "spec", "model_supply", "*_sample_*")))
    if not runs:
        raise sm.ModelError("%s: no sample of bench model_supply" % args.supply)
    f = np.logspace(7, math.log10(500e6), 60)
    curves, out = {}, dict(samples=len(runs), dac={})
    for dac in (0, 16, 31):
        worst, sim_worst = [], []
        for r in runs:
            d = sm.read_wrdata(os.path.join(r, "model_supply_dac%d" % dac), ["h_re", "h_im"])
            band = d[:, 0] <= 1e9
            p = sm.fit_supply(d[band, 0], d[band, 1] + 1j * d[band, 2])
            ps = sm.psrr_db(p, f)
            curves.setdefault(dac, []).append(ps)
            worst.append(float(ps.min()))
            in_band = (d[:, 0] >= 10e6) & (d[:, 0] <= 500e6)
            sim_worst.append(float(np.min(-20 * np.log10(np.abs(d[in_band, 1] + 1j * d[in_band, 2])))))
        out["dac"][dac] = dict(worst_db=min(worst), sim_worst_db=min(sim_worst))
        print("psrr_model_db_dac%d = %.4g" % (dac, min(worst)))
        print("psrr_fixture_db_dac%d = %.4g" % (dac, min(sim_worst)))
    wd = min(out["dac"], key=lambda d: out["dac"][d]["worst_db"])
    out["worst_db"] = out["dac"][wd]["worst_db"]
    out["worst_dac"] = wd
    print("psrr_model_db = %.4g" % out["worst_db"])
    print("psrr_samples = %d" % len(runs))
    write_json(args.out, out)
    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=100)
        for ps in curves[wd]:
            ax.semilogx(f / 1e6, ps, color="0.6", lw=0.8)
        ax.semilogx(f / 1e6, np.min(curves[wd], axis=0), color="k", lw=1.5, label="least over the samples")
        ax.axhline(30, color="r", lw=1, label="limit 30 dB")
        ax.set_xlabel("frequency (MHz)")
        ax.set_ylabel("PSRR (dB)")
        ax.set_title("PSRR, model (tt, %d mismatch samples, DAC code %d)" % (len(runs), wd), fontsize=9)
        ax.legend(fontsize=8)
        ax.grid(True, which="both", lw=0.3)
        fig.tight_layout()
        fig.savefig(args.png)
        plt.close(fig)
    return 0


def write_json(path, obj):
    if path:
        with open(path, "w") as f:
            json.dump(obj, f, indent=1)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    o = sub.add_parser("offset")
    for a in ("--params", "--mismatch", "--cmp", "--noise"):
        o.add_argument(a, required=True)
    o.add_argument("--out")
    o.add_argument("--png")
    e = sub.add_parser("eye")
    for a in ("--params", "--noise", "--offset"):
        e.add_argument(a, required=True)
    e.add_argument("--order", type=int, default=15, choices=(7, 15))
    e.add_argument("--spu", type=int, default=32)
    e.add_argument("--out")
    p = sub.add_parser("psrr")
    p.add_argument("--supply", required=True)
    p.add_argument("--out")
    p.add_argument("--png")
    args = ap.parse_args(argv)
    try:
        return dict(offset=offset_record, eye=eye_record, psrr=psrr_record)[args.what](args)
    except sm.ModelError as e:
        print("model %s: %s" % (args.what, e), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
