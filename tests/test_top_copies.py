"""Benches that copy the top cell for cell (cmfb, threshold) against spice/smirel.spice.

Each instance and wire load of the top must appear in the copy, with VSS as node 0 and only the
bench's own documented changes of nodes; the copy holds no instance that the top lacks.
"""

import os
import re

import pytest


ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOP = os.path.join(ROOT, "spice", "smirel.spice")

# Node changes of each copy, by instance name: {name: {top node: bench node}}
COPIES = {
    "cmfb.sp": {"Xcmfb": {"VDD": "vdd_ota", "vcmfb": "vcmfb_ota"}},
    "threshold.sp": {
        "Xmon": {"VDD": "vddm", "outp": "monp", "outn": "monn"},
        "Xthr": {"VDD": "vddm", "ibth": "ibth_dac"},
        "Cwmonp": {"outp": "monp"},
        "Cwmonn": {"outn": "monn"},
    },
}


def top_lines(text):
    """Instance (X) and wire-load (Cw) lines of the subckt smirel, continuations joined."""
    m = re.search(r"^\.subckt smirel .*?$(.*?)^\.ends", text, re.M | re.S)
    if not m:
        raise ValueError("no .subckt smirel in the top")
    lines = []
    for ln in m.group(1).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        elif re.match(r"^(X|Cw)", ln):
            lines.append(ln.strip())
    if not lines:
        raise ValueError("the top holds no instance")
    return lines


def bench_lines(text):
    return [ln.strip() for ln in text.splitlines() if re.match(r"^(X|Cw)", ln)]


def expected(line, changes):
    words = line.split()
    name, nodes, rest = words[0], words[1:-1], words[-1]
    if name.startswith("Cw"):
        nodes, rest = words[1:3], " ".join(words[3:])
    subst = changes.get(name, {})
    nodes = ["0" if n == "VSS" else subst.get(n, n) for n in nodes]
    return " ".join([name] + nodes + [rest])


def mismatches(top_text, bench_text, changes):
    """Lines of the top missing from the bench copy, then bench lines that the top lacks."""
    want = [expected(ln, changes) for ln in top_lines(top_text)]
    have = [" ".join(ln.split()) for ln in bench_lines(bench_text)]
    missing = [ln for ln in want if ln not in have]
    extra = [ln for ln in have if ln not in want]
    return missing + extra


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_copies_follow_the_top(bench):
    with open(TOP) as f:
        top = f.read()
    with open(os.path.join(ROOT, "benches", bench)) as f:
        text = f.read()
    assert mismatches(top, text, COPIES[bench]) == []


TOY_TOP = """* toy
.subckt smirel VDD VSS a b
Xone VDD VSS a b
+ c one
Cwa a VSS 3f
.ends smirel
"""


def test_a_changed_node_is_caught_both_ways():
    good = "Xone VDD 0 a b c one\nCwa a 0 3f\n"
    assert mismatches(TOY_TOP, good, {}) == []
    bad = "Xone VDD 0 a z c one\nCwa a 0 3f\n"
    assert mismatches(TOY_TOP, bad, {}) == ["Xone VDD 0 a b c one", "Xone VDD 0 a z c one"]
    assert mismatches(TOY_TOP, "Xone vddm 0 a b c one\nCwa a 0 3f\n", {"Xone": {"VDD": "vddm"}}) == []


def test_a_missing_or_extra_line_is_caught():
    assert mismatches(TOY_TOP, "Xone VDD 0 a b c one\n", {}) == ["Cwa a 0 3f"]
    assert mismatches(TOY_TOP, "Xone VDD 0 a b c one\nCwa a 0 3f\nXtwo a b two\n", {}) == ["Xtwo a b two"]


def test_a_top_without_the_subckt_fails():
    with pytest.raises(ValueError, match="subckt smirel"):
        mismatches("* nothing\n", "Xone a b one\n", {})
