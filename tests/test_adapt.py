"""tools/adapt.py: the clock's phase, the eye at that phase, the inputs written for the logic and
the reading of its run, on inputs whose answers are known."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_eye import nrz_with_isi  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import adapt  # noqa: E402

T0 = 2e-9


def test_phase_delays_known():
    d = adapt.phase_delays()
    assert np.allclose(d, [0.05e-9, 0.55e-9, 1.05e-9, 1.55e-9, 2.05e-9])
    assert np.allclose(adapt.phase_delays(edge=5.30e-9), [0.30e-9, 0.80e-9, 1.30e-9, 1.80e-9, 2.30e-9])


def test_eye_at_phase_takes_the_right_latency():
    # main cursor 0.10 with a 0.02 post cursor, bits delayed 310 ps: at 0.55 ns the sample sits
    # 240 ps into its bit (eye 160 mV); at 0.05 ns it sits on the previous bit's edge
    t, v = nrz_with_isi(0.10, 0.02, 310e-12)
    opening, delay, values = adapt.eye_at_phase(t, v, adapt.phase_delays(), t0=T0, skip=16)
    assert abs(opening - 0.160) < 1e-3 and abs(delay - 0.55e-9) < 1e-15
    assert values.shape == (127,)


def test_eye_at_phase_off_centre_is_smaller():
    t, v = nrz_with_isi(0.10, 0.0, 310e-12, edge=200e-12)
    near_edge, _, _ = adapt.eye_at_phase(t, v, [0.35e-9], t0=T0, skip=16)
    centre, _, _ = adapt.eye_at_phase(t, v, [0.56e-9], t0=T0, skip=16)
    assert centre > near_edge and abs(centre - 0.2) < 1e-3


def test_write_inputs(tmp_path):
    samples = {c: np.linspace(-0.1, 0.1, 127) + c * 1e-3 for c in range(8)}
    transfer = {c: c * 0.012 for c in range(-32, 32)}
    adapt.write_inputs(str(tmp_path), samples, transfer, -0.0015)
    lines = (tmp_path / "samples.txt").read_text().splitlines()
    assert len(lines) == 8 and all(len(ln.split()) == 127 for ln in lines)
    assert abs(float(lines[3].split()[0]) - (-97.0)) < 1e-3
    th = (tmp_path / "thresholds.txt").read_text().splitlines()
    assert th[0] == "-1.5000" and th[1] == "-32 -384.0000" and th[-1] == "31 372.0000"
    assert len(th) == 65


def test_logic_runs_on_written_inputs(tmp_path):
    # code 5 clearly the widest: the others' eyes are 60 % of its own
    rng = np.random.default_rng(7)
    sent = rng.random(127) > 0.5
    samples = {}
    for c in range(8):
        level = 0.30 if c == 5 else 0.18
        samples[c] = np.where(sent, level, -level) + rng.uniform(-0.01, 0.01, 127)
    transfer = {c: c * 0.012 for c in range(-32, 32)}
    adapt.write_inputs(str(tmp_path), samples, transfer, 0.0)
    drive = adapt.rtl_bench.run_adapt(str(tmp_path / "samples.txt"), str(tmp_path / "thresholds.txt"),
                                      4, workdir=str(tmp_path / "logic"))
    assert drive["adapted_code"] == 5
    # edges 0.29 / -0.29 V: the last clean thresholds are 24 (0.288) and -24, an opening of 48 steps
    assert drive["eye_steps"] == 48
    assert 0 < drive["adapt_cycles"] <= 14000
