"""Offset record with the DAC's unit mismatch: the per-bit search, the spread estimator, the
tail's figures, and missing or garbled fixture logs, which must fail."""

import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import smirel_model as sm  # noqa: E402
import model_records  # noqa: E402

SHORT_MSB = (1.0, 2.0, 4.0, 8.0, 15.88)         # carry 0.88 step


# ---- the DAC's output and the per-bit search ----

def test_dac_output_ideal_is_the_code_less_16_and_a_short_msb_moves_the_lower_half():
    codes = np.arange(32)
    assert np.array_equal(sm.dac_output(codes, sm.IDEAL_WEIGHTS), codes - 16)
    d = sm.dac_output(codes, SHORT_MSB)
    assert np.allclose(d[16:], codes[16:] - 16)             # bit 4 set, as at code 16
    assert np.allclose(d[:16], codes[:16] - 15.88)
    assert d[16] - d[15] == pytest.approx(0.88)


def test_search_with_ideal_weights_per_die_is_the_ideal_search():
    v = np.linspace(-16e-3, 16e-3, 3001)
    w = np.tile(sm.IDEAL_WEIGHTS, (len(v), 1))
    r0, c0 = sm.calibrate(v, 1e-3, 0.5, 0.2e-3, np.random.default_rng(5))
    r1, c1 = sm.calibrate(v, 1e-3, np.full(len(v), 0.5), 0.2e-3, np.random.default_rng(5), weights=w)
    assert np.array_equal(c0, c1) and np.array_equal(r0, r1)


def test_search_with_a_short_msb_lands_on_the_known_code():
    rng = np.random.default_rng(6)
    # -0.94 mV, step 1 mV: the ideal DAC keeps code 15 (D = -1, the decision +0.06 mV) and leaves
    # -0.94 - (-1 + 0.5) = -0.44 mV; with bit 4 short by 0.12, D(15) = -0.88 and the decision is
    # -0.06 mV, so code 14 stays: -0.94 - (-1.88 + 0.5) = +0.44 mV
    res, code = sm.calibrate([-0.94e-3], 1e-3, 0.5, 0.0, rng)
    assert code[0] == 15 and res[0] == pytest.approx(-0.44e-3, abs=1e-12)
    res, code = sm.calibrate([-0.94e-3], 1e-3, 0.5, 0.0, rng, weights=SHORT_MSB)
    assert code[0] == 14 and res[0] == pytest.approx(0.44e-3, abs=1e-12)
    # -0.5 mV: code 15 in both; the short carry leaves -0.5 - (-0.88 + 0.5) = -0.12 mV
    res, code = sm.calibrate([-0.5e-3], 1e-3, 0.5, 0.0, rng, weights=SHORT_MSB)
    assert code[0] == 15 and res[0] == pytest.approx(-0.12e-3, abs=1e-12)


def test_search_keeps_each_die_with_its_own_weights_in_both_orders():
    rng = np.random.default_rng(7)
    v = [-0.94e-3, -0.94e-3]
    for first, second, codes in ((SHORT_MSB, sm.IDEAL_WEIGHTS, [14, 15]), (sm.IDEAL_WEIGHTS, SHORT_MSB, [15, 14])):
        res, code = sm.calibrate(v, 1e-3, [0.5, 0.5], 0.0, rng, weights=[first, second])
        assert list(code) == codes
        assert list(np.sign(res)) == [1 if c == 14 else -1 for c in codes]


def test_a_long_carry_leaves_more_than_half_a_step():
    # bit 4 long by 0.16: an offset just below zero trims to 15 and keeps 1.16 - 0.5 of a step
    rng = np.random.default_rng(8)
    res, code = sm.calibrate([-0.01e-3], 1e-3, 0.5, 0.0, rng, weights=(1, 2, 4, 8, 16.16))
    assert code[0] == 15 and res[0] == pytest.approx(0.65e-3, abs=1e-12)


# ---- the spread estimator ----

def fixture_currents(mu, sigma, sigma_ref, mu_h, sigma_h, n, rng, step=-24e-6):
    """Currents of n samples of a DAC with bits mu_b r (1 + e_b) and the half-step unit
    mu_h r (1 + e_h), each a step of `step`, over a stage current that differs by sample."""
    r = 1 + sigma_ref * rng.standard_normal(n)
    w = r[:, None] * np.asarray(mu) * (1 + np.asarray(sigma) * rng.standard_normal((n, 5)))
    h = r * mu_h * (1 + sigma_h * rng.standard_normal(n))
    stage = 5e-6 * rng.standard_normal(n)

    def at(code, cal_high=False):
        bits = (code >> np.arange(5)) & 1
        # into outp for a 1, outn for a 0; the half-step unit into outp with cal_short low
        return stage + step * ((w * (2 * bits - 1)).sum(axis=1) / 2 + (-h if cal_high else h) / 2)
    cur = {c: at(c) for c in sm.DAC_CODES}
    cur[sm.HALF] = at(16, cal_high=True)
    return cur


def test_spread_recovers_known_sigmas():
    rng = np.random.default_rng(9)
    sigma = [0.025 / np.sqrt(2 ** b) for b in range(5)]     # the area law: 2.5 % a unit
    cur = fixture_currents(SHORT_MSB, sigma, 0.04, 0.5, 0.015, 4000, rng)
    sp = sm.dac_spread(cur)
    scale = 31 / sum(SHORT_MSB)                             # weights in mean steps
    assert np.allclose(sp["mu"], np.asarray(SHORT_MSB) * scale, rtol=2e-3)
    assert sp["mu_h"] == pytest.approx(0.5 * scale, rel=2e-3)
    assert sp["carry"] == pytest.approx(0.88 * scale, abs=0.01)
    assert np.allclose(sp["sigma"], sigma, rtol=0.06)
    assert sp["sigma_ref"] == pytest.approx(0.04, rel=0.06)
    assert sp["sigma_h"] == pytest.approx(0.015, rel=0.06)
    assert sp["carry_sigma_model"] == pytest.approx(sp["carry_sigma"], rel=0.06)
    # the shared reference does not leak into the bits' own sigmas: the MSB's 0.63 %, not 4 %
    assert sp["sigma"][4] < 0.0075


def test_spread_without_a_shared_reference_reads_it_as_zero_and_without_bits_spread_too():
    rng = np.random.default_rng(10)
    sp = sm.dac_spread(fixture_currents(sm.IDEAL_WEIGHTS, [0.02] * 5, 0.0, 0.5, 0.02, 4000, rng))
    assert sp["sigma_ref"] < 0.004
    assert np.allclose(sp["sigma"], 0.02, rtol=0.06)
    sp = sm.dac_spread(fixture_currents(sm.IDEAL_WEIGHTS, [0.0] * 5, 0.03, 0.5, 0.0, 4000, rng))
    assert sp["sigma_ref"] == pytest.approx(0.03, rel=0.06)
    assert max(sp["sigma"]) < 1e-6 and sp["sigma_h"] < 1e-6


def test_spread_of_a_small_set_is_exact_where_it_can_be():
    # twenty identical samples: nominal weights as given, every sigma zero
    cur = fixture_currents(SHORT_MSB, [0.0] * 5, 0.0, 0.52, 0.0, 20, np.random.default_rng(11))
    sp = sm.dac_spread(cur)
    assert sp["samples"] == 20
    assert sp["carry"] == pytest.approx(0.88 * 31 / 30.88, abs=1e-9)
    assert max(sp["sigma"]) < 1e-12 and sp["sigma_ref"] < 1e-12 and sp["carry_sigma"] < 1e-12


def test_draws_follow_the_spread():
    sp = dict(mu=[1.0, 2.0, 4.0, 8.0, 16.0], mu_h=0.5, sigma=[0.02, 0.0, 0.0, 0.0, 0.005], sigma_h=0.01,
              sigma_ref=0.03)
    w, h = sm.draw_dac(sp, 200000, np.random.default_rng(12))
    assert w.shape == (200000, 5) and h.shape == (200000,)
    assert np.std(w[:, 1] / w[:, 2]) < 1e-12                # bits 1 and 2 share r only
    assert np.std(w[:, 4] / 16) == pytest.approx(np.hypot(0.03, 0.005), rel=0.02)
    assert np.std(w[:, 0] / w[:, 1] * 2) == pytest.approx(0.02, rel=0.02)
    assert np.mean(h) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("garble", ["missing", "nan", "swapped", "half_sign", "not_a_sum", "too_few"])
def test_spread_fails_on_garbled_currents(garble):
    cur = fixture_currents(SHORT_MSB, [0.01] * 5, 0.02, 0.5, 0.01, 20, np.random.default_rng(13))
    if garble == "missing":
        del cur[8]
    elif garble == "nan":
        cur[2][4] = np.nan
    elif garble == "swapped":                               # codes 4 and 8 read in each other's place
        cur[4], cur[8] = cur[8], cur[4]
    elif garble == "half_sign":
        cur[sm.HALF] = 2 * cur[16] - cur[sm.HALF]
    elif garble == "not_a_sum":
        cur[15] = cur[15] + 0.1 * (cur[31] - cur[0]) / 31
    else:
        cur = {c: v[:2] for c, v in cur.items()}
    with pytest.raises(sm.ModelError):
        sm.dac_spread(cur)


# ---- the tail's figures: worst of either sign, both orders ----

def test_tail_takes_the_worst_code_of_either_sign_in_both_orders():
    for big, small in ((2, 5), (5, 2)):
        r = {k: np.zeros(1000) for k in sm.CODES}
        r[big][10] = -3.2                                   # the worst, negative
        r[small][20] = 2.9
        r[small][21] = 1.6
        t = model_records.tail_figures(r)
        assert t["worst_code"] == big and t["worst_signed_mv"] == -3.2
        assert t["codes"][small]["worst_mv"] == 2.9
        assert t["all"]["worst_mv"] == 3.2
        assert t["all"]["share_above_3"] == pytest.approx(1 / 8000)
        assert t["all"]["share_above_1p5"] == pytest.approx(3 / 8000)
        assert t["codes"][small]["share_above_1p5"] == pytest.approx(2 / 1000)


def test_tail_percentile_known_answer_of_either_sign():
    a = np.arange(1, 1001) * 1e-3                           # 0.001 to 1.000 mV
    for sign in (1, -1):
        t = model_records.tail_figures({0: sign * a})
        assert t["codes"][0]["p999_mv"] == pytest.approx(0.999, abs=1e-5)
        assert t["worst_signed_mv"] == pytest.approx(sign * 1.0)


# ---- the fixture's logs and the whole record on synthetic inputs ----

def write_dac_logs(folder, corner="tt", n=20, garble=None, seed=14):
    rng = np.random.default_rng(seed)
    for s in range(1, n + 1):
        lines = []
        for k in sm.CODES:
            step = -24e-6 + 2e-6 * k
            cur = fixture_currents(SHORT_MSB, [0.02 / np.sqrt(2 ** b) for b in range(5)], 0.03, 0.5, 0.015,
                                   1, rng, step=step)
            lines += ["idac_ua_c%d_d%s = %.6g" % (k, c, 1e6 * v[0]) for c, v in cur.items()]
        text = "\n".join(lines) + "\n"
        if garble == "garbled" and s == 7:
            text = text.replace("idac_ua_c3_d8 = ", "idac_ua_c3_d8 = x")
        if garble == "missing" and s == 7:
            text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("idac_ua_c5_d16h"))
        d = os.path.join(folder, "spec", "model_dac", "%s_sample_%d" % (corner, s))
        os.makedirs(d)
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(text)


def test_dac_fixture_reads_twenty_samples(tmp_path):
    write_dac_logs(str(tmp_path))
    sp = model_records.dac_fixture(str(tmp_path), "tt")
    assert len(sp) == 8 and all(s["samples"] == 20 for s in sp)
    assert sp[0]["carry"] == pytest.approx(0.88 * 31 / 30.88, abs=0.05)


@pytest.mark.parametrize("garble", ["garbled", "missing"])
def test_dac_fixture_fails_on_a_garbled_log(tmp_path, garble):
    write_dac_logs(str(tmp_path), garble=garble)
    with pytest.raises(sm.ModelError):
        model_records.dac_fixture(str(tmp_path), "tt")


def test_dac_fixture_fails_without_logs_with_too_few_or_at_another_corner(tmp_path):
    with pytest.raises(sm.ModelError):
        model_records.dac_fixture(str(tmp_path / "none"), "tt")
    write_dac_logs(str(tmp_path / "few"), n=5)
    with pytest.raises(sm.ModelError, match="at least"):
        model_records.dac_fixture(str(tmp_path / "few"), "tt")
    write_dac_logs(str(tmp_path / "ff"), corner="ff_hot")
    with pytest.raises(sm.ModelError, match="corner"):
        model_records.dac_fixture(str(tmp_path / "ff"), "tt")


def write_record_inputs(root, corner="tt"):
    """Synthetic inputs of the offset record: model parameters with a 1 mV step, stage and
    comparator offsets of a few mV, a quiet receiver, and the DAC fixture's logs."""
    st = sm.Stage(gm=9.5e-3, g_o=0.6e-3, c_s=2.1e-12, r_l=450.0, c_l=120e-15,
                  r_deg=[80, 100, 130, 170, 240, 340, 490, 710])
    params = dict(corner=corner, stage=sm.stage_to_dict(st), c_in=100e-15,
                  dac=[dict(step_v=1e-3, half=0.5, range_v=16e-3)] * 8)
    with open(os.path.join(root, "params.json"), "w") as f:
        json.dump(params, f)
    rng = np.random.default_rng(15)
    for bench, lines in (("model_mismatch", lambda: ["gain_dc_c%d = 2.5" % k for k in sm.CODES]
                          + ["stage_os_mv_c%d = %.4f" % (k, 3 * rng.standard_normal()) for k in sm.CODES]),
                         ("model_cmp", lambda: ["cmp_th_mv = %.4f" % (5 * rng.standard_normal())])):
        for s in range(1, 21):
            d = os.path.join(root, bench, "spec", bench, "%s_sample_%d" % (corner, s))
            os.makedirs(d)
            with open(os.path.join(d, "run.log"), "w") as f:
                f.write("\n".join(lines()) + "\n")
    f = np.logspace(6, 9.5, 60)
    for k in sm.CODES:
        d = os.path.join(root, "noise", "spec", "model_noise", corner)
        os.makedirs(d, exist_ok=True)
        np.savetxt(os.path.join(d, "model_noise_code%d" % k), np.column_stack([f, f * 0 + 1e-9, f * 0 + 1e-12]),
                   header=" frequency out_density in_density", comments="")
    write_dac_logs(os.path.join(root, "dac"), corner)


def record_args(root):
    return ["offset", "--params", os.path.join(root, "params.json"), "--mismatch", os.path.join(root, "model_mismatch"),
            "--cmp", os.path.join(root, "model_cmp"), "--noise", os.path.join(root, "noise"),
            "--dac", os.path.join(root, "dac"), "--out", os.path.join(root, "offset.json")]


def test_record_runs_and_stays_near_half_a_step(tmp_path, capsys):
    root = str(tmp_path)
    write_record_inputs(root)
    assert model_records.main(record_args(root)) == 0
    out = json.load(open(os.path.join(root, "offset.json")))
    # a 1 mV step, quiet decisions, DAC units of 2 % a unit: within 0.5 mV plus the carry's tail
    assert 0.45 < out["worst_mv"] < 0.9
    assert out["all_codes"]["share_above_1p5"] == 0.0
    assert out["codes"]["0"]["dac"]["samples"] == 20
    assert len(out["worst_code_residuals_mv"]) == model_records.DRAWS
    printed = capsys.readouterr().out
    assert "offset_p999_mv = " in printed and "dac_carry_c7 = " in printed
    png = os.path.join(root, "hist.png")
    assert model_records.main(["offset-plot", "--json", os.path.join(root, "offset.json"), "--png", png]) == 0
    assert os.path.getsize(png) > 1000


@pytest.mark.parametrize("garble", ["garbled", "missing", "none"])
def test_record_exits_nonzero_on_a_bad_dac_fixture(tmp_path, garble):
    root = str(tmp_path)
    write_record_inputs(root)
    import shutil
    shutil.rmtree(os.path.join(root, "dac"))
    if garble != "none":
        write_dac_logs(os.path.join(root, "dac"), garble=garble)
    assert model_records.main(record_args(root)) != 0


def test_plot_exits_nonzero_on_a_bad_record(tmp_path):
    bad = tmp_path / "offset.json"
    bad.write_text('{"corner": "tt"}')
    assert model_records.main(["offset-plot", "--json", str(bad), "--png", str(tmp_path / "p.png")]) != 0
    assert model_records.main(["offset-plot", "--json", str(tmp_path / "none.json"),
                               "--png", str(tmp_path / "p.png")]) != 0
