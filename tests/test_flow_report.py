"""The flow's report reading (tools/flow_report.py) on excerpts of the flow's own reports."""

import os
import sys

from toolrun import run_tool

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOOL = os.path.join(ROOT, "tools", "flow_report.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import flow_report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def args(**over):
    files = {"route-log": "flow_route.log", "drc-rpt": None, "sta-slow": "flow_sta_slow.rpt",
             "sta-fast": "flow_sta_fast.rpt", "finish-rpt": "flow_finish.rpt",
             "report-log": "flow_report.log"}
    files.update(over)
    argv = [TOOL]
    for k, v in files.items():
        argv += ["--" + k, v if os.path.isabs(v or "") else
                 (os.path.join(CASES, v) if v else os.devnull)]
    return argv


def test_known_answers():
    rc, figs, out = run_tool(args(), timeout=30)
    assert rc == 0, out
    assert figs["route_violations"] == 0
    assert figs["setup_slack_slow_ns"] == 2.53      # the clk group's 2.530, not recovery's 5.078
    assert figs["hold_slack_slow_ns"] == 0.835
    assert figs["setup_slack_fast_ns"] == 4.008
    assert figs["hold_slack_fast_ns"] == 0.107      # the path's 0.107 under the line's 0.1074
    assert figs["power_slow_uw"] == 162
    assert figs["power_fast_uw"] == 239
    assert abs(figs["idd_slow_ua"] - 162 / 1.60) < 0.1
    assert abs(figs["idd_fast_ua"] - 239 / 1.95) < 0.1
    assert figs["cells"] == 526 - 340 - 46
    assert figs["area_um2"] == 1504


def test_route_last_count_and_antennas(tmp_path):
    log = case("flow_route.log")
    assert flow_report.route_violations(log, "") == 0      # the last of 46, 15, 6, 0
    dirty = log.replace("Number of violations = 0.", "Number of violations = 3.") \
               .replace("Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\nDesign",
                        "Found 2 net violations.\n[INFO ANT-0001] Found 2 pin violations.\nDesign")
    assert flow_report.route_violations(dirty, "") == 3 + 2
    rpt = "violation type: Short\n  srcs: a b\nviolation type: Cut spacing\n" * 2
    assert flow_report.route_violations(dirty, rpt) == 4 + 2


def test_worst_slack_both_orders():
    base = case("flow_sta_slow.rpt")
    for first, second in ((1.2, 3.4), (3.4, 1.2)):
        text = base.replace("5.078   slack", "%.3f   slack" % first) \
                   .replace("2.530   slack", "%.3f   slack" % second)
        assert flow_report.slacks(text, "max") == 1.2
        text = base.replace("1.370   slack", "%.3f   slack" % first) \
                   .replace("0.835   slack", "%.3f   slack" % second)
        assert flow_report.slacks(text, "min") == 0.835   # the worst-slack line, below both paths


def test_negative_slack_keeps_its_sign():
    text = case("flow_sta_fast.rpt").replace("worst slack min 0.1074", "worst slack min -0.0421") \
        .replace("0.107   slack (MET)", "-0.042   slack (VIOLATED)")
    assert flow_report.slacks(text, "min") == -0.0421


def test_power_either_order():
    text = case("flow_finish.rpt")
    assert flow_report.power_w(text, "slow") == 1.62e-4
    assert flow_report.power_w(text, "fast") == 2.39e-4
    i = text.index("Corner: fast")
    swapped = text[:text.index("Corner: slow")] + text[i:] + "\n" + text[text.index("Corner: slow"):i]
    assert flow_report.power_w(swapped, "slow") == 1.62e-4
    assert flow_report.power_w(swapped, "fast") == 2.39e-4
    # the flow's timing sections above also name the corners: only report_power's totals count
    timing = "finish report_checks\nCorner: slow\nTotal 9 9 9 9.99e-01\nCorner: fast\n" + "=" * 20 + "\n"
    assert flow_report.power_w(timing + text, "slow") == 1.62e-4


def write(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    return str(p)


def test_missing_report_fails(tmp_path):
    rc, _, out = run_tool(args(**{"sta-fast": str(tmp_path / "none.rpt")}), timeout=30)
    assert rc != 0 and "cannot read" in out


def test_garbled_reports_fail(tmp_path):
    slow = case("flow_sta_slow.rpt")
    bad = {
        "sta-slow": slow.replace("worst slack max 2.5302", "worst slack max 2.5x02"),
        "route-log": case("flow_route.log").replace("[INFO DRT-0199]", "[INFO DRT-0000]"),
        "finish-rpt": case("flow_finish.rpt").replace("Corner: fast", "Corner: typ"),
        "report-log": case("flow_report.log").replace("Design area", "Area"),
    }
    for key, text in bad.items():
        rc, _, out = run_tool(args(**{key: write(tmp_path, key, text)}), timeout=30)
        assert rc != 0, key
    # a path whose slack line is cut, an unconstrained endpoint, no path of a kind
    for text in (slow.replace("0.835   slack (MET)", "0.835"),
                 slow + "Warning: There are 2 unconstrained endpoints.\n",
                 slow.split("Startpoint: rst_n (input port clocked by clk)\nEndpoint: cnt")[0]):
        rc, _, out = run_tool(args(**{"sta-slow": write(tmp_path, "s.rpt", text)}), timeout=30)
        assert rc != 0, out


def test_swapped_corner_reports_fail():
    rc, _, out = run_tool(args(**{"sta-slow": "flow_sta_fast.rpt", "sta-fast": "flow_sta_slow.rpt"}),
                          timeout=30)
    assert rc != 0 and "timed on" in out
