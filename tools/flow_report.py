"""Flow report: the figures of smirel_ctrl's stock OpenROAD flow.

Reads the detailed router's log and DRC report, the timing report of each corner (flow/sta.tcl)
and the flow's final reports, and prints `name = number`. Exits 1 when a report is missing or a
line it needs is absent or unreadable.
"""

import argparse
import re
import sys

NUM = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError("cannot read %s: %s" % (path, e.strerror))


def route_violations(route_log, drc_rpt):
    """Violations after detailed routing: the router's last count (or the entries of its DRC
    report, if more) plus the nets that the last antenna check found."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not drc:
        raise ReportError("route log: no 'Number of violations' line (DRT-0199)")
    ant = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not ant:
        raise ReportError("route log: no antenna check line (ANT-0002)")
    listed = len(re.findall(r"^\s*violation type:", drc_rpt, re.M))
    return max(int(drc[-1]), listed) + int(ant[-1])


def slacks(sta_rpt, kind):
    """Worst setup (kind 'max') or hold ('min') slack in ns: the least of the report's
    'worst slack' line and the slack of every path of that kind that it lists."""
    for line in sta_rpt.splitlines():
        if line.startswith("Warning: There"):
            raise ReportError("timing report: %s" % line.strip())
    worst = re.findall(r"^worst slack %s (\S+)$" % kind, sta_rpt, re.M)
    if len(worst) != 1:
        raise ReportError("timing report: %d 'worst slack %s' lines, expected 1" % (len(worst), kind))
    try:
        values = [float(worst[0])]
    except ValueError:
        raise ReportError("timing report: unreadable 'worst slack %s %s'" % (kind, worst[0]))
    blocks = re.split(r"^Startpoint:", sta_rpt, flags=re.M)[1:]
    paths = 0
    for b in blocks:
        t = re.search(r"^Path Type: (\w+)", b, re.M)
        if t is None:
            raise ReportError("timing report: a path without its type")
        s = re.search(r"^\s*" + NUM + r"\s+slack \((MET|VIOLATED)\)", b, re.M)
        if s is None:
            raise ReportError("timing report: a path without a readable slack")
        if t.group(1) == kind:
            values.append(float(s.group(1)))
            paths += 1
    if paths == 0:
        raise ReportError("timing report: no path of type %s" % kind)
    return min(values)


def liberty_volts(sta_rpt, corner):
    """Supply of the corner's Liberty, from its name (..._1v60.lib), after checking that the
    report was timed on the slow (ss) or fast (ff) library."""
    m = re.search(r"^corner liberty (\S+)$", sta_rpt, re.M)
    if m is None:
        raise ReportError("timing report of %s: no 'corner liberty' line" % corner)
    name = m.group(1).rsplit("/", 1)[-1]
    want = {"slow": "__ss_", "fast": "__ff_"}[corner]
    if want not in name:
        raise ReportError("timing report of %s was timed on %s" % (corner, name))
    v = re.search(r"_(\d)v(\d\d)\.lib$", name)
    if v is None:
        raise ReportError("no supply in the Liberty name %s" % name)
    return int(v.group(1)) + int(v.group(2)) / 100.0


def power_w(finish_rpt, corner):
    """Total power in W of the flow's report_power at one corner."""
    head = re.search(r"^finish report_power$", finish_rpt, re.M)
    if head is None:
        raise ReportError("finish report: no report_power section")
    section = finish_rpt[head.end():]
    nxt = re.search(r"^={10,}$", section, re.M)
    section = section[:nxt.start()] if nxt else section
    m = re.search(r"^Corner: %s\n(.*?)^Total\s+\S+\s+\S+\s+\S+\s+(\S+)" % corner, section,
                  re.M | re.S)
    if m is None or "Corner:" in m.group(1):
        raise ReportError("finish report: no power total at corner %s" % corner)
    try:
        return float(m.group(2))
    except ValueError:
        raise ReportError("finish report: unreadable power total %s" % m.group(2))


def cells_and_area(report_log):
    """(standard cells less fill and tap cells, design area in um2) from the final report."""
    tab = re.search(r"^Cell type report:.*?^\s+Total\s+(\d+)\s+" + NUM, report_log, re.M | re.S)
    area = re.search(r"^Design area " + NUM + r" um\^2", report_log, re.M)
    if tab is None or area is None:
        raise ReportError("final report: no cell type table or design area")
    body = tab.group(0)
    phys = 0
    for kind in ("Fill cell", "Tap cell"):
        m = re.search(r"^\s+%s\s+(\d+)\s" % kind, body, re.M)
        phys += int(m.group(1)) if m else 0
    return int(tab.group(1)) - phys, float(area.group(1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    for name in ("route-log", "drc-rpt", "sta-slow", "sta-fast", "finish-rpt", "report-log"):
        ap.add_argument("--" + name, required=True)
    ap.add_argument("--seconds", type=float)
    a = ap.parse_args(argv)
    try:
        figs = [("route_violations", route_violations(read(a.route_log), read(a.drc_rpt)))]
        finish = read(a.finish_rpt)
        for corner, path in (("slow", a.sta_slow), ("fast", a.sta_fast)):
            rpt = read(path)
            volts = liberty_volts(rpt, corner)
            watts = power_w(finish, corner)
            figs += [("setup_slack_%s_ns" % corner, slacks(rpt, "max")),
                     ("hold_slack_%s_ns" % corner, slacks(rpt, "min")),
                     ("power_%s_uw" % corner, watts * 1e6),
                     ("idd_%s_ua" % corner, watts / volts * 1e6),
                     ("vdd_%s_v" % corner, volts)]
        cells, area = cells_and_area(read(a.report_log))
        figs += [("cells", cells), ("area_um2", area)]
    except ReportError as e:
        print("flow_report: %s" % e, file=sys.stderr)
        return 1
    if a.seconds is not None:
        figs.append(("flow_seconds", a.seconds))
    for k, v in figs:
        print("%s = %s" % (k, ("%d" % v) if isinstance(v, int) else ("%.4g" % v)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
