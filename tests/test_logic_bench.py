"""The calibration logic's Icarus benches (tools/rtl_bench.py): the logic passes, logic with a
slip fails, and a run that does not finish or prints garbled figures fails."""

import os
import shutil
import sys

import pytest

from toolrun import run_tool

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOOL = os.path.join(ROOT, "tools", "rtl_bench.py")
RTL = os.path.join(ROOT, "rtl", "sar_cal.sv")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rtl_bench  # noqa: E402


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")


def slipped(tmp_path, old, new):
    """A copy of the logic with one line changed."""
    with open(RTL) as f:
        text = f.read()
    assert old in text, old
    p = tmp_path / "sar_cal.sv"
    p.write_text(text.replace(old, new, 1))
    return str(p)


def bench(tmp_path, name, rtl=RTL):
    return run_tool([TOOL, name, "--rtl", rtl, "--out", str(tmp_path / "run")], timeout=300)


def test_logic_passes(tmp_path):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic")
    assert rc == 0, out
    assert figs["failures"] == 0 and figs["checks"] >= 5000


@pytest.mark.parametrize("old,new", [
    # the majority replaced by the last decision
    ("(vote1 & vote2) | (vote1 & cmp) | (vote2 & cmp)", "cmp"),
    # 29 cycles of settling instead of 32
    ("SETTLE_CYCLES = 6'd32", "SETTLE_CYCLES = 6'd29"),
    # a rising cal_en ignored while a search runs
    ("end else if (start) begin", "end else if (start && !busy) begin"),
    # the bit under test read one cycle early
    ("CMP_LAT       = 6'd1", "CMP_LAT       = 6'd0"),
])
def test_logic_slips_fail(tmp_path, old, new):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic", slipped(tmp_path, old, new))
    assert rc == 0, out
    assert figs["failures"] > 0


def test_reset_passes(tmp_path):
    need_icarus()
    rc, figs, out = bench(tmp_path, "reset")
    assert rc == 0, out
    assert figs["unknown_outputs"] == 0 and figs["calibrations_done"] == 2


def test_reset_synchronous_fails(tmp_path):
    """A synchronous reset leaves all seven output bits unknown until the first clock edge."""
    need_icarus()
    rtl = slipped(tmp_path, "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin\n      dac",
                  "always_ff @(posedge clk) begin\n    if (!rst_n) begin\n      dac")
    rc, figs, out = bench(tmp_path, "reset", rtl)
    assert rc == 0, out
    assert figs["unknown_outputs"] == 7


def test_logic_that_does_not_compile_fails(tmp_path):
    need_icarus()
    rc, figs, out = bench(tmp_path, "logic", slipped(tmp_path, "endmodule", "endmodul"))
    assert rc != 0 and "iverilog failed" in out and not figs


GOOD = "checks = 6904\nfailures = 0\nlogic bench finished\n"


def test_read_figures_known_answer():
    assert rtl_bench.read_figures("FAIL x: y\n" + GOOD.replace("failures = 0", "failures = 3"),
                                  "logic") == {"failures": 3, "checks": 6904}


@pytest.mark.parametrize("text", [
    GOOD.replace("logic bench finished\n", ""),                 # did not finish
    GOOD.replace("failures = 0", "failures = x"),               # unreadable
    GOOD.replace("failures = 0", "failures = -1"),              # unreadable
    GOOD.replace("failures = 0\n", ""),                         # missing
    GOOD + "failures = 0\n",                                    # printed twice
    GOOD.replace("checks = 6904", "checks = 12"),               # a bench that checked little
    "",
])
def test_read_figures_garbled_fails(text):
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text, "logic")


def test_reset_figures_need_the_end_line():
    text = "samples = 6882\ncalibrations_done = 2\nunknown_outputs = 0\n"
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.read_figures(text, "reset")
    assert rtl_bench.read_figures(text + "reset test finished\n", "reset")["unknown_outputs"] == 0
