"""model/slope_adapt.py and tools/model_adapt.py: the adaptation on eyes with known answers, the
channel family's losses on the model, and parameter files that are missing or garbled."""

import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_adapt  # noqa: E402
import slope_adapt as sa  # noqa: E402
import smirel_model as sm  # noqa: E402

BITS = sm.prbs(7)
MV = 1e-3


def eye_samples(top, bottom, spread=0.1):
    """127 samples: the '1' bits from `top` up to top + spread, the '0' bits from `bottom` down to
    bottom - spread (V), spread over the pattern."""
    v = np.empty(len(BITS))
    ones, zeros = BITS > 0, BITS == 0
    v[ones] = top + spread * np.linspace(0, 1, ones.sum())[::-1]
    v[zeros] = bottom - spread * np.linspace(0, 1, zeros.sum())
    return v


def closed_samples():
    """A closed eye, dense: '1' samples from -150 to +300 mV, '0' samples from -300 to +150 mV."""
    v = np.empty(len(BITS))
    v[BITS > 0] = np.linspace(-0.15, 0.30, int(BITS.sum()))
    v[BITS == 0] = np.linspace(-0.30, 0.15, int((BITS == 0).sum()))
    return v


# ---- decisions and one code's search ----

def test_decisions_visit_every_bit_position_once():
    pos = sa.decision_samples(np.arange(127.0), p0=5)
    assert pos[0] == 5 and pos[1] == 25 and pos[7] == (5 + 140) % 127
    assert sorted(pos) == list(range(127))
    with pytest.raises(ValueError):
        sa.decision_samples(np.arange(126.0))


def test_opening_known_answer_and_twice_the_step():
    v = eye_samples(0.053, -0.047)
    m = sa.measure(v, 0.010, 0.0, 0.0)
    # thresholds 10 t mV: e_top = 5 (50 < 53 mV), e_bot = -4 (-40 >= -47 mV)
    assert (m["e_top"], m["e_bot"], m["opening"]) == (5, -4, 9)
    m2 = sa.measure(v, 0.020, 0.0, 0.0)
    assert (m2["e_top"], m2["e_bot"], m2["opening"]) == (2, -2, 4)


def test_offsets_move_the_edges_and_cancel_in_the_opening():
    v = eye_samples(0.053, -0.047)
    # monitor +3 mV: thresholds 10 t + 3 mV, e_top = 4 (43 < 53), e_bot = -5 (-47 >= -47)
    m = sa.measure(v, 0.010, 0.0, 0.003)
    assert (m["e_top"], m["e_bot"], m["opening"]) == (4, -5, 9)
    # the data comparator anywhere inside the eye: the same edges
    for off_data in (-0.040, 0.020, 0.045):
        assert sa.measure(v, 0.010, off_data, 0.003)["opening"] == 9


def test_edge_exactly_on_a_threshold_step():
    step = 0.25                                         # binary-exact thresholds
    # '1' rail exactly at 5 steps: mon = 0 there (not above), so count_top(5) = 1 and e_top = 4;
    # '0' rail exactly at -4 steps: mon = 0 there, so count_bot(-4) = 0 and e_bot = -4
    m = sa.measure(eye_samples(1.25, -1.0), step, 0.0, 0.0)
    assert (m["e_top"], m["e_bot"]) == (4, -4)
    # a hair above each: e_top = 5, e_bot = -3
    m = sa.measure(eye_samples(1.25 + 1e-9, -1.0 + 1e-9), step, 0.0, 0.0)
    assert (m["e_top"], m["e_bot"]) == (5, -3)


def test_six_probes_each_over_the_signed_range():
    m = sa.measure(eye_samples(0.053, -0.047), 0.010, 0.0, 0.0)
    assert len(m["probes"]) == 12
    assert m["probes"][0] == 0 and m["probes"][6] == -1   # -32 + 32, then +31 - 32
    assert all(sa.THR_MIN <= t <= sa.THR_MAX for t in m["probes"])


def test_range_ends():
    # an eye wider than the range: +31 and -32
    m = sa.measure(eye_samples(1.0, -1.0), 0.010, 0.0, 0.0)
    assert (m["e_top"], m["e_bot"], m["opening"]) == (31, -32, 63)
    # the data comparator below the range with a sample between it and every threshold: no t has
    # count_top = 0, so e_top = -32; nothing decides 0, so e_bot = -32: opening 0
    v = eye_samples(-0.45, -0.6)
    m = sa.measure(v, 0.010, -0.5, 0.0)
    assert (m["e_top"], m["e_bot"], m["opening"]) == (-32, -32, 0)
    # the mirror: e_bot = +31 when none, e_top = +31
    m = sa.measure(eye_samples(0.6, 0.45), 0.010, 0.5, 0.0)
    assert (m["e_top"], m["e_bot"], m["opening"]) == (31, 31, 0)


def test_closed_eye_reads_closed_with_offsets_of_either_sign():
    v = closed_samples()
    for off_data, off_mon in ((0.008, -0.008), (-0.008, 0.008), (0.012, -0.011), (0.0, 0.0)):
        m = sa.measure(v, 0.0135, off_data, off_mon)
        assert m["opening"] <= 0, (off_data, off_mon, m)


# ---- the choice over codes ----

EYES_MV = [100, 200, 300, 450, 400, 300, 200, 100]


def code_eyes(eyes_mv):
    return [eye_samples(e / 2 * MV, -e / 2 * MV) for e in eyes_mv]


def test_widest_code_known_answer_both_places():
    # monitor +4 mV, step 10 mV: a 450 mV eye has e_top = 22 (224 < 225), e_bot = -22 (-216 >= -225)
    r = sa.adapt(code_eyes(EYES_MV), 0.010, 0.002, 0.004, slope_in=0)
    assert r["slope"] == 3 and r["eye_steps"] == 44
    assert r["openings"][3] == 44 and r["probes"] == 96
    swapped = list(EYES_MV)
    swapped[3], swapped[5] = swapped[5], swapped[3]
    r = sa.adapt(code_eyes(swapped), 0.010, 0.002, 0.004, slope_in=0)
    assert r["slope"] == 5 and r["eye_steps"] == 44


def test_tie_keeps_the_lower_code():
    eyes = [100, 200, 450, 300, 200, 100, 450, 100]
    assert sa.adapt(code_eyes(eyes), 0.010, 0.0, 0.004, slope_in=0)["slope"] == 2
    # two steps wider at the higher code: it replaces
    eyes[6] = 470
    assert sa.adapt(code_eyes(eyes), 0.010, 0.0, 0.004, slope_in=0)["slope"] == 6
    # and the other way round
    eyes[2], eyes[6] = 470, 450
    assert sa.adapt(code_eyes(eyes), 0.010, 0.0, 0.004, slope_in=0)["slope"] == 2


def test_every_code_closed_keeps_slope_in():
    closed = [closed_samples()] * 8
    for slope_in in (2, 6):
        r = sa.adapt(closed, 0.0135, 0.008, -0.008, slope_in=slope_in)
        assert r["slope"] == slope_in and r["eye_steps"] == 0
        assert max(r["openings"]) <= 0
    # an opening of exactly zero at every code is closed too
    zero = [eye_samples(0.6, 0.45)] * 8
    r = sa.adapt(zero, 0.010, 0.5, 0.0, slope_in=6)
    assert r["openings"] == [0] * 8 and r["slope"] == 6 and r["eye_steps"] == 0


def test_adapt_refuses_wrong_inputs():
    with pytest.raises(ValueError):
        sa.adapt(code_eyes(EYES_MV)[:7], 0.010, 0.0, 0.0, slope_in=0)
    with pytest.raises(ValueError):
        sa.adapt(code_eyes(EYES_MV), 0.010, 0.0, 0.0, slope_in=8)


# ---- the record's picks: unequal values in both orders ----

def test_widest_eye_both_orders_and_ties():
    assert model_adapt.widest([1.0, 3.0, 2.0]) == 1
    assert model_adapt.widest([2.0, 3.0, 1.0]) == 1
    assert model_adapt.widest([3.0, 1.0, 3.0]) == 0


def test_worst_seed_both_orders():
    a = dict(seed=1, ratio=0.97, slope=4)
    b = dict(seed=2, ratio=0.92, slope=3)
    assert model_adapt.worst_seed([a, b])["seed"] == 2
    assert model_adapt.worst_seed([b, a])["seed"] == 2
    closed = dict(seed=3, ratio=None, slope=4)
    assert model_adapt.worst_seed([closed, a])["seed"] == 1
    assert model_adapt.worst_seed([a, dict(seed=4, ratio=0.97, slope=5)])["seed"] == 1


def test_eyes_beyond_the_range_tie_and_are_counted():
    # eyes of 700-900 mV with a 10 mV step (range -320..+310 mV): every wide code reads 63
    eyes = [700, 720, 760, 800, 900, 850, 300, 200]
    got, best, runs = model_adapt.run_case(code_eyes(eyes), BITS, 0.010, [(0.0, 0.004)], slope_in=4)
    assert best == 4 and runs[0]["slope"] == 0 and runs[0]["eye_steps"] == 63
    assert runs[0]["edges_at_range_end"] == 6
    assert runs[0]["ratio"] == pytest.approx(700 / 900, abs=1e-6)


def test_offsets_are_fixed_by_seed_and_have_the_sigma():
    d1 = model_adapt.offsets(400, 9e-3, 9e-3)
    assert d1 == model_adapt.offsets(400, 9e-3, 9e-3)
    x = np.array(d1)
    assert np.std(x[:, 0]) == pytest.approx(9e-3, rel=0.15)
    assert np.std(x[:, 1]) == pytest.approx(9e-3, rel=0.15)
    assert abs(np.corrcoef(x[:, 0], x[:, 1])[0, 1]) < 0.15


def bench_stage():
    return sm.Stage(gm=9.5e-3, g_o=0.6e-3, c_s=2.1e-12, r_l=450.0, c_l=120e-15,
                    r_deg=[80, 100, 130, 170, 240, 340, 490, 710])


def test_fixed_phase_samples_give_the_phase_code_its_own_eye():
    ladder = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    samples, own, delay = model_adapt.code_samples(bench_stage(), 105e-15, ladder, BITS, 16, 4)
    eyes = [model_adapt.eye_of(s, BITS) for s in samples]
    assert eyes[4] == pytest.approx(own[4], abs=1e-12)
    assert all(eyes[c] <= own[c] + 1e-12 for c in sa.CODES)
    assert 0 < delay < 2.5e-9


# ---- channel family (the model's own representation) ----

LOSSES = (6.0, 8.0, 10.0, 12.0)


@pytest.mark.parametrize("c_rx", [105e-15, 110e-15])
def test_channel_family_losses(c_rx):
    base = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    lengths = []
    for loss in LOSSES:
        ladder, length = sm.channel_of_loss(base, loss)
        got = sm.channel_loss_db(ladder, [1e3, 1e9], c_in=c_rx)
        print("channel %g dB, route x %.4f, %.0f fF: %.3f dB at 1 GHz, %.4f dB at DC"
              % (loss, length, c_rx * 1e15, got[1], got[0]))
        assert got[1] == pytest.approx(loss, abs=0.2)
        assert abs(got[0]) < 0.5
        lengths.append(length)
    assert lengths == sorted(lengths)
    assert lengths[1] == pytest.approx(1.0, abs=0.01)  # the 8 dB member is the bench's channel


def test_route_scaling_keeps_the_pads():
    base = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    two = sm.route_scaled(base, 2.0)
    assert two[0][1] == pytest.approx(0.5e-12)          # launch pad
    assert two[1][1] == pytest.approx(120.0) and two[2][1] == pytest.approx(0.61e-12)
    assert two[-1][1] == pytest.approx(0.4e-12 + 0.61e-12)
    assert [v for _, v in sm.route_scaled(base, 1.0)] == pytest.approx([v for _, v in base])
    with pytest.raises(sm.ModelError):
        sm.route_scaled(base[:-1], 1.5)
    with pytest.raises(sm.ModelError):
        sm.route_scaled(base, 0.0)


def test_channel_spice_reads_back(tmp_path):
    base = sm.read_channel(os.path.join(ROOT, "benches", "channel.spice"))
    ladder, _ = sm.channel_of_loss(base, 12.0)
    path = tmp_path / "ch.spice"
    path.write_text(sm.channel_spice(ladder, "channel"))
    back = sm.read_channel(str(path))
    assert [k for k, _ in back] == [k for k, _ in ladder]
    assert np.allclose([v for _, v in back], [v for _, v in ladder], rtol=1e-5)


# ---- the record: a run, and parameter files that are missing or garbled ----

def params_file(path, corner="tt", **change):
    d = dict(corner=corner, stage=sm.stage_to_dict(bench_stage()), dac=[dict(step_v=3e-3, half=0.5,
             range_v=45e-3)] * 8, c_in=105e-15)
    d.update(change)
    path.write_text(json.dumps(d))
    return str(path)


def test_record_runs_and_writes_its_table(tmp_path, capsys):
    p = params_file(tmp_path / "tt.json")
    out = tmp_path / "adapt.json"
    rc = model_adapt.main(["--params", "tt=" + p, "--step", "tt=13.5", "--losses", "8,12", "--seeds", "3",
                           "--spu", "16", "--out", str(out)])
    text = capsys.readouterr().out
    assert rc == 0, text
    assert "| tt | 8 dB |" in text and "| tt | 12 dB |" in text
    rows = json.loads(out.read_text())["rows"]
    assert len(rows) == 2
    for r in rows:
        assert r["best_eye_mv"] == pytest.approx(max(r["eye_mv"]))
        assert r["ratio"] <= 1.0 and len(r["runs"]) == 3
        assert r["eye_steps_mv"] <= r["eye_mv"][r["adapted_code"]] + 1e-9


def garbled_cases(tmp_path):
    bad_stage = sm.stage_to_dict(bench_stage())
    bad_stage["gm"] = -1.0
    short_stage = sm.stage_to_dict(bench_stage())
    del short_stage["c_l"]
    cases = {
        "missing": str(tmp_path / "none.json"),
        "not_json": str(tmp_path / "a.json"),
        "no_stage": str(tmp_path / "b.json"),
        "stage_out_of_range": params_file(tmp_path / "c.json", stage=bad_stage),
        "stage_short": params_file(tmp_path / "d.json", stage=short_stage),
        "c_in_text": params_file(tmp_path / "e.json", c_in="fast"),
        "c_in_nan": params_file(tmp_path / "f.json", c_in=float("nan")),
        "other_corner": params_file(tmp_path / "g.json", corner="ff_hot"),
    }
    (tmp_path / "a.json").write_text('{"corner": "tt", "stage": {"gm": 0.0')
    (tmp_path / "b.json").write_text('{"corner": "tt", "dac": [], "c_in": 1e-13}')
    return cases


@pytest.mark.parametrize("case", ["missing", "not_json", "no_stage", "stage_out_of_range", "stage_short",
                                  "c_in_text", "c_in_nan", "other_corner"])
def test_record_fails_on_a_bad_parameter_file(tmp_path, case):
    path = garbled_cases(tmp_path)[case]
    assert model_adapt.main(["--params", "tt=" + path, "--step", "tt=13.5", "--seeds", "1"]) != 0


def test_record_fails_without_a_step(tmp_path):
    p = params_file(tmp_path / "tt.json")
    with pytest.raises(SystemExit) as e:
        model_adapt.main(["--params", "tt=" + p, "--seeds", "1"])
    assert e.value.code != 0


@pytest.mark.parametrize("step", ["ss_cold=15", "tt=fast", "tt", "tt=0.01", "tt=nan"])
def test_record_fails_on_a_bad_step(tmp_path, step):
    p = params_file(tmp_path / "tt.json")
    assert model_adapt.main(["--params", "tt=" + p, "--step", step, "--seeds", "1"]) != 0


def test_ratio_formats_closed():
    assert model_adapt.fmt_ratio(None) == "closed"
    assert model_adapt.fmt_ratio(0.9424) == "0.942"
