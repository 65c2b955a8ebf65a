#!/usr/bin/env python3
"""Body comparison: the isolated device's body floating against tied to VSS.

Usage: python3 tools/body_compare.py OUT PNG
OUT: the folder that make body-compare fills (build/body_compare); the table goes to
OUT/table.md and is printed, the plot of THD against slope code to PNG.
"""

import glob
import os
import re
import sys

CODES = range(8)
TREES = ("floating", "tied")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
CODE_DIR = re.compile(r"^tt_code_(\d+)(?:\.0+)?$")
CM_FREQS = (("10meg", "10 MHz"), ("100meg", "100 MHz"), ("1g", "1 GHz"))
BODY_NAMES = ["src_mid_pp_mv", "body_pp_mv", "vsb_min_mv", "vsb_max_mv", "vds_pp_mv"] + \
    ["cm_%s_%s" % (w, f) for w in ("mid", "body", "vsb") for f, _ in CM_FREQS]


class CompareError(Exception):
    pass


def read_figures(folder):
    """Every 'name = number' of a run folder's run.log and post.log (post.log if present)."""
    run_log = os.path.join(folder, "run.log")
    if not os.path.isfile(run_log):
        raise CompareError("%s: missing" % run_log)
    figures = {}
    for path in (run_log, os.path.join(folder, "post.log")):
        if not os.path.isfile(path):
            continue
        with open(path) as f:
            for line in f:
                m = LINE.match(line)
                if not m:
                    continue
                try:
                    value = float(m.group(2))
                except ValueError:
                    continue            # a word after '=' is no figure; a needed one missing fails below
                figures.setdefault(m.group(1), []).append(value)
    return figures


def figure(figures, name, where):
    """The one value printed under name; missing, non-finite or two different values fail."""
    values = figures.get(name)
    if not values:
        raise CompareError("%s: no figure %s" % (where, name))
    if any(v != v or v in (float("inf"), float("-inf")) for v in values):
        raise CompareError("%s: %s is not finite" % (where, name))
    if len(set(values)) > 1:
        raise CompareError("%s: %s printed with %d different values" % (where, name, len(set(values))))
    return values[0]


def by_code(folder, names):
    """{code: {name: value}} from the tt_code_N run folders of one bench; all eight codes needed,
    and each run must print the code it ran at (slope_code)."""
    found = {}
    for path in glob.glob(os.path.join(folder, "tt_code_*")):
        m = CODE_DIR.match(os.path.basename(path))
        if m:
            found[int(m.group(1))] = path
    missing = [c for c in CODES if c not in found]
    if missing:
        raise CompareError("%s: no run at code %s" % (folder, ", ".join(map(str, missing))))
    result = {}
    for code in CODES:
        figs = read_figures(found[code])
        ran = figure(figs, "slope_code", found[code])
        if ran != code:
            raise CompareError("%s: ran at code %g, not %d" % (found[code], ran, code))
        result[code] = {n: figure(figs, n, found[code]) for n in names}
    return result


def collect(out):
    data = {}
    for tree in TREES:
        base = os.path.join(out, tree)
        peaking_run = os.path.join(base, "peaking", "spec", "peaking", "tt")
        figs = read_figures(peaking_run)
        peaking = {c: figure(figs, "peak_db_c%d" % c, peaking_run) for c in CODES}
        samples = sorted(glob.glob(os.path.join(base, "psrr", "spec", "psrr", "tt_sample_*")))
        if not samples:
            raise CompareError("%s: no PSRR sample" % os.path.join(base, "psrr"))
        psrr = [figure(read_figures(s), "psrr_db", s) for s in samples]
        codes = os.path.join(base, "codes", "spec")
        thd = by_code(os.path.join(codes, "thd"), ("thd_dbc", "fund_mv"))
        body = by_code(os.path.join(codes, "body_cm"), BODY_NAMES)
        data[tree] = {"peaking": peaking, "psrr": psrr, "thd": thd, "body": body}
    codes = os.path.join(out, "extracted", "codes", "spec")
    data["extracted"] = {"thd": by_code(os.path.join(codes, "thd"), ("thd_dbc", "fund_mv")),
                         "body": by_code(os.path.join(codes, "body_cm"), BODY_NAMES)}
    if len(data["floating"]["psrr"]) != len(data["tied"]["psrr"]):
        raise CompareError("PSRR: %d samples floating, %d tied"
                           % (len(data["floating"]["psrr"]), len(data["tied"]["psrr"])))
    return data


def table(data):
    fl, ti, ex = data["floating"], data["tied"], data["extracted"]
    n = len(fl["psrr"])
    rows = ["# Body floating (10 kOhm to VSS) against body tied to VSS, tt",
            "",
            "Both trees on the schematic (signoff sim --schematic: eq_core's LVS netlist, without its two "
            "well-junction diodes); THD and the body bench also on the product with eq_core extracted. "
            "Made by make body-compare.",
            "",
            "## By slope code",
            "",
            "| Code | Peaking floating (dB) | Peaking tied (dB) | Tied - floating (dB) "
            "| THD floating (dBc) | THD tied (dBc) | Tied - floating (dB) | THD floating, extracted (dBc) "
            "| Fundamental floating / tied (mV) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c in CODES:
        pf, pt = fl["peaking"][c], ti["peaking"][c]
        tf, tt = fl["thd"][c]["thd_dbc"], ti["thd"][c]["thd_dbc"]
        rows.append("| %d | %.2f | %.2f | %+.3f | %.2f | %.2f | %+.2f | %.2f | %.1f / %.1f |"
                    % (c, pf, pt, pt - pf, tf, tt, tt - tf, ex["thd"][c]["thd_dbc"],
                       fl["thd"][c]["fund_mv"], ti["thd"][c]["fund_mv"]))
    rows += ["",
             "## PSRR 10-500 MHz, DAC 0/16/31, %d fixed seeds" % n,
             "",
             "| | Worst (dB) | Best seed's worst (dB) |",
             "|---|---|---|",
             "| Floating | %.2f | %.2f |" % (min(fl["psrr"]), max(fl["psrr"])),
             "| Tied | %.2f | %.2f |" % (min(ti["psrr"]), max(ti["psrr"])),
             "| Tied - floating | %+.2f | |" % (min(ti["psrr"]) - min(fl["psrr"])),
             "",
             "## The device under the THD drive (500 mVppd, 200 MHz), peak-to-peak over 10-30 ns",
             "",
             "| Code | Source midpoint floating / tied (mV) | vbody floating / tied (mV) "
             "| vbody floating, extracted (mV) | V_SB floating (mV) | V_SB tied (mV) "
             "| V_DS floating / tied (mVpp) |",
             "|---|---|---|---|---|---|---|"]
    for c in CODES:
        bf, bt, be = fl["body"][c], ti["body"][c], ex["body"][c]
        rows.append("| %d | %.2f / %.2f | %.2f / %.2f | %.2f | %.0f to %.0f | %.0f to %.0f | %.0f / %.0f |"
                    % (c, bf["src_mid_pp_mv"], bt["src_mid_pp_mv"], bf["body_pp_mv"], bt["body_pp_mv"],
                       be["body_pp_mv"], bf["vsb_min_mv"], bf["vsb_max_mv"], bt["vsb_min_mv"],
                       bt["vsb_max_mv"], bf["vds_pp_mv"], bt["vds_pp_mv"]))
    rows += ["",
             "## Common-mode AC at the transmitter (1 V): the device's nodes over the input common mode (V/V)",
             "",
             "Each cell: source midpoint / vbody / midpoint less vbody (the device's V_SB).",
             "",
             "| Code | Frequency | Floating, schematic | Tied, schematic | Floating, extracted |",
             "|---|---|---|---|---|"]
    for c in (0, 4, 7):
        for f, words in CM_FREQS:
            cells = ["%.3f / %.3f / %.3f" % (d["body"][c]["cm_mid_" + f], d["body"][c]["cm_body_" + f],
                                             d["body"][c]["cm_vsb_" + f]) for d in (fl, ti, ex)]
            rows.append("| %d | %s | %s |" % (c, words, " | ".join(cells)))
    return "\n".join(rows) + "\n"


def plot(data, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = list(CODES)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(codes, [data["floating"]["thd"][c]["thd_dbc"] for c in codes], "o-",
            label="body floating (10 kOhm), schematic")
    ax.plot(codes, [data["tied"]["thd"][c]["thd_dbc"] for c in codes], "s--",
            label="body tied to VSS, schematic")
    ax.plot(codes, [data["extracted"]["thd"][c]["thd_dbc"] for c in codes], "^:",
            label="body floating, eq_core extracted")
    ax.axhline(-35, color="grey", lw=0.8)
    ax.text(0, -35.3, "stretch limit -35 dBc", fontsize=6, color="grey", va="top")
    ax.set_xlabel("slope code")
    ax.set_ylabel("THD (dBc)")
    ax.set_title("THD, 500 mVppd 200 MHz, tt, schematic and eq_core extracted, bench thd", fontsize=7.5)
    ax.legend(fontsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def main(argv):
    if len(argv) != 2:
        print("usage: body_compare.py OUT PNG", file=sys.stderr)
        return 2
    out, png = argv
    try:
        data = collect(out)
    except CompareError as e:
        print("body_compare: %s" % e, file=sys.stderr)
        return 1
    text = table(data)
    with open(os.path.join(out, "table.md"), "w") as f:
        f.write(text)
    print(text, end="")
    plot(data, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
