"""tools/eye.py on signals whose eye is known."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from toolrun import run_tool, write_wave  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
EYE = os.path.join(ROOT, "tools", "eye.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
from prbs7 import UI, prbs7  # noqa: E402
from eye import WaveError  # noqa: E402

T0 = 2e-9
STEP = 2e-12


def nrz_with_isi(main, post, delay, nbits=3 * 127, edge=40e-12, sign=1.0, post2=0.0):
    """v = main*s[k] + post*s[k-1] + post2*s[k-2] (s = +-1 from PRBS7), bits delayed
    by `delay`, linear edges of `edge`; zero before the pattern.
    Eye = 2 (largest tap - sum of the others' magnitudes), at the latency of that tap."""
    t = np.arange(0.0, T0 + (nbits + 2) * UI + delay, STEP)
    s = np.where(prbs7(nbits) == 1, 1.0, -1.0)
    levels = (main * s + post * np.concatenate([[0.0], s[:-1]])
              + post2 * np.concatenate([[0.0, 0.0], s[:-2]]))
    # waveform through the bit boundaries (edge centred on each boundary)
    tb = T0 + delay + np.arange(nbits) * UI
    pts_t = [0.0]
    pts_v = [0.0]
    prev = 0.0
    for k in range(nbits):
        pts_t += [tb[k] - edge / 2, tb[k] + edge / 2]
        pts_v += [prev, levels[k]]
        prev = levels[k]
    pts_t.append(t[-1] + 1e-9)
    pts_v.append(prev)
    return t, sign * np.interp(t, pts_t, pts_v)


def write(path, t, v):
    write_wave(path, t, v, fmt=" %.7e")


def run(d, *args):
    return run_tool([EYE, "--bench", "eye", "--dir", str(d)] + list(args), timeout=300)


def write_codes(d, params):
    for code, (main, post, delay, sign) in enumerate(params):
        t, v = nrz_with_isi(main, post, delay, sign=sign)
        write(d / ("eye_code%d.txt" % code), t, v)


BASE = [(0.10, 0.02, 310e-12, 1.0)] * 8     # eye 160 mV


def test_known_eye_and_best_code(tmp_path):
    params = list(BASE)
    params[5] = (0.12, 0.01, 730e-12, 1.0)   # eye 220 mV, more latency
    params[2] = (0.05, 0.03, 120e-12, 1.0)   # eye 40 mV
    write_codes(tmp_path, params)
    rc, f, out = run(tmp_path)
    assert rc == 0, out
    assert abs(f["eye_code0_mv"] - 160.0) < 0.5
    assert abs(f["eye_code2_mv"] - 40.0) < 0.5
    assert abs(f["eye_code5_mv"] - 220.0) < 0.5
    assert f["best_code"] == 5 and abs(f["eye_mv"] - 220.0) < 0.5


def test_best_code_other_order(tmp_path):
    params = list(BASE)
    params[1] = (0.12, 0.01, 310e-12, 1.0)   # 220 mV at code 1
    params[6] = (0.11, 0.01, 310e-12, 1.0)   # 200 mV at code 6
    write_codes(tmp_path, params)
    rc, f, out = run(tmp_path)
    assert rc == 0, out
    assert f["best_code"] == 1 and abs(f["eye_mv"] - 220.0) < 0.5
    params[1], params[6] = params[6], params[1]
    write_codes(tmp_path, params)
    rc, f, out = run(tmp_path)
    assert f["best_code"] == 6 and abs(f["eye_mv"] - 220.0) < 0.5


def test_later_cursor_is_found(tmp_path):
    params = [(0.05, 0.08, 310e-12, 1.0)] * 8  # the post cursor is larger: 60 mV, 1 UI later
    write_codes(tmp_path, params)
    rc, f, out = run(tmp_path)
    assert rc == 0, out
    assert abs(f["eye_mv"] - 60.0) < 0.5
    assert "t0 + k UI + %.1f ps" % (310 + 500 + 20) in out


def test_closed_eye_is_negative(tmp_path):
    for code in range(8):                      # three equal taps: 2 (0.05 - 0.10) = -100 mV
        t, v = nrz_with_isi(0.05, 0.05, 310e-12, post2=0.05)
        write(tmp_path / ("eye_code%d.txt" % code), t, v)
    rc, f, out = run(tmp_path)
    assert rc == 0, out
    assert abs(f["eye_mv"] - (-100.0)) < 0.5


def test_swapped_sign_closes_the_eye(tmp_path):
    params = [(0.10, 0.0, 310e-12, -1.0)] * 8  # outp and outn swapped
    write_codes(tmp_path, params)
    rc, f, out = run(tmp_path)
    assert rc == 0, out
    assert f["eye_mv"] < 0


def test_delay_beyond_search_is_not_found(tmp_path):
    params = [(0.10, 0.0, 3.2e-9, 1.0)] * 8    # latency past --max-delay 2.5 ns
    write_codes(tmp_path, params)
    rc, f, out = run(tmp_path)
    assert rc == 0 and f["eye_mv"] < 0
    rc, f, out = run(tmp_path, "--max-delay", "4e-9")
    assert rc == 0 and abs(f["eye_mv"] - 200.0) < 0.5


def test_missing_code_fails(tmp_path):
    write_codes(tmp_path, BASE)
    os.remove(tmp_path / "eye_code3.txt")
    rc, f, out = run(tmp_path)
    assert rc != 0 and "eye_code3" in out and "eye_mv" not in f


def test_empty_file_fails(tmp_path):
    write_codes(tmp_path, BASE)
    (tmp_path / "eye_code7.txt").write_text("")
    rc, f, out = run(tmp_path)
    assert rc != 0 and "empty" in out


def test_garbled_file_fails(tmp_path):
    write_codes(tmp_path, BASE)
    with open(tmp_path / "eye_code4.txt", "a") as fh:
        fh.write(" 1.0e-7 nan-ish\n")
    rc, f, out = run(tmp_path)
    assert rc != 0 and "eye_mv" not in f


def test_short_record_fails(tmp_path):
    write_codes(tmp_path, BASE)
    t, v = nrz_with_isi(0.1, 0.0, 310e-12, nbits=200)   # ends inside the judged period
    write(tmp_path / "eye_code0.txt", t, v)
    rc, f, out = run(tmp_path)
    assert rc != 0 and "does not cover" in out


def test_no_run_folder_fails():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([sys.executable, EYE, "--bench", "eye"], capture_output=True, text=True,
                       env=env)
    assert p.returncode != 0


# ---- samples_at, edges_at: one delay, one period ----

def test_edges_at_known_levels():
    import eye
    t, v = nrz_with_isi(0.10, 0.02, 310e-12)    # ones at 0.12 or 0.08, zeros at -0.08 or -0.12
    top, bottom, ones_mean, zeros_mean = eye.edges_at(t, v, T0, 127, 310e-12 + 250e-12)
    assert abs(top - 0.08) < 1e-4 and abs(bottom + 0.08) < 1e-4
    assert 0.08 < ones_mean < 0.12 and -0.12 < zeros_mean < -0.08


def test_edges_at_swapped_sign_reads_closed():
    import eye
    t, v = nrz_with_isi(0.10, 0.0, 310e-12, sign=-1.0)
    top, bottom, _, _ = eye.edges_at(t, v, T0, 127, 560e-12)
    assert abs(top + 0.10) < 1e-4 and abs(bottom - 0.10) < 1e-4


def test_samples_at_orders_by_pattern_position():
    import eye
    t, v = nrz_with_isi(0.10, 0.0, 310e-12)
    values, sent = eye.samples_at(t, v, T0, 127, 560e-12)
    assert values.shape == (127,) and np.all((values > 0) == sent)
    # a skip one bit later gives the same positions, so the same values
    values2, _ = eye.samples_at(t, v, T0, 128, 560e-12)
    assert np.allclose(values, values2)


def test_samples_at_outside_the_file_fails():
    import eye
    t, v = nrz_with_isi(0.10, 0.0, 310e-12, nbits=200)
    with pytest.raises(WaveError, match="does not cover"):
        eye.samples_at(t, v, T0, 127, 560e-12)
