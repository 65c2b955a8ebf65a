"""tools/body_compare.py on run folders whose figures are known."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TOOL = os.path.join(ROOT, "tools", "body_compare.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import body_compare  # noqa: E402

CM = ["cm_%s_%s" % (w, f) for w in ("mid", "body", "vsb") for f in ("10meg", "100meg", "1g")]
# floating, schematic: the body follows the midpoint (0.8) more with frequency
CM_FLOAT = {"cm_mid_10meg": 0.8, "cm_mid_100meg": 0.8, "cm_mid_1g": 0.8, "cm_body_10meg": 0.02,
            "cm_body_100meg": 0.2, "cm_body_1g": 0.7, "cm_vsb_10meg": 0.78, "cm_vsb_100meg": 0.6,
            "cm_vsb_1g": 0.1}
# PSRR seeds: the worst is neither first nor last, and sits at another place in each tree
PSRR = {"floating": [41.5, 40.2, 44.0], "tied": [42.0, 45.1, 39.9]}


def write_run(folder, figures, post=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
        for k, v in figures.items():
            f.write("%s = %s\n" % (k, v))
    if post is not None:
        with open(os.path.join(folder, "post.log"), "w") as f:
            for k, v in post.items():
                f.write("%s = %s\n" % (k, v))


def make_tree(out):
    """Floating: peaking 1 + c dB, THD -30 - c dBc; tied: peaking 0.01 c dB more, THD 1 dB worse."""
    for tree, dp, dthd in (("floating", 0.0, 0.0), ("tied", 0.01, 1.0)):
        base = os.path.join(out, tree)
        write_run(os.path.join(base, "peaking", "spec", "peaking", "tt"),
                  {"peak_db_c%d" % c: 1 + c + dp * c for c in range(8)})
        for i, p in enumerate(PSRR[tree]):
            write_run(os.path.join(base, "psrr", "spec", "psrr", "tt_sample_%d" % (i + 1)), {"psrr_db": p})
        for c in range(8):
            write_run(os.path.join(base, "codes", "spec", "thd", "tt_code_%d.0" % c),
                      {"slope_code": c, "out_peak_diff_mv": 500},
                      post={"thd_dbc": -30 - c + dthd, "fund_mv": 600 - 30 * c})
            cm = dict(CM_FLOAT) if tree == "floating" else {k: 0.5 for k in CM}
            cm.update(slope_code=c, src_mid_pp_mv=10 + c, body_pp_mv=(5 if tree == "floating" else 0),
                      vsb_min_mv=300, vsb_max_mv=400, vds_pp_mv=100 + 20 * c)
            write_run(os.path.join(base, "codes", "spec", "body_cm", "tt_code_%d.0" % c), cm)
    for c in range(8):
        write_run(os.path.join(out, "extracted", "codes", "spec", "thd", "tt_code_%d.0" % c),
                  {"slope_code": c}, post={"thd_dbc": -31 - c, "fund_mv": 590})
        cm = {k: 0.25 for k in CM}
        cm.update(slope_code=c, src_mid_pp_mv=9, body_pp_mv=2 + c, vsb_min_mv=300, vsb_max_mv=400,
                  vds_pp_mv=100)
        write_run(os.path.join(out, "extracted", "codes", "spec", "body_cm", "tt_code_%d.0" % c), cm)


def run(out, png):
    p = subprocess.run([sys.executable, TOOL, str(out), str(png)], capture_output=True, text=True,
                       timeout=120)
    return p.returncode, p.stdout + p.stderr


def test_known_table_and_plot(tmp_path):
    out = tmp_path / "out"
    make_tree(str(out))
    rc, text = run(out, tmp_path / "thd.png")
    assert rc == 0, text
    assert os.path.getsize(tmp_path / "thd.png") > 1000
    assert (out / "table.md").read_text() == text
    # code 5: peaking 6.00 / 6.05 (+0.050), THD -35.00 / -34.00 (tied 1 dB worse: +1.00), extracted -36.00
    assert "| 5 | 6.00 | 6.05 | +0.050 | -35.00 | -34.00 | +1.00 | -36.00 | 450.0 / 450.0 |" in text
    # PSRR: the least of each tree's seeds, wherever it sits
    assert "| Floating | 40.20 | 44.00 |" in text
    assert "| Tied | 39.90 | 45.10 |" in text
    assert "| Tied - floating | -0.30 | |" in text
    assert "| 3 | 13.00 / 13.00 | 5.00 / 0.00 | 5.00 | 300 to 400 | 300 to 400 | 160 / 160 |" in text
    assert "| 4 | 1 GHz | 0.800 / 0.700 / 0.100 | 0.500 / 0.500 / 0.500 | 0.250 / 0.250 / 0.250 |" in text
    assert "| 0 | 10 MHz | 0.800 / 0.020 / 0.780 |" in text


def test_collect_picks_least_psrr_in_both_orders(tmp_path):
    make_tree(str(tmp_path))
    data = body_compare.collect(str(tmp_path))
    assert min(data["floating"]["psrr"]) == 40.2 and min(data["tied"]["psrr"]) == 39.9
    assert data["tied"]["thd"][0]["thd_dbc"] - data["floating"]["thd"][0]["thd_dbc"] == pytest.approx(1.0)


def test_missing_code_fails(tmp_path):
    make_tree(str(tmp_path))
    shutil.rmtree(tmp_path / "tied" / "codes" / "spec" / "thd" / "tt_code_6.0")
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "no run at code 6" in text
    assert not (tmp_path / "thd.png").exists()


def test_missing_extracted_fails(tmp_path):
    make_tree(str(tmp_path))
    shutil.rmtree(tmp_path / "extracted")
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1


def test_missing_post_log_fails(tmp_path):
    make_tree(str(tmp_path))
    os.remove(tmp_path / "floating" / "codes" / "spec" / "thd" / "tt_code_2.0" / "post.log")
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "no figure thd_dbc" in text


def test_garbled_figure_fails(tmp_path):
    make_tree(str(tmp_path))
    write_run(str(tmp_path / "tied" / "peaking" / "spec" / "peaking" / "tt"),
              dict({"peak_db_c%d" % c: 1 + c for c in range(8)}, peak_db_c4="4.0x"))
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "peak_db_c4" in text


def test_non_finite_and_two_values_fail(tmp_path):
    make_tree(str(tmp_path))
    folder = tmp_path / "floating" / "psrr" / "spec" / "psrr" / "tt_sample_2"
    write_run(str(folder), {"psrr_db": "nan"})
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "not finite" in text
    with open(folder / "run.log", "w") as f:
        f.write("psrr_db = 40.0\npsrr_db = 41.0\n")
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "different values" in text


def test_run_at_wrong_code_fails(tmp_path):
    make_tree(str(tmp_path))
    folder = tmp_path / "floating" / "codes" / "spec" / "body_cm" / "tt_code_1.0"
    cm = {k: 0.5 for k in CM}
    cm.update(slope_code=7, src_mid_pp_mv=1, body_pp_mv=1, vsb_min_mv=1, vsb_max_mv=1, vds_pp_mv=1)
    write_run(str(folder), cm)
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "not 1" in text


def test_unequal_seed_counts_fail(tmp_path):
    make_tree(str(tmp_path))
    shutil.rmtree(tmp_path / "tied" / "psrr" / "spec" / "psrr" / "tt_sample_3")
    rc, text = run(tmp_path, tmp_path / "thd.png")
    assert rc == 1 and "samples" in text
