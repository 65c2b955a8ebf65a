"""Tests of the well-junction reading of the extracted eq_core (tools/check_wells.py)."""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import check_wells  # noqa: E402

CASE = os.path.join(HERE, "cases", "eq_core_wells_extracted.spice")
TOOL = os.path.join(HERE, "..", "tools", "check_wells.py")


def text():
    with open(CASE) as f:
        return f.read()


def test_sums_both_orders_of_a_node_pair():
    caps = check_wells.capacitances(text())
    assert caps[frozenset(("vbody", "VDD"))] == pytest.approx(10e-15, rel=1e-9)
    assert caps[frozenset(("VDD", "VSS"))] == pytest.approx(30e-15, rel=1e-9)


def test_known_area_passes():
    # 10 fF against 70 um2 x 120 aF/um2 = 8.4 fF; 30 fF against 100 um2 (12 fF): both hold
    ok, lines = check_wells.check(text(), 70.0, 100.0)
    assert ok, lines
    assert "c_vbody_vdd_ff = 10.000" in lines


def test_p_well_junction_half_or_double_the_area_fails():
    # the same 10 fF read against twice and half the p-well area (factor 2 each way)
    assert not check_wells.check(text(), 140.0, 100.0)[0]
    assert not check_wells.check(text(), 30.0, 100.0)[0]


def test_missing_p_well_junction_fails():
    body = "\n".join(l for l in text().splitlines() if "vbody" not in l or l.startswith("X"))
    ok, lines = check_wells.check(body, 70.0, 100.0)
    assert not ok
    assert any("p-well junction is missing" in l for l in lines)


def test_missing_deep_n_well_junction_fails():
    body = text().replace("Cw0 VDD VSS 3.0e-14", "")
    assert not check_wells.check(body, 70.0, 100.0)[0]


def test_no_wells_drawn_fails():
    assert not check_wells.check(text(), 0.0, 0.0)[0]


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        check_wells.capacitances(text().replace("6f", "6ff?"))
    with pytest.raises(ValueError):
        check_wells.capacitances("Cw7 VDD\n")


def test_missing_input_fails():
    p = subprocess.run([sys.executable, TOOL, os.path.join(HERE, "cases", "no_such.spice"),
                        os.path.join(HERE, "cases", "no_such.gds")],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
