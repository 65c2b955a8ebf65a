"""tools/monitor.py: the threshold transfer's reading, the probes' codes, the clock's alignment and
the counts of decisions, on inputs whose answers are known."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from toolrun import write_wave  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import monitor  # noqa: E402
from eye import WaveError  # noqa: E402

STEP = 12e-3


def write_transfer(path, step=STEP, offset=0.0, skip=None, extra=""):
    rows = ["code threshold_mv"]
    for c in range(-32, 32):
        if c != skip:
            rows.append("%d %.4f" % (c, (c * step + offset) * 1e3))
    path.write_text("\n".join(rows) + "\n" + extra)


# ---- read_transfer ----

def test_transfer_read(tmp_path):
    write_transfer(tmp_path / "t.txt", offset=2e-3)
    tr = monitor.read_transfer(str(tmp_path / "t.txt"))
    assert abs(tr[-32] - (-0.384 + 0.002)) < 1e-7 and abs(tr[31] - 0.374) < 1e-7


@pytest.mark.parametrize("case", ["missing", "short", "garbled", "twice", "nan"])
def test_transfer_bad_fails(tmp_path, case):
    p = tmp_path / "t.txt"
    if case == "short":
        write_transfer(p, skip=7)
    elif case == "garbled":
        write_transfer(p, extra="12 twelve\n")
    elif case == "twice":
        write_transfer(p, extra="5 60.0\n")
    elif case == "nan":
        write_transfer(p, extra="40 nan\n")
    with pytest.raises(monitor.BenchError):
        monitor.read_transfer(str(p))


# ---- probe_codes ----

def transfer(step=STEP, offset=0.0):
    return {c: c * step + offset for c in range(-32, 32)}


def test_probe_codes_known():
    # edges 0.250 / -0.190 V: the last codes inside are 20 (0.240) and -15 (-0.180)
    codes = monitor.probe_codes(transfer(), 0.250, -0.190, 0.334, -0.300)
    assert codes == (20 - 3, 28, -15 + 3, -25)


def test_probe_codes_follow_the_transfer_offset():
    # a 5 mV offset moves the code just inside the upper edge 0.245 from 20 to 19
    codes = monitor.probe_codes(transfer(offset=0.006), 0.245, -0.190, 0.330, -0.300)
    assert codes[0] == 19 - 3


def test_probe_codes_upper_and_lower_not_swapped():
    top_inside, top_rail, bottom_inside, bottom_rail = monitor.probe_codes(
        transfer(), 0.100, -0.300, 0.200, -0.340)
    assert top_inside < top_rail and bottom_rail < bottom_inside
    assert transfer()[top_inside] < 0.100 and transfer()[bottom_inside] > -0.300


@pytest.mark.parametrize("top,bottom", [(-0.400, -0.500), (0.300, 0.390), (-0.370, -0.380)])
def test_probe_codes_beyond_range_fail(top, bottom):
    with pytest.raises(monitor.BenchError):
        monitor.probe_codes(transfer(), top, bottom, 0.0, 0.0)


def test_unsigned_codes():
    assert monitor.unsigned(-1) == 63 and monitor.unsigned(-32) == 32 and monitor.unsigned(31) == 31
    with pytest.raises(monitor.BenchError):
        monitor.unsigned(32)
    assert ".param slope_code=4 ua=61 ub=28 t0rx=84.5n" == monitor.probe_line(4, -3, 28, 84.5e-9)


def test_probe_t0_known():
    assert abs(monitor.probe_t0(0.55e-9) - (105.05e-9 - 20e-9 - 0.55e-9)) < 1e-15
    # a comparator that samples 115 ps after the edge: the pattern starts 115 ps later
    assert abs(monitor.probe_t0(0.55e-9, 115e-12) - (105.05e-9 - 20e-9 - 0.55e-9 + 115e-12)) < 1e-15
    with pytest.raises(monitor.BenchError):
        monitor.probe_t0(3e-9)
    with pytest.raises(monitor.BenchError):
        monitor.probe_t0(0.55e-9, -20e-12)


# ---- aperture_from ----

def test_aperture_known():
    d = [1] * 24 + [0] * 19               # crossings at -120 + 10 k ps: last 1 at 110, first 0 at 120
    assert abs(monitor.aperture_from(d) - 115e-12) < 1e-16
    d = [1] * 5 + [0] * 38
    assert abs(monitor.aperture_from(d) - (-75e-12)) < 1e-16


@pytest.mark.parametrize("d", [[1] * 43, [0] * 43, [0] * 20 + [1] * 23, [1] * 10 + [0] * 3 + [1] * 2 + [0] * 28,
                               [1] * 20 + [-1] + [0] * 22])
def test_aperture_bad_fails(d):
    with pytest.raises(monitor.BenchError):
        monitor.aperture_from(d)


def test_aperture_deck_expands():
    text = monitor.expand_deck(os.path.join(ROOT, monitor.APERTURE_DECK), "/h", "/n",
                               param_line=".param vcm=1.3098", param_pattern=monitor.APERTURE_PARAM)
    assert ".param vcm=1.3098" in text and "wrdata aperture_mon v(mon)" in text


# ---- count_probes ----

def levels_wave(bits, t_first, vdd=1.8, period=10e-9):
    """A comparator output that holds bits[i] from 1 ns after edge i to the next edge."""
    t = [0.0]
    v = [0.0]
    for i, b in enumerate(bits):
        t0 = t_first + i * period
        t += [t0 + 1e-9, t0 + 1.1e-9]
        v += [v[-1], vdd * b]
    t.append(t_first + len(bits) * period + 5e-9)
    v.append(v[-1])
    tt = np.arange(0, t[-1], 50e-12)
    return tt, np.interp(tt, t, v)


def test_counts_known():
    t1 = (105.05e-9, 435.05e-9)
    n = 40
    cmp = np.zeros(n)
    mon = np.zeros(n)
    # probe 1 (decisions 0-29 after 105.05 ns): cmp 1 mon 0 four times, cmp 0 mon 1 twice
    cmp[:10] = 1
    mon[:6] = 1
    mon[12:14] = 1
    ct, cv = levels_wave(np.concatenate([cmp, cmp]), t1[0])
    mt, mv = levels_wave(np.concatenate([mon, mon]), t1[0])
    # probe 2 starts 33 decisions later: a different slice of the same pattern
    got = monitor.count_probes((ct, cv), (mt, mv), 1.8, t_first=t1, count=30)
    assert got[0] == (4, 2)
    c2 = np.concatenate([cmp, cmp])[33:63]
    m2 = np.concatenate([mon, mon])[33:63]
    assert got[1] == (int(np.sum((c2 == 1) & (m2 == 0))), int(np.sum((c2 == 0) & (m2 == 1))))


def test_counts_swapped_inputs_differ():
    bits_c = np.array([1, 1, 1, 0, 0, 0] * 6)
    bits_m = np.array([1, 0, 0, 0, 0, 0] * 6)
    a = levels_wave(bits_c, 105.05e-9)
    b = levels_wave(bits_m, 105.05e-9)
    assert monitor.count_probes(a, b, 1.8, t_first=(105.05e-9,), count=30) == [(10, 0)]
    assert monitor.count_probes(b, a, 1.8, t_first=(105.05e-9,), count=30) == [(0, 10)]


def test_counts_undecided_or_stuck_fail():
    bits = np.array([1, 0] * 20)
    a = levels_wave(bits, 105.05e-9)
    half = (a[0], np.full_like(a[1], 0.9))
    with pytest.raises(WaveError, match="undecided"):
        monitor.count_probes(a, half, 1.8, t_first=(105.05e-9,), count=30)
    stuck = levels_wave(np.ones(40), 105.05e-9)
    with pytest.raises(WaveError, match="never changes"):
        monitor.count_probes(stuck, a, 1.8, t_first=(105.05e-9,), count=30)


def test_counts_short_record_fails():
    a = levels_wave(np.array([1, 0] * 5), 105.05e-9)
    with pytest.raises(WaveError, match="record ends"):
        monitor.count_probes(a, a, 1.8, t_first=(105.05e-9,), count=30)


def test_probe_deck_expands():
    text = monitor.expand_deck(os.path.join(ROOT, monitor.PROBE_DECK), "/h", "/n",
                               param_line=monitor.probe_line(4, 17, 28, 84.5e-9),
                               param_pattern=monitor.PROBE_PARAM)
    assert ".param slope_code=4 ua=17 ub=28 t0rx=84.5n" in text
    assert "wrdata monitor_cmp v(cmp)" in text and "wrdata monitor_mon v(mon)" in text


def test_wave_files_read(tmp_path):
    t, v = levels_wave(np.array([1, 0] * 20), 105.05e-9)
    write_wave(tmp_path / "monitor_cmp", t, v, name="v(cmp)")
    tt, vv = monitor.read_wave(str(tmp_path / "monitor_cmp"))
    assert np.allclose(vv, v, atol=1e-6)
