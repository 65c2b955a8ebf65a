#!/usr/bin/env python3
"""Model bench: the stage model fitted at this corner against the stage's own peaking.

signoff's command bench `model` (run in the project's root; $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set). Runs the stage fixture (benches/model_stage.sp) and the peaking bench
(benches/peaking.sp) on the same netlists, fits model/smirel_model.py's stage to the fixture
alone, and prints peak_err_db, each code's model and simulated peaking, the model's smallest
peaking step between adjacent codes, the fitted parameters and the DAC's step; writes them to
model_params.json in the run folder. Exits non-zero when a simulation, a read or a fit fails.
"""

import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import smirel_model as sm  # noqa: E402
from top import BenchError, bench_args, expand_deck, run_ngspice  # noqa: E402

STAGE_DECK = "benches/model_stage.sp"
PEAK_DECK = "benches/peaking.sp"
PARAMS = "model_params.json"
GM_FILE = "model_gm_code%d"        # frequency gm_re gm_im yin_re yin_im
Z_FILE = "model_zout_code%d"       # frequency z_re z_im
CIN_BAND = (20e6, 200e6)           # input capacitance read where the admittance is capacitive


def stage_figure_names():
    names = []
    for k in sm.CODES:
        names += ["vout_p_c%d" % k, "vout_n_c%d" % k, "idac0_c%d" % k, "idac31_c%d" % k,
                  "idac16_c%d" % k, "idac16h_c%d" % k]
    return names


def read_fixture(run_dir):
    """(f, G_sc[code], Z_out[code], C_in per side) from the stage fixture's wrdata files."""
    f = None
    g_sc, z_out, c_in = [], [], []
    for k in sm.CODES:
        g = sm.read_wrdata(os.path.join(run_dir, GM_FILE % k), ["gm_re", "gm_im", "yin_re", "yin_im"])
        z = sm.read_wrdata(os.path.join(run_dir, Z_FILE % k), ["z_re", "z_im"])
        if f is None:
            f = g[:, 0]
        if len(g) != len(f) or len(z) != len(f) or np.any(g[:, 0] != f) or np.any(z[:, 0] != f):
            raise sm.ModelError("code %d: fixture frequencies differ between files" % k)
        g_sc.append(g[:, 1] + 1j * g[:, 2])
        z_out.append(z[:, 1] + 1j * z[:, 2])
        band = (f >= CIN_BAND[0]) & (f <= CIN_BAND[1])
        if not band.any():
            raise sm.ModelError("code %d: no point in %g-%g Hz" % ((k,) + CIN_BAND))
        # differential input admittance i / (v_inp - v_inn) = s C_side / 2
        c_in.append(float(np.median(2 * np.abs(g[band, 4]) / (2 * np.pi * f[band]))))
    return f, np.array(g_sc), np.array(z_out), float(np.mean(c_in))


def model_figures(st, sim_peak, dac_figs):
    """Lines 'name = value' and the dict written to JSON."""
    out = {}
    model_peak = [st.peaking_db(k) for k in sm.CODES]
    errs = [model_peak[k] - sim_peak[k] for k in sm.CODES]
    for k in sm.CODES:
        out["model_peak_db_c%d" % k] = model_peak[k]
        out["sim_peak_db_c%d" % k] = sim_peak[k]
        out["err_db_c%d" % k] = errs[k]
    steps = np.diff(model_peak)
    out["min_code_step_db"] = float(np.min(steps))
    out["min_step_code"] = int(np.argmin(steps))
    out["peak_err_db"] = float(np.max(np.abs(errs)))
    out["gm_ms"] = st.gm * 1e3
    out["ro_kohm"] = 1e-3 / st.g_o
    out["cs_pf"] = st.c_s * 1e12
    out["rl_ohm"] = st.r_l
    out["cl_ff"] = st.c_l * 1e15
    out["fit_rms"] = st.fit_rms
    out["fit_max"] = st.fit_max
    for k in sm.CODES:
        fo = st.first_order(k)
        out["rdeg_ohm_c%d" % k] = st.r_deg[k]
        out["fz_mhz_c%d" % k] = fo["wz"] / (2 * np.pi) / 1e6
        out["fp1_mhz_c%d" % k] = fo["wp1"] / (2 * np.pi) / 1e6
        out["a0_c%d" % k] = fo["a0"]
    out["fp2_ghz"] = st.first_order(7)["wp2"] / (2 * np.pi) / 1e9
    for k in sm.CODES:
        out["dac_step_mv_c%d" % k] = dac_figs[k]["step_v"] * 1e3
        out["dac_half_c%d" % k] = dac_figs[k]["half"]
        out["dac_range_mv_c%d" % k] = dac_figs[k]["range_v"] * 1e3
    return out


def main(argv=None):
    args = bench_args("model", "stage model against the stage's peaking", argv)
    if args is None:
        return 1
    try:
        figs = run_ngspice(expand_deck(os.path.join(ROOT, STAGE_DECK), args.header, args.netlist),
                           "model_stage", args.dir, want=stage_figure_names() + ["model_stage_done"])
        peak = run_ngspice(expand_deck(os.path.join(ROOT, PEAK_DECK), args.header, args.netlist),
                           "peaking", args.dir, want=["peak_db_c%d" % k for k in sm.CODES])
        sim_peak = [peak["peak_db_c%d" % k] for k in sm.CODES]
        f, g_sc, z_out, c_in = read_fixture(args.dir)
        st = sm.fit_stage(f, g_sc, z_out)
        dac = [sm.dac_from_currents(figs["idac0_c%d" % k], figs["idac31_c%d" % k],
                                    figs["idac16_c%d" % k], figs["idac16h_c%d" % k], st.gm0(k))
               for k in sm.CODES]
    except (BenchError, sm.ModelError) as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    out = model_figures(st, sim_peak, dac)
    out["cin_ff"] = c_in * 1e15
    for k, v in out.items():
        print("%s = %.6g" % (k, v))
    params = dict(corner=os.environ.get("SIGNOFF_CORNER", ""), stage=sm.stage_to_dict(st),
                  dac=dac, c_in=c_in, figures=out)
    with open(os.path.join(args.dir, PARAMS), "w") as fh:
        json.dump(params, fh, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
