"""The calibration bench's threshold search (benches/calib.sp) around a stand-in comparator whose
threshold is known: its search lines are copied out of the bench and run in ngspice."""

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CALIB = os.path.join(ROOT, "benches", "calib.sp")
# the bench's own lines that make the search: element names and the .param line of its timing
SEARCH = re.compile(r"^(\.param ta=|Vwin |Cda |Rda |Cdb |Rdb |Bda |Bdb |Vga |Btxp |Btxn )")


def search_lines():
    with open(CALIB) as f:
        lines = f.read().splitlines()
    out, keep = [], False
    for ln in lines:
        if ln.startswith("+"):
            if keep:
                out.append(ln)
            continue
        keep = bool(SEARCH.match(ln))
        if keep:
            out.append(ln)
    names = {ln.split()[0] for ln in out if not ln.startswith("+")}
    want = {".param", "Vwin", "Cda", "Rda", "Cdb", "Rdb", "Bda", "Bdb", "Vga", "Btxp", "Btxn"}
    assert names == want, "calib.sp lacks %s" % sorted(want - names)
    return out


def bench_timing():
    """The bench's transient line and the instants at which it reads the two searches' ends."""
    with open(CALIB) as f:
        text = f.read()
    tran = re.search(r"^tran .*$", text, re.M)
    after = re.search(r"^meas tran vin_after find v\(vda\) at=(\S+)$", text, re.M)
    before = re.search(r"^meas tran vin_before find v\(vdb\) at=(\S+)$", text, re.M)
    assert tran and after and before, "calib.sp lacks its tran line or a search's meas line"
    return tran.group(0), after.group(1), before.group(1)


def run_search(tmp_path, threshold, sign=1):
    """(vd at the end of the first search, vd at the end of the second) in V, read where the bench
    reads them, with a clocked comparator that decides 1 when sign * (vin - threshold) > 0."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    tran, t_after, t_before = bench_timing()
    deck = ["* calib search around a stand-in comparator",
            ".param vdd=1.8"] + search_lines() + [
        "* stand-in: decides at each rising clock edge (5.05 ns + n 10 ns), holds the decision",
        "Vclk clk 0 pulse(0 1.8 5n 100p 100p 4.9n 10n)",
        "Vsmp smp 0 pulse(0 1 5.05n 50p 50p 200p 10n)",
        "Bdec dec 0 V = %g * (v(stxp) - v(stxn) - %.9g) > 0 ? 1.8 : 0" % (sign, threshold),
        "Shold dec cmp smp 0 sample",
        ".model sample sw vt=0.5 vh=0.1 ron=1 roff=1e12",
        "Chold cmp 0 1p",
        "Rhold cmp 0 1e12",
        ".control",
        tran,
        "meas tran va find v(vda) at=%s" % t_after,
        "meas tran vb find v(vdb) at=%s" % t_before,
        "echo \"va = $&va\"",
        "echo \"vb = $&vb\"",
        ".endc",
        ".end"]
    path = tmp_path / "search.sp"
    path.write_text("\n".join(deck) + "\n")
    p = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                       timeout=600)
    figs = dict(re.findall(r"^(va|vb) = (\S+)$", p.stdout, re.M))
    assert p.returncode == 0 and set(figs) == {"va", "vb"}, p.stdout + p.stderr
    return float(figs["va"]), float(figs["vb"])


@pytest.mark.parametrize("threshold", [1.234e-3, -2.71e-3])
def test_after_search_finds_threshold_to_0_1_mV(tmp_path, threshold):
    va, vb = run_search(tmp_path, threshold)
    assert abs(va - threshold) < 0.02e-3          # last step 4 uV
    assert abs(vb - threshold) < 0.15e-3          # last step 62.5 uV


@pytest.mark.parametrize("threshold", [17.3e-3, -41.9e-3])
def test_before_search_reaches_tens_of_mV(tmp_path, threshold):
    va, vb = run_search(tmp_path, threshold)
    assert abs(vb - threshold) < 0.15e-3
    assert abs(va) > 7.5e-3 and va * threshold > 0    # beyond the after search's +-8 mV: its end


def test_inverted_comparator_runs_to_the_end(tmp_path):
    # a comparator of the other sign drives the search away from the threshold, to its range's end
    va, vb = run_search(tmp_path, 1.0e-3, sign=-1)
    assert abs(va) > 7.5e-3 and abs(vb) > 60e-3
