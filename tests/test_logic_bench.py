"""The controller's Icarus benches (tools/rtl_bench.py): the logic passes, logic with a slip
fails (also in power-down and the charge window), a run that does not finish, prints garbled
figures or lacks a timing constant fails, and the adaptation driver gives the known answers of its
case files and stops on a garbled file."""

import os
import shutil
import sys

import pytest

from toolrun import run_tool

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOOL = os.path.join(ROOT, "tools", "rtl_bench.py")
RTL_DIR = os.path.join(ROOT, "rtl")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rtl_bench  # noqa: E402


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")


def slipped(tmp_path, name, old, new):
    """A copy of the controller's sources with one line of one file changed."""
    d = tmp_path / "rtl"
    d.mkdir()
    for f in rtl_bench.RTL_FILES:
        shutil.copy(os.path.join(RTL_DIR, f), d / f)
    text = (d / name).read_text()
    assert old in text, old
    (d / name).write_text(text.replace(old, new, 1))
    return str(d)


def bench(tmp_path, name, rtl_dir=RTL_DIR):
    return run_tool([TOOL, name, "--rtl-dir", rtl_dir, "--out", str(tmp_path / "run")], timeout=300)


def test_logic_passes(tmp_path):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic")
    assert rc == 0, out
    assert figs["failures"] == 0 and figs["checks"] >= 10000
    # adapt_en to adapt_done: 3 edges to the start, then 8 x (100 + 12 x (4 + 128) + 2)
    assert figs["adapt_cycles"] == 13491 and figs["adapt_cycles"] <= 14000
    # cal_en to cal_done: 3 edges to the start, then 12 + 3 + 4 x 4, and the edge of cal_done
    assert figs["cal_cycles"] == 35


@pytest.mark.parametrize("name,old,new", [
    # the majority replaced by the last decision
    ("sar_cal.sv", "(vote1 & vote2) | (vote1 & cmp) | (vote2 & cmp)", "cmp"),
    # 10 cycles of settling instead of 12: the power-up's first decision 250 ns after the release
    ("sar_cal.sv", "SETTLE_CYCLES  = 6'd12", "SETTLE_CYCLES  = 6'd10"),
    # a rising cal_en ignored while a search runs
    ("sar_cal.sv", "end else if (start) begin\n      cal_short <= 1'b1;",
     "end else if (start && !busy) begin\n      cal_short <= 1'b1;"),
    # the bit under test read one cycle early
    ("sar_cal.sv", "CMP_LAT        = 6'd1", "CMP_LAT        = 6'd0"),
    # a tie won by the higher code
    ("slope_adapt.sv", "wider    = opening > $signed", "wider    = opening >= $signed"),
    # the upper edge searched on its own side of zero only
    ("slope_adapt.sv", "top_edge <= kept;", "top_edge <= kept[5] ? kept : HALF;"),
    # a falling adapt_en returns to slope_in
    ("slope_adapt.sv", "slope_next = latched ? res_code : slope_in_q;",
     "slope_next = (latched && en_sync[EN_SYNC_STAGES-1]) ? res_code : slope_in_q;"),
    # the decision taken before mon_en rose counted in a probe
    ("slope_adapt.sv", "if (count != 7'd0) seen <= seen | hit;", "seen <= seen | hit;"),
    # a code change that leaves cal_done high
    ("smirel_ctrl.sv", "      .slope_change,\n      .dac,", "      .slope_change(1'b0),\n      .dac,"),
    # a rising adapt_en not ignored during a calibration
    ("slope_adapt.sv", "& ~window & ~start_hold;", "& ~window;"),
    # pd's fall not synchronised: the window counts from pd's fall itself
    ("smirel_ctrl.sv", "wire hold = pd_sync[PD_SYNC_STAGES-1];", "wire hold = pd;"),
    # pd seen only on clock edges: a pulse with the clock stopped leaves no synchronised hold
    ("smirel_ctrl.sv", "always_ff @(posedge clk or posedge pd) begin", "always_ff @(posedge clk) begin"),
    # the charge window one cycle short
    ("smirel_ctrl.sv", "WIN_BITS'(CHARGE_CYCLES - 1)", "WIN_BITS'(CHARGE_CYCLES - 2)"),
    # kick as long as chg
    ("smirel_ctrl.sv", "WIN_BITS'(KICK_CYCLES - 1)) kick", "WIN_BITS'(CHARGE_CYCLES - 1)) kick"),
    # a rising cal_en during the window dropped
    ("sar_cal.sv", "if (rise && window) pend <= 1'b1;", "if (1'b0) pend <= 1'b1;"),
    # a rising adapt_en during the window dropped
    ("slope_adapt.sv", "if (rise && window) pend <= 1'b1;", "if (1'b0) pend <= 1'b1;"),
    # a start taken while the window still runs
    ("sar_cal.sv", "wire start = (rise | (pend & ~busy)) & ~window & ~start_hold;",
     "wire start = (rise | (pend & ~busy)) & ~start_hold;"),
    # a pd that finds the controller idle clears cal_done and the code
    ("smirel_ctrl.sv", "  sar_cal calibration (\n      .clk,\n      .rst_n,",
     "  sar_cal calibration (\n      .clk,\n      .rst_n       (stop_n),"),
    # pd does not stop a scan
    ("slope_adapt.sv", "always_ff @(posedge clk or negedge stop_n) begin\n    if (!stop_n) begin\n      state",
     "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      state"),
    # pd does not stop a calibration
    ("sar_cal.sv", "always_ff @(posedge clk or negedge stop_n) begin\n    if (!stop_n) begin\n      cal_short",
     "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      cal_short"),
    # slope not held through pd
    ("slope_adapt.sv", "if (!hold) slope <= slope_next;", "slope <= slope_next;"),
])
def test_logic_slips_fail(tmp_path, name, old, new):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic", slipped(tmp_path, name, old, new))
    assert rc == 0, out
    assert figs["failures"] > 0


def test_reset_passes(tmp_path):
    need_icarus()
    rc, figs, out = bench(tmp_path, "reset")
    assert rc == 0, out
    assert figs["unknown_outputs"] == 0
    assert figs["calibrations_done"] == 3 and figs["adaptations_done"] == 2


@pytest.mark.parametrize("name,reset,anchor,unknown", [
    # dac[4:0], cal_done
    ("sar_cal.sv", "rst_n", "      dac      <= 5'b10000;", 6),
    # cal_short
    ("sar_cal.sv", "stop_n", "      cal_short <= 1'b0;", 1),
    # slope[2:0], adapt_done, eye_steps[5:0] (eye_steps[6] is 0 either way)
    ("slope_adapt.sv", "rst_n", "      slope      <= 3'd0;", 10),
    # thr[5:0], mon_en
    ("slope_adapt.sv", "stop_n", "      state      <= IDLE;", 7),
    # chg, kick
    ("smirel_ctrl.sv", "stop_n", "      win  <= '0;", 2),
])
def test_reset_synchronous_fails(tmp_path, name, reset, anchor, unknown):
    """A synchronous reset leaves the block's outputs unknown until the first clock edge."""
    need_icarus()
    with open(os.path.join(RTL_DIR, name)) as f:
        text = f.read()
    head = "always_ff @(posedge clk or negedge %s) begin\n    if (!%s) begin\n" % (reset, reset) + anchor
    assert head in text
    rtl = slipped(tmp_path, name, head, head.replace(" or negedge " + reset, ""))
    rc, figs, out = bench(tmp_path, "reset", rtl)
    assert rc == 0, out
    assert figs["unknown_outputs"] == unknown


@pytest.mark.parametrize("old,new", [
    ("localparam int CHARGE_CYCLES ", "localparam int CHARGE_CYCLEZ "),   # missing
    ("CHARGE_CYCLES  = 14;", "CHARGE_CYCLES  = 1b4;"),                 # garbled
])
def test_logic_without_timing_constant_fails(tmp_path, old, new):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic", slipped(tmp_path, "smirel_ctrl.sv", old, new))
    assert rc != 0 and "timing constants" in out and not figs, out


def test_logic_that_does_not_compile_fails(tmp_path):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic", slipped(tmp_path, "slope_adapt.sv", "endmodule", "endmodul"))
    assert rc != 0 and "iverilog failed" in out and not figs


def test_missing_source_fails(tmp_path):
    need_icarus()
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for f in ("sar_cal.sv", "smirel_ctrl.sv"):
        shutil.copy(os.path.join(RTL_DIR, f), rtl / f)
    rtl = str(rtl)
    rc, figs, out = bench(tmp_path, "logic", rtl)
    assert rc != 0 and "missing source" in out and not figs


GOOD = "checks = 10922\nfailures = 0\nadapt_cycles = 13491\ncal_cycles = 33\nlogic bench finished\n"


def test_read_figures_known_answer():
    assert rtl_bench.read_figures("FAIL x: y\n" + GOOD.replace("failures = 0", "failures = 3"), "logic") == \
        {"failures": 3, "checks": 10922, "adapt_cycles": 13491, "cal_cycles": 33}


@pytest.mark.parametrize("text", [
    GOOD.replace("logic bench finished\n", ""),                 # did not finish
    GOOD.replace("failures = 0", "failures = x"),               # unreadable
    GOOD.replace("failures = 0", "failures = -1"),              # unreadable
    GOOD.replace("failures = 0\n", ""),                         # missing
    GOOD + "failures = 0\n",                                    # printed twice
    GOOD.replace("checks = 10922", "checks = 7552"),            # a bench that checked little
    GOOD.replace("adapt_cycles = 13491", "adapt_cycles = -1"),  # no adaptation measured
    GOOD.replace("adapt_cycles = 13491\n", ""),                 # missing
    GOOD.replace("cal_cycles = 33", "cal_cycles = 0"),          # no calibration measured
    "",
])
def test_read_figures_garbled_fails(text):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text, "logic")


def test_reset_figures_need_the_end_line():
    text = "samples = 550276\ncalibrations_done = 3\nadaptations_done = 2\nunknown_outputs = 0\n"
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text, "reset")
    assert rtl_bench.read_figures(text + "reset test finished\n", "reset")["unknown_outputs"] == 0
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text.replace("adaptations_done = 2", "adaptations_done = 1")
                               + "reset test finished\n", "reset")


# ---- The adaptation driver (rtl/tb/adapt_drive_tb.sv) ----

THRESHOLDS = os.path.join(CASES, "adapt_thresholds.txt")


def samples(name):
    return os.path.join(CASES, "adapt_samples_%s.txt" % name)


def drive(tmp_path, samples_path, thresholds_path=THRESHOLDS, slope_in=None):
    argv = [TOOL, "adapt", "--samples", samples_path, "--thresholds", thresholds_path,
            "--out", str(tmp_path / "run")]
    if slope_in is not None:
        argv += ["--slope-in", str(slope_in)]
    return run_tool(argv, timeout=120)


# Monitor at 2 + 12.5 t mV, data comparator at -3 mV. Each eye's lowest one sits at A and its
# highest zero at -B, so e_top is the largest t with 2 + 12.5 t < A and e_bot the smallest with
# 2 + 12.5 t >= -B: codes 0-7 of "code5" open 7, 12, 17, 24, 29, 35, 31 and 6 steps; "tie" has
# 35 at codes 2 and 6 (A, B = 230, 220 and 230.5, 221); "closed" is -1 at every code.
@pytest.mark.parametrize("case,slope_in,code,steps", [
    ("code5", None, 5, 35),
    ("tie", None, 2, 35),
    ("closed", None, 4, 0),
    ("closed", 6, 6, 0),
])
def test_adapt_known_answers(tmp_path, case, slope_in, code, steps):
    need_icarus()
    rc, figs, out = drive(tmp_path, samples(case), slope_in=slope_in)
    assert rc == 0, out
    assert figs == {"adapted_code": code, "eye_steps": steps, "adapt_cycles": 13491}


def test_adapt_function(tmp_path):
    need_icarus()
    figs = rtl_bench.run_adapt(samples("code5"), THRESHOLDS, slope_in=1, workdir=str(tmp_path))
    assert figs["adapted_code"] == 5 and figs["eye_steps"] == 35
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.run_adapt(samples("code5"), str(tmp_path / "none.txt"), workdir=str(tmp_path))
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.run_adapt(samples("code5"), THRESHOLDS, slope_in=8, workdir=str(tmp_path))


def edited(tmp_path, path, edit):
    with open(path) as f:
        lines = f.read().splitlines()
    p = tmp_path / ("edited_" + os.path.basename(path))
    p.write_text("\n".join(edit(lines)) + "\n")
    return str(p)


def replace_first(lines, row, word):
    out = list(lines)
    parts = out[row].split()
    parts[0] = word
    out[row] = " ".join(parts)
    return out


@pytest.mark.parametrize("which,edit,says", [
    ("samples", lambda ls: ls[:7], "7 lines of samples"),
    ("samples", lambda ls: ls + ["1 2 3"], "more than 8 lines"),
    ("samples", lambda ls: [ls[0], " ".join(ls[1].split()[:126])] + ls[2:], "126 numbers"),
    ("samples", lambda ls: replace_first(ls, 3, "16o"), "'16o' is not a number"),
    ("samples", lambda ls: replace_first(ls, 3, "160,"), "is not a number"),
    ("samples", lambda ls: replace_first(ls, 3, "1e999"), "out of range"),
    ("samples", lambda ls: [], "0 lines of samples"),
    ("thresholds", lambda ls: ls[:64], "63 monitor thresholds"),
    ("thresholds", lambda ls: ["-3.0 1"] + ls[1:], "expected the data comparator's threshold"),
    ("thresholds", lambda ls: [ls[0]] + ls[2:3] + ls[1:2] + ls[3:], "code -31, expected -32"),
    ("thresholds", lambda ls: replace_first(ls, 10, "x"), "'x' is not a number"),
    ("thresholds", lambda ls: ls + ["32 402"], "more than 64"),
])
def test_adapt_garbled_files_fail(tmp_path, which, edit, says):
    need_icarus()
    if which == "samples":
        rc, figs, out = drive(tmp_path, edited(tmp_path, samples("code5"), edit))
    else:
        rc, figs, out = drive(tmp_path, samples("code5"), edited(tmp_path, THRESHOLDS, edit))
    assert rc != 0 and says in out and not figs, out


def test_adapt_missing_file_fails(tmp_path):
    rc, figs, out = drive(tmp_path, str(tmp_path / "none.txt"))
    assert rc != 0 and "no such file" in out and not figs


def test_adapt_figures_need_the_end_line():
    text = "adapted_code = 5\neye_steps = 35\nadapt_cycles = 13491\n"
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text, "adapt")
    assert rtl_bench.read_figures(text + "adapt drive finished\n", "adapt") == \
        {"adapted_code": 5, "eye_steps": 35, "adapt_cycles": 13491}
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text.replace("eye_steps = 35\n", "") + "adapt drive finished\n", "adapt")
