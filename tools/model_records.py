#!/usr/bin/env python3
"""Long records on the model: PRBS15 eye, offset after calibration, PSRR against frequency.

    python3 tools/model_records.py offset --params P --mismatch DIR --cmp DIR --noise DIR --dac DIR --out J
    python3 tools/model_records.py offset-plot --json J [J ...] --png F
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


def sample_logs(folder, bench, corner=None):
    """{sample: log text} of a signoff sim --samples run; ModelError when none is there, or when a
    sample ran at a corner other than `corner`."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "run.log")))
    if not logs:
        raise sm.ModelError("%s: no sample of bench %s" % (folder, bench))
    out = {}
    for p in logs:
        name = os.path.basename(os.path.dirname(p))
        if corner and name.rsplit("_sample_", 1)[0] != corner:
            raise sm.ModelError("%s: sample %s is not at corner %s" % (folder, name, corner))
        with open(p) as f:
            out[name] = f.read()
    return out


def noise_file(folder, code):
    paths = glob.glob(os.path.join(folder, "spec", "model_noise", "*", "model_noise_code%d" % code))
    if len(paths) != 1:
        raise sm.ModelError("%s: %d noise files of code %d" % (folder, len(paths), code))
    return sm.read_wrdata(paths[0], ["out_density", "in_density"])


# ---------------------------------------------------------------- offset

LIMITS_MV = (1.5, 3.0)          # shares of draws above these
DAC_MIN_SAMPLES = 10
KEEP_DRAWS = 10000              # residuals of the worst code kept in the JSON, for the plot


def dac_fixture(folder, corner=None):
    """[sm.dac_spread of each slope code] from the DAC fixture's samples (benches/model_dac.sp)."""
    logs = sample_logs(folder, "model_dac", corner)
    if len(logs) < DAC_MIN_SAMPLES:
        raise sm.ModelError("%s: %d DAC samples, at least %d needed" % (folder, len(logs), DAC_MIN_SAMPLES))
    keys = [str(c) for c in sm.DAC_CODES] + [sm.HALF]
    names = ["idac_ua_c%d_d%s" % (k, c) for k in sm.CODES for c in keys]
    figs = [sm.read_figures(t, names) for t in logs.values()]
    out = []
    for k in sm.CODES:
        cur = {c: [f["idac_ua_c%d_d%s" % (k, c)] for f in figs] for c in sm.DAC_CODES}
        cur[sm.HALF] = [f["idac_ua_c%d_d%s" % (k, sm.HALF)] for f in figs]
        try:
            out.append(sm.dac_spread(cur))
        except sm.ModelError as e:
            raise sm.ModelError("%s, slope code %d: %s" % (folder, k, e))
    return out


def tail_figures(res_by_code, limits=LIMITS_MV):
    """Worst |residual|, its 99.9th percentile and the shares above each limit (mV), per code and
    over all codes; the worst code (the lowest of equals) and its worst signed residual."""
    def figs(r):
        a = np.abs(r)
        f = dict(worst_mv=float(a.max()), p999_mv=float(np.percentile(a, 99.9)))
        for lim in limits:
            f[share_key(lim)] = float(np.mean(a > lim))
        return f
    codes = sorted(res_by_code)
    out = dict(codes={k: figs(res_by_code[k]) for k in codes},
               all=figs(np.concatenate([res_by_code[k] for k in codes])))
    wc = max(codes, key=lambda k: (out["codes"][k]["worst_mv"], -k))
    r = res_by_code[wc]
    out["worst_code"] = wc
    out["worst_signed_mv"] = float(r[np.argmax(np.abs(r))])
    return out


def share_key(lim):
    return "share_above_%s" % ("%g" % lim).replace(".", "p")


def offset_record(args):
    """At each slope code, 10,000 dies: v_os = stage + comparator / A (normal, from the samples), the
    die's own DAC (sm.draw_dac), the search against it (sm.calibrate); the same v_os with an
    ideal DAC for comparison."""
    st, dac, _, corner = load_params(args.params)
    mm = sample_logs(args.mismatch, "model_mismatch", corner)
    cmp_ = sample_logs(args.cmp, "model_cmp", corner)
    spread = dac_fixture(args.dac, corner)
    names = ["gain_dc_c%d" % k for k in sm.CODES] + ["stage_os_mv_c%d" % k for k in sm.CODES]
    mmv = [sm.read_figures(t, names) for t in mm.values()]
    cth = np.array([sm.read_figures(t, ["cmp_th_mv"])["cmp_th_mv"] for t in cmp_.values()]) * 1e-3
    if len(mmv) < 5 or len(cth) < 5:
        raise sm.ModelError("too few mismatch samples: %d stage, %d comparator" % (len(mmv), len(cth)))
    rng = np.random.default_rng(SEED)
    out = dict(corner=corner, samples_stage=len(mmv), samples_cmp=len(cth), samples_dac=spread[0]["samples"],
               draws=DRAWS, cmp_mean_mv=float(cth.mean() * 1e3), cmp_sigma_mv=float(cth.std(ddof=1) * 1e3),
               codes={})
    res_all, res_ideal, trim_all = {}, {}, {}
    for k in sm.CODES:
        os_k = np.array([m["stage_os_mv_c%d" % k] for m in mmv]) * 1e-3
        gain = float(np.mean([m["gain_dc_c%d" % k] for m in mmv]))
        nz = noise_file(args.noise, k)
        n_in = sm.noise_rms(nz[:, 0], nz[:, 2], f_max=1e9)
        v_os = (os_k.mean() + os_k.std(ddof=1) * rng.standard_normal(DRAWS)
                + (cth.mean() + cth.std(ddof=1) * rng.standard_normal(DRAWS)) / gain)
        w, h = sm.draw_dac(spread[k], DRAWS, rng)
        step = dac[k]["step_v"]
        res, trim = sm.calibrate(v_os, step, h, n_in, rng, weights=w)
        res_all[k], trim_all[k] = res * 1e3, trim
        res_ideal[k] = sm.calibrate(v_os, step, dac[k]["half"], n_in, rng)[0] * 1e3
        sp = spread[k]
        out["codes"][k] = dict(stage_mean_mv=float(os_k.mean() * 1e3), stage_sigma_mv=float(os_k.std(ddof=1) * 1e3),
                               gain=gain, noise_in_mv=n_in * 1e3, step_mv=step * 1e3,
                               before_sigma_mv=float(v_os.std() * 1e3), mean_mv=float(res_all[k].mean()),
                               sigma_mv=float(res_all[k].std()), ideal_worst_mv=float(np.abs(res_ideal[k]).max()),
                               dac=sp)
    tail = tail_figures(res_all)
    ideal = tail_figures(res_ideal)
    for k in sm.CODES:
        out["codes"][k].update(tail["codes"][k])
    wc = tail["worst_code"]
    worst_trim = int(trim_all[wc][np.argmax(np.abs(res_all[wc]))])
    out.update(worst_mv=tail["all"]["worst_mv"], worst_code=wc, worst_trim_code=worst_trim,
               worst_signed_mv=tail["worst_signed_mv"], all_codes=tail["all"], ideal_all_codes=ideal["all"],
               worst_code_residuals_mv=[round(float(v), 4) for v in res_all[wc][:KEEP_DRAWS]])
    print("offset record, corner %s" % corner)
    print("offset_samples_stage = %d" % len(mmv))
    print("offset_samples_cmp = %d" % len(cth))
    print("offset_samples_dac = %d" % spread[0]["samples"])
    print("cmp_sigma_mv = %.4g" % out["cmp_sigma_mv"])
    for k in sm.CODES:
        c, sp = out["codes"][k], spread[k]
        for key in ("stage_sigma_mv", "step_mv", "noise_in_mv", "mean_mv", "sigma_mv", "worst_mv", "p999_mv") \
                + tuple(share_key(lim) for lim in LIMITS_MV) + ("ideal_worst_mv",):
            print("%s_c%d = %.4g" % (key, k, c[key]))
        for b in range(5):
            print("dac_w%d_c%d = %.4f" % (b, k, sp["mu"][b]))
        print("dac_half_c%d = %.4f" % (k, sp["mu_h"]))
        for b in range(5):
            print("dac_sigma%d_pct_c%d = %.3f" % (b, k, 100 * sp["sigma"][b]))
        print("dac_sigma_half_pct_c%d = %.3f" % (k, 100 * sp["sigma_h"]))
        print("dac_sigma_ref_pct_c%d = %.3f" % (k, 100 * sp["sigma_ref"]))
        print("dac_carry_c%d = %.4f" % (k, sp["carry"]))
        print("dac_carry_sigma_c%d = %.4f" % (k, sp["carry_sigma"]))
        print("dac_carry_sigma_model_c%d = %.4f" % (k, sp["carry_sigma_model"]))
        print("dac_sum_err_c%d = %.2g" % (k, sp["sum_err"]))
    for key in ("worst_mv", "p999_mv") + tuple(share_key(lim) for lim in LIMITS_MV):
        print("offset_%s = %.4g" % (key, tail["all"][key]))
    print("offset_worst_code = %d" % tail["worst_code"])
    print("offset_worst_signed_mv = %.4g" % tail["worst_signed_mv"])
    print("offset_worst_dac_code = %d" % worst_trim)
    print("offset_ideal_dac_worst_mv = %.4g" % ideal["all"]["worst_mv"])
    print("offset_ideal_dac_p999_mv = %.4g" % ideal["all"]["p999_mv"])
    write_json(args.out, out)
    return 0


def plot_offset(records, path):
    """One panel a corner: the worst code's residuals, counts on a log scale."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(records), figsize=(2.6 * len(records) + 0.4, 3.3), dpi=100, sharey=True)
    axes = np.atleast_1d(axes)
    bins = np.linspace(-4.5, 4.5, 91)
    for ax, out in zip(axes, records):
        r = np.clip(out["worst_code_residuals_mv"], bins[0], bins[-1])
        ax.hist(r, bins=bins, color="0.35")
        ax.set_yscale("log")
        for x in (-LIMITS_MV[1], LIMITS_MV[1]):
            ax.axvline(x, color="r", lw=1)
        for x in (-LIMITS_MV[0], LIMITS_MV[0]):
            ax.axvline(x, color="0.6", lw=0.8, ls="--")
        a = out["all_codes"]
        ax.set_title("%s, slope code %d: worst %.2f mV\nall codes: p99.9 %.2f mV,\n%.1f %% > 1.5 mV, %.1e > 3 mV"
                     % (out["corner"], out["worst_code"], out["worst_mv"], a["p999_mv"],
                        100 * a[share_key(LIMITS_MV[0])], a[share_key(LIMITS_MV[1])]), fontsize=8)
        ax.set_xlabel("offset after calibration (mV)", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("draws of %d" % records[0]["draws"], fontsize=8)
    fig.suptitle("Offset after calibration, model with the DAC's unit mismatch, worst slope code a corner\n"
                 "(make model-offset: 20 samples of model_mismatch, model_cmp, model_dac; eq_core extracted)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def offset_plot(args):
    records = []
    for path in args.json:
        try:
            with open(path) as f:
                out = json.load(f)
            missing = [key for key in ("corner", "draws", "worst_code", "worst_mv", "all_codes",
                                       "worst_code_residuals_mv") if key not in out]
            if missing or not out["worst_code_residuals_mv"]:
                raise ValueError("no %s" % (missing or "residuals"))
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise sm.ModelError("%s: %s" % (path, e))
        records.append(out)
    plot_offset(records, args.png)
    return 0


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
    for a in ("--params", "--mismatch", "--cmp", "--noise", "--dac"):
        o.add_argument(a, required=True)
    o.add_argument("--out")
    op = sub.add_parser("offset-plot")
    op.add_argument("--json", nargs="+", required=True)
    op.add_argument("--png", required=True)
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
        run = {"offset": offset_record, "offset-plot": offset_plot, "eye": eye_record, "psrr": psrr_record}
        return run[args.what](args)
    except sm.ModelError as e:
        print("model %s: %s" % (args.what, e), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
