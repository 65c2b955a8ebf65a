"""model/smirel_model.py and tools/model_bench.py: known answers, fits that recover known
parameters, and missing or garbled simulation outputs, which must fail."""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import smirel_model as sm  # noqa: E402
import model_bench  # noqa: E402


# ---- the first-order stage: closed-form peaking ----

def test_single_zero_and_pole_known_peaking():
    # |H(f)| = sqrt(1 + (f/fz)^2) / sqrt(1 + (f/fp)^2); fz = 100 MHz, fp = 400 MHz, no output pole
    fz, fp = 100e6, 400e6
    want = 10 * math.log10((1 + (1e9 / fz) ** 2) / (1 + (1e9 / fp) ** 2)) \
        - 10 * math.log10((1 + (20e6 / fz) ** 2) / (1 + (20e6 / fp) ** 2))
    got = sm.peaking_first_order_db(1.0, 2 * math.pi * fz, 2 * math.pi * fp, 1e30)
    assert got == pytest.approx(want, abs=1e-9)
    assert got == pytest.approx(11.28, abs=0.01)       # the number itself, typed in
    # a pole at half (or twice) the frequency moves it far more than a rounding
    assert abs(sm.peaking_first_order_db(1.0, 2 * math.pi * fz, math.pi * fp, 1e30) - got) > 2
    # swapped pole and zero: a loss of the same size
    assert sm.peaking_first_order_db(1.0, 2 * math.pi * fp, 2 * math.pi * fz, 1e30) == pytest.approx(-got)


def test_stage_without_output_conductance_is_the_first_order_form():
    st = sm.Stage(gm=10e-3, g_o=1e-12, c_s=2e-12, r_l=400.0, c_l=100e-15, r_deg=[200.0] * 8)
    fo = st.first_order(0)
    assert fo["a0"] == pytest.approx(2.0)               # 10 mS x 400 / (1 + 10 mS x 100)
    assert fo["wz"] == pytest.approx(2.5e9)             # 1 / (200 x 2 pF)
    assert fo["wp1"] == pytest.approx(5e9)              # wz (1 + gm R_deg / 2)
    assert fo["wp2"] == pytest.approx(2.5e10)           # 1 / (400 x 100 fF)
    f = np.logspace(6, 10, 41)
    s = 2j * np.pi * f
    h = sm.first_order_h(s, fo["a0"], fo["wz"], fo["wp1"], fo["wp2"])
    assert np.allclose(np.abs(st.h(s, 0)), np.abs(h), rtol=1e-6)
    assert st.peaking_db(0) == pytest.approx(
        sm.peaking_first_order_db(fo["a0"], fo["wz"], fo["wp1"], fo["wp2"]), abs=1e-6)


def test_output_conductance_lowers_the_dc_gain():
    st = sm.Stage(gm=10e-3, g_o=0.5e-3, c_s=2e-12, r_l=400.0, c_l=100e-15, r_deg=[200.0] * 8)
    # H(0) = gm R_L / (1 + (gm + g_o) R_deg/2 + g_o R_L) = 4 / (1 + 1.05 + 0.2)
    assert st.gain([1.0], 0)[0] == pytest.approx(4 / 2.25, rel=1e-6)
    # Norton: the open-circuit gain is G_sc times Z_out at every frequency
    s = 2j * np.pi * np.logspace(6, 10, 21)
    assert np.allclose(st.h(s, 0), st.g_sc(s, 0) * st.z_out(s, 0), rtol=1e-9)


# ---- the fit recovers known parameters ----

def synthetic(st, f):
    s = 2j * np.pi * f
    return (np.array([st.g_sc(s, k) for k in sm.CODES]),
            np.array([st.z_out(s, k) for k in sm.CODES]))


def test_fit_recovers_known_stage():
    true = sm.Stage(gm=9.5e-3, g_o=0.6e-3, c_s=2.1e-12, r_l=450.0, c_l=120e-15,
                    r_deg=[80, 100, 130, 170, 240, 340, 490, 710])
    f = np.logspace(6, math.log10(5e9), 75)
    g, z = synthetic(true, f)
    st = sm.fit_stage(f, -g, z)                         # the fixture's current has the other sign
    for name in ("gm", "g_o", "c_s", "r_l", "c_l"):
        assert getattr(st, name) == pytest.approx(getattr(true, name), rel=1e-3), name
    assert np.allclose(st.r_deg, true.r_deg, rtol=1e-3)
    for k in sm.CODES:
        assert st.peaking_db(k) == pytest.approx(true.peaking_db(k), abs=1e-3)


def test_fit_fails_on_data_it_cannot_fit():
    true = sm.Stage(gm=9.5e-3, g_o=0.6e-3, c_s=2.1e-12, r_l=450.0, c_l=120e-15,
                    r_deg=[80, 100, 130, 170, 240, 340, 490, 710])
    f = np.logspace(6, math.log10(5e9), 75)
    g, z = synthetic(true, f)
    z = z * (1 + 0.5 * np.sin(np.log(f)))[None, :]      # not an impedance of this circuit
    with pytest.raises(sm.ModelError, match="residual"):
        sm.fit_stage(f, g, z)


def test_fit_fails_on_a_sign_change_over_codes():
    true = sm.Stage(gm=9.5e-3, g_o=0.6e-3, c_s=2.1e-12, r_l=450.0, c_l=120e-15,
                    r_deg=[80, 100, 130, 170, 240, 340, 490, 710])
    f = np.logspace(6, math.log10(5e9), 75)
    g, z = synthetic(true, f)
    g[3] = -g[3]
    with pytest.raises(sm.ModelError, match="sign"):
        sm.fit_stage(f, g, z)


# ---- offset DAC and calibration ----

def test_dac_from_currents_known_answer():
    # 2 I_u = 20 uA per code, G_m0 = 5 mS: step 4 mV; half-step unit +0.5 step
    i0, i31 = 310e-6, -310e-6
    d = sm.dac_from_currents(i0, i31, i16=0.0, i16h=10e-6, gm0=5e-3)
    assert d["step_v"] == pytest.approx(4e-3)
    assert d["half"] == pytest.approx(0.5)
    assert d["range_v"] == pytest.approx(62e-3)
    # the unit steered the other way reads -0.5
    assert sm.dac_from_currents(i0, i31, 0.0, -10e-6, 5e-3)["half"] == pytest.approx(-0.5)


def test_calibration_rounds_known_cases():
    rng = np.random.default_rng(1)
    res, code = sm.calibrate(np.array([3.3e-3, -5.2e-3]), 1e-3, 0.5, 0.0, rng)
    assert list(code) == [19, 10]
    assert res == pytest.approx([-0.2e-3, 0.3e-3])


def test_calibration_residual_within_half_a_step_over_the_range():
    rng = np.random.default_rng(2)
    v = np.linspace(-15.4e-3, 15.4e-3, 2001)
    res, _ = sm.calibrate(v, 1e-3, 0.5, 0.0, rng)
    assert np.max(np.abs(res)) <= 0.5e-3 + 1e-12
    # without the half-step unit the search truncates: up to a whole step, one sign only
    res0, _ = sm.calibrate(v, 1e-3, 0.0, 0.0, rng)
    assert np.max(res0) == pytest.approx(1e-3, abs=2e-5) and np.min(res0) >= -1e-12


# ---- noise ----

def test_colored_noise_has_the_density_rms():
    rng = np.random.default_rng(3)
    f = np.linspace(0, 1e9, 201)
    dens = np.full_like(f, 10e-9)                       # 10 nV/rtHz to 1 GHz: 316 uV rms
    x = sm.colored_noise(f, dens, 1 << 16, 25e-12, rng)
    assert sm.noise_rms(f, dens) == pytest.approx(316.2e-6, rel=1e-3)
    assert np.std(x) == pytest.approx(316.2e-6, rel=0.05)


# ---- supply rejection ----

def test_supply_fit_recovers_a_known_transfer():
    f = np.logspace(7, 9, 41)
    # a filtered path (8 mV/V, pole 20 MHz) against a capacitive one: a notch near 60 MHz
    p = dict(poles_hz=[20e6, 100e6, 200e6, 1e9, 3e9], coef=[8e-3, 0.0, 0.0, 0.0, 0.0, -2.2e-12])
    h = sm.supply_h(p, f)
    q = sm.fit_supply(f, h)
    assert np.allclose(sm.psrr_db(q, f), sm.psrr_db(p, f), atol=0.05)
    assert sm.psrr_db(p, [1.0])[0] == pytest.approx(-20 * math.log10(8e-3), abs=1e-6)


def test_supply_fit_fails_on_noise():
    f = np.logspace(7, 9, 41)
    h = np.random.default_rng(4).standard_normal(41) * 1e-3 + 1e-4j
    with pytest.raises(sm.ModelError):
        sm.fit_supply(f, h)


# ---- channel ----

def test_channel_read_from_its_elements_is_8db_at_1ghz():
    ladder = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    assert [k for k, _ in ladder] == ["C", "R", "C", "R", "C", "R", "C", "R", "C"]
    h = sm.channel_h(ladder, [1e3, 1e9], 50.0, 105e-15)
    assert 20 * math.log10(abs(h[0])) == pytest.approx(0.0, abs=0.01)
    assert -20 * math.log10(abs(h[1])) == pytest.approx(8.0, abs=0.2)


def test_channel_unread_line_fails():
    with pytest.raises(sm.ModelError, match="unread"):
        sm.read_channel(os.path.join(CASES, "model_channel_garbled.spice"))


# ---- simulation outputs: missing and garbled fail ----

def test_wrdata_reads_the_case():
    d = sm.read_wrdata(os.path.join(CASES, "model_zout_good"), ["z_re", "z_im"])
    assert d.shape == (12, 3) and d[0, 1] == pytest.approx(419.065)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(sm.ModelError):
        sm.read_wrdata(str(tmp_path / "model_zout_code0"), ["z_re", "z_im"])


@pytest.mark.parametrize("case", ["model_zout_garbled", "model_zout_nan", "model_zout_header"])
def test_wrdata_garbled_fails(case):
    with pytest.raises(sm.ModelError):
        sm.read_wrdata(os.path.join(CASES, case), ["z_re", "z_im"])


def test_bench_fixture_reading_fails_on_a_garbled_file(tmp_path):
    f = np.logspace(6, math.log10(5e9), 75)
    for k in sm.CODES:
        np.savetxt(tmp_path / ("model_gm_code%d" % k), np.column_stack([f] + [f * 0 + 1e-3] * 4),
                   header=" frequency gm_re gm_im yin_re yin_im", comments="")
        np.savetxt(tmp_path / ("model_zout_code%d" % k), np.column_stack([f, f * 0 + 400, f * 0]),
                   header=" frequency z_re z_im", comments="")
    model_bench.read_fixture(str(tmp_path))             # well formed: reads
    shutil.copy(os.path.join(CASES, "model_zout_garbled"), tmp_path / "model_zout_code5")
    with pytest.raises(sm.ModelError):
        model_bench.read_fixture(str(tmp_path))
    os.remove(tmp_path / "model_zout_code5")
    with pytest.raises(sm.ModelError):
        model_bench.read_fixture(str(tmp_path))


def test_bench_exits_nonzero_without_its_run_folder(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_bench.py"),
                        "--dir", str(tmp_path / "none")], capture_output=True, text=True, env=env)
    assert p.returncode != 0


# ---- long eye ----

def test_prbs_matches_the_benches_prbs7_and_has_the_period():
    import prbs7
    assert np.array_equal(sm.prbs(7), prbs7.prbs7())
    b = sm.prbs(15)
    assert len(b) == 32767 and int(b.sum()) == 16384


def test_eye_of_a_known_two_tap_channel():
    bits = sm.prbs(7)
    spu = 8
    h = lambda f: np.ones_like(f)                       # noqa: E731
    y = sm.received_wave(bits, h, spu, swing=0.4, edge=1e-15)
    # a post-cursor of 0.25 one UI later: opening 2 x 0.2 x (1 - 0.25) = 0.3 V, latency 0
    y2 = y + 0.25 * np.roll(y, spu)
    e = sm.eye_at(y2, bits, spu)
    assert e["eye"] == pytest.approx(0.3, abs=1e-3) and e["latency"] == 0
    # delayed by 3 UI: the same opening, latency 3
    e3 = sm.eye_at(np.roll(y2, 3 * spu), bits, spu)
    assert e3["eye"] == pytest.approx(0.3, abs=1e-3) and e3["latency"] == 3
    # a threshold of +0.1 V: the margin shrinks by 0.2 V and nothing errs; +0.2 V: errors
    assert sm.eye_at(y2, bits, spu, threshold=0.1)["margin"] == pytest.approx(0.1, abs=1e-3)
    assert sm.eye_at(y2, bits, spu, threshold=0.1)["errors"] == 0
    assert sm.eye_at(y2, bits, spu, threshold=0.2)["errors"] > 0


def test_received_wave_inverts_with_the_transfer():
    bits = sm.prbs(7)
    y = sm.received_wave(bits, lambda f: -np.ones_like(f), 8, swing=0.4, edge=1e-15)
    assert sm.eye_at(y, bits, 8)["eye"] < 0


def test_records_fail_on_missing_inputs(tmp_path):
    import model_records
    assert model_records.main(["psrr", "--supply", str(tmp_path)]) != 0
    assert model_records.main(["offset", "--params", str(tmp_path / "none.json"), "--mismatch",
                               str(tmp_path), "--cmp", str(tmp_path), "--noise", str(tmp_path),
                               "--dac", str(tmp_path)]) != 0


# ---- the bench's figures: worst error and smallest step, both orders ----

def bench_stage():
    return sm.Stage(gm=9.5e-3, g_o=0.6e-3, c_s=2.1e-12, r_l=450.0, c_l=120e-15,
                    r_deg=[80, 100, 130, 170, 240, 340, 490, 710])


def dac_stub():
    return [dict(step_v=3e-3, half=0.5, range_v=45e-3)] * 8


def test_bench_takes_the_largest_error_of_either_sign():
    st = bench_stage()
    model = [st.peaking_db(k) for k in sm.CODES]
    for big, small in ((2, 6), (6, 2)):
        sim = list(model)
        sim[big] = model[big] + 0.4                     # model 0.4 dB low
        sim[small] = model[small] - 0.3                 # model 0.3 dB high
        out = model_bench.model_figures(st, sim, dac_stub())
        assert out["peak_err_db"] == pytest.approx(0.4, abs=1e-9)
        assert out["err_db_c%d" % big] == pytest.approx(-0.4, abs=1e-9)


def test_bench_finds_the_smallest_code_step_anywhere():
    st = bench_stage()
    steps = np.diff([st.peaking_db(k) for k in sm.CODES])
    out = model_bench.model_figures(st, [0.0] * 8, dac_stub())
    assert out["min_code_step_db"] == pytest.approx(steps.min())
    for code in (1, 5):                                 # two codes made equal, low and high
        r = list(st.r_deg)
        r[code + 1] = r[code]
        st2 = sm.Stage(st.gm, st.g_o, st.c_s, st.r_l, st.c_l, r)
        out = model_bench.model_figures(st2, [0.0] * 8, dac_stub())
        assert out["min_step_code"] == code and abs(out["min_code_step_db"]) < 1e-9
