"""tools/top.py: the code choice, the receive deck's timing, deck assembly, log checks, and the
whole command against a stand-in ngspice whose answers are known."""

import os
import stat
import sys
import textwrap

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from toolrun import run_tool, write_wave  # noqa: E402
from test_eye import nrz_with_isi  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOP = os.path.join(ROOT, "tools", "top.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import top  # noqa: E402
from eye import WaveError  # noqa: E402


# ---- choose_code: the widest eye, both orders, ties, closed eyes ----

def results_with(pairs):
    r = {c: (0.100, 300e-12) for c in range(8)}
    r.update(pairs)
    return r


def test_chooses_widest_eye():
    assert top.choose_code(results_with({5: (0.220, 700e-12), 2: (0.040, 0.0)})) == 5


def test_chooses_widest_both_orders():
    assert top.choose_code(results_with({1: (0.220, 0.0), 6: (0.200, 0.0)})) == 1
    assert top.choose_code(results_with({1: (0.200, 0.0), 6: (0.220, 0.0)})) == 6


def test_equal_eyes_take_the_lower_code():
    assert top.choose_code(results_with({3: (0.3, 0.0), 7: (0.3, 0.0)})) == 3
    assert top.choose_code(results_with({7: (0.3, 0.0), 3: (0.3, 0.0)})) == 3


def test_all_closed_fails():
    r = {c: (-0.05 + 0.001 * c, 0.0) for c in range(8)}
    with pytest.raises(top.BenchError, match="closed"):
        top.choose_code(r)


def test_missing_code_fails():
    r = results_with({})
    del r[4]
    with pytest.raises(top.BenchError):
        top.choose_code(r)


# ---- timing and the code's bits ----

def test_receive_t0_known_answer():
    # a delay of 524 ps puts bit 0 at 754.526 ns (clock edge at 825.05 ns = t0 + 140 UI + D)
    assert abs(top.receive_t0(524e-12) - 754.526e-9) < 1e-15
    assert abs(top.receive_t0(1.024e-9) - 754.026e-9) < 1e-15   # later eye, earlier t0


def test_receive_t0_out_of_range_fails():
    for d in (-1e-12, 2.6e-9):
        with pytest.raises(top.BenchError):
            top.receive_t0(d)


def test_param_line_bits():
    assert top.param_line(5, 754.526e-9) == ".param s2v=1 s1v=0 s0v=1 t0rx=754.526n"
    assert top.param_line(6, 754e-9).startswith(".param s2v=1 s1v=1 s0v=0 ")
    assert top.param_line(1, 754e-9).startswith(".param s2v=0 s1v=0 s0v=1 ")
    assert top.RX_PARAM.match(top.param_line(3, 703.9e-9))


# ---- ngspice logs ----

GOOD_LOG = "Note: something\ncal_time_us = 0.535\ndac_code = 15\nr_on_short_ohm = 922.1\n"


def test_log_figures_read():
    f = top.check_log(GOOD_LOG, "rx", want=("cal_time_us", "dac_code"))
    assert f["cal_time_us"] == 0.535 and f["dac_code"] == 15


@pytest.mark.parametrize("bad", [
    "Error: no such vector t_done\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-20: trouble with node\n",
    "simulation(s) aborted\n",
    "meas tran t_done when v(cal_done)=0.9 rise=1 failed!\n",
])
def test_log_error_fails(bad):
    with pytest.raises(top.BenchError):
        top.check_log(GOOD_LOG + bad, "rx")


def test_log_missing_or_garbled_figure_fails():
    with pytest.raises(top.BenchError, match="dac_code"):
        top.check_log("cal_time_us = 0.5\n", "rx", want=("cal_time_us", "dac_code"))
    with pytest.raises(top.BenchError, match="cal_time_us"):
        top.check_log("cal_time_us = nan\ndac_code = 3\n", "rx", want=("cal_time_us",))
    with pytest.raises(top.BenchError, match="cal_time_us"):
        top.check_log("cal_time_us = t_done\n", "rx", want=("cal_time_us",))


# ---- deck assembly ----

def test_expand_deck(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "lib.spice").write_text("* lib\n.subckt s a b\nA1 x y m sim=\"$ROOT/v\"\n.ends\n")
    (tmp_path / "deck.sp").write_text("* My deck\n.include sub/lib.spice\n"
                                      ".param s2v=1 s1v=0 s0v=0 t0rx=754.526n\nX1 a b s\n.end\n")
    text = top.expand_deck(str(tmp_path / "deck.sp"), "/h.spice", "/n.spice", root="/proj",
                           param_line=".param s2v=0 s1v=1 s0v=0 t0rx=754n")
    lines = text.splitlines()
    assert lines[:3] == ["* My deck", ".include /h.spice", ".include /n.spice"]
    assert ".subckt s a b" in lines and 'A1 x y m sim="/proj/v"' in lines
    assert ".param s2v=0 s1v=1 s0v=0 t0rx=754n" in lines
    assert not any(ln.startswith(".include sub") for ln in lines)
    assert "t0rx=754.526n" not in text


def test_expand_deck_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("* d\n.include nothere.spice\n.end\n")
    with pytest.raises(top.BenchError, match="nothere"):
        top.expand_deck(str(tmp_path / "deck.sp"), "/h", "/n")


def test_expand_deck_param_line_needed_once(tmp_path):
    (tmp_path / "deck.sp").write_text("* d\nR1 a 0 1k\n.end\n")
    with pytest.raises(top.BenchError, match="found 0"):
        top.expand_deck(str(tmp_path / "deck.sp"), "/h", "/n", param_line=".param s2v=1")


def test_scan_decks_one_code_each():
    decks = top.scan_decks("/h", "/n")
    assert sorted(decks) == list(range(8))
    for c, text in decks.items():
        assert ("let k = %d\n" % c) in text and ("while k < %d\n" % (c + 1)) in text
        assert "let k = 0\n" not in text or c == 0


def test_scan_decks_need_the_loop(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "top_scan.sp").write_text("* d\nR1 a 0 1k\n.end\n")
    with pytest.raises(top.BenchError, match="let k = 0"):
        top.scan_decks("/h", "/n", root=str(tmp_path))


def test_the_projects_decks_expand():
    for deck, pl in ((top.SCAN_DECK, None), (top.RX_DECK, top.param_line(4, 754.526e-9))):
        text = top.expand_deck(os.path.join(ROOT, deck), "/h", "/n", param_line=pl)
        assert "$ROOT" not in text and ".subckt smirel " in text and ".subckt channel " in text


# ---- the scan's files ----

SCAN_PARAMS = {c: (0.10, 0.02, 310e-12) for c in range(8)}      # eye 160 mV
SCAN_PARAMS[5] = (0.12, 0.01, 730e-12)                          # eye 220 mV, sampled later
SCAN_PARAMS[2] = (0.05, 0.03, 120e-12)                          # eye 40 mV


def write_scan(d, params=SCAN_PARAMS, nbits=150):
    for c, (main, post, delay) in params.items():
        t, v = nrz_with_isi(main, post, delay, nbits=nbits)
        write_wave(os.path.join(str(d), top.SCAN_FILE % c), t, v, fmt=" %.7e")


def test_read_scan_known_eyes(tmp_path):
    write_scan(tmp_path)
    r = top.read_scan(str(tmp_path))
    assert abs(r[0][0] - 0.160) < 0.5e-3 and abs(r[2][0] - 0.040) < 0.5e-3
    assert abs(r[5][0] - 0.220) < 0.5e-3 and abs(r[5][1] - 750e-12) < 25e-12
    assert top.choose_code(r) == 5


def test_read_scan_missing_or_garbled_fails(tmp_path):
    write_scan(tmp_path)
    os.remove(tmp_path / (top.SCAN_FILE % 6))
    with pytest.raises(WaveError, match="missing"):
        top.read_scan(str(tmp_path))
    write_scan(tmp_path)
    with open(tmp_path / (top.SCAN_FILE % 1), "a") as fh:
        fh.write(" 9.9e-8 x\n")
    with pytest.raises(WaveError):
        top.read_scan(str(tmp_path))


# ---- the whole command against a stand-in ngspice ----

STUB = textwrap.dedent('''\
    #!{python}
    """Stand-in ngspice for tests/test_top.py: mode {mode!r}."""
    import os, re, sys
    sys.path.insert(0, {tests!r})
    sys.path.insert(0, {tools!r})
    import numpy as np
    from test_top import write_scan
    from toolrun import write_wave
    from prbs7 import prbs7
    mode = {mode!r}
    deck = sys.argv[-1]
    text = open(deck).read()
    run = os.path.dirname(deck)
    assert text.splitlines()[1].startswith(".include ")
    if os.path.basename(deck).startswith("top_scan"):
        if mode == "scan_crash":
            sys.exit(1)
        write_scan(run)
        sys.exit(0)
    m = re.search(r"^\\.param s2v=(\\d) s1v=(\\d) s0v=(\\d) t0rx=(\\S+)n$", text, re.M)
    code = 4 * int(m.group(1)) + 2 * int(m.group(2)) + int(m.group(3))
    print("* stub: code %d t0 %s ns" % (code, m.group(4)))
    if mode == "rx_error":
        print("Error: measure t_done failed")
    p = prbs7(127)
    n = 130
    d = np.array([p[(37 + 20 * i) % 127] for i in range(n)], float)
    if mode == "rx_bit_errors" or code != 5:
        d[[3, 50]] = 1 - d[[3, 50]]
    edges = 825.05e-9 + np.arange(n) * 10e-9 + 0.6e-9
    t = np.arange(0.0, edges[-1] + 5e-9, 50e-12)
    v = 1.8 * d[np.clip(np.searchsorted(edges, t) - 1, 0, n - 1)] * (t >= edges[0])
    if mode != "rx_no_record":
        write_wave(os.path.join(run, "top_cmp.txt"), t, v, name="v(cmp)")
    print("cal_time_us = 0.535")
    print("dac_code = 15")
    print("r_on_short_ohm = 922")
    print("slope_code_used = %d" % (6 if mode == "rx_wrong_code" else code))
    print("mon_en_max_v = %.3f" % (1.8 if mode == "rx_mon_en" else 0.0))
''')


def run_with_stub(tmp_path, mode):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    stub = bindir / "ngspice"
    stub.write_text(STUB.format(python=sys.executable, mode=mode, tests=os.path.dirname(__file__),
                                tools=os.path.join(ROOT, "tools")))
    stub.chmod(stub.stat().st_mode | stat.S_IEXEC)
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "h.spice").write_text("* header\n")
    (tmp_path / "n.spice").write_text("* cells\n")
    env = dict(os.environ)
    env.update(PATH=str(bindir) + os.pathsep + env["PATH"], SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(tmp_path / "h.spice"), SIGNOFF_NETLIST=str(tmp_path / "n.spice"),
               SIGNOFF_VDD="1.8")
    return run_tool([TOP], timeout=300, env=env)


def test_command_chooses_and_receives(tmp_path):
    rc, f, out = run_with_stub(tmp_path, "clean")
    assert rc == 0, out
    assert f["chosen_code"] == 5 and abs(f["scan_eye_mv"] - 220.0) < 0.5
    assert f["bit_errors"] == 0 and f["cal_time_us"] == 0.535
    # the receive deck's t0 follows the chosen code's delay: 825.05 - 70 - D ns
    deck = (tmp_path / "run" / "top_rx.sp").read_text()
    assert abs(f["sample_delay_ps"] - 750.0) < 25.0
    want = top.param_line(5, 825.05e-9 - 70e-9 - f["sample_delay_ps"] * 1e-12)
    assert want in deck.splitlines()


def test_command_counts_bit_errors(tmp_path):
    rc, f, out = run_with_stub(tmp_path, "rx_bit_errors")
    assert rc == 0, out
    assert f["bit_errors"] == 2


@pytest.mark.parametrize("mode", ["scan_crash", "rx_error", "rx_no_record", "rx_wrong_code", "rx_mon_en"])
def test_command_failures_exit_nonzero(tmp_path, mode):
    rc, f, out = run_with_stub(tmp_path, mode)
    assert rc != 0, out
    assert "bit_errors" not in f


def test_command_without_run_folder_fails(tmp_path):
    env = dict(os.environ)
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env.pop(k, None)
    rc, f, out = run_tool([TOP], timeout=60, env=env)
    assert rc != 0 and "chosen_code" not in f
