"""Well junctions in the extracted eq_core.

The kit's extraction rules hold each well junction as a capacitance of 120 aF/um2: the isolated
p-well (vbody) over the deep n-well (VDD), and the deep n-well over the substrate (VSS). This
reads the extracted netlist and the drawn GDS and fails unless
  - C(vbody, VDD) lies within 0.8-2.0 times the drawn p-well area (deep n-well less its n-well
    ring) times 120 aF/um2, and
  - C(VDD, VSS) is at least 0.8 times the deep n-well's area times 120 aF/um2 (other wiring adds
    to it, so only a floor).

usage: check_wells.py EXTRACTED.spice GDS [CELL]
"""
import re
import sys

AF_PER_UM2 = 120e-18
LOW, HIGH = 0.8, 2.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "m": 1e-3}


def spice_value(text):
    """A SPICE number (1.2e-15, 10.4f, 3p); raises ValueError on anything else."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    unit = m.group(2).lower()
    if unit.startswith("meg"):
        return float(m.group(1)) * 1e6
    if unit == "":
        return float(m.group(1))
    if unit[0] in SUFFIX:
        return float(m.group(1)) * SUFFIX[unit[0]]
    raise ValueError(f"unknown unit in {text!r}")


def capacitances(text):
    """{frozenset({a, b}): farads} summed over the netlist's C lines (node names as written)."""
    caps = {}
    for n, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        parts = line.split()
        if len(parts) < 4:
            raise ValueError(f"line {n}: capacitor without two nodes and a value: {line!r}")
        key = frozenset((parts[1], parts[2]))
        caps[key] = caps.get(key, 0.0) + spice_value(parts[3])
    return caps


def check(text, pwell_um2, dnwell_um2):
    """(ok, lines to print) for an extracted netlist and the drawn areas."""
    if pwell_um2 <= 0 or dnwell_um2 <= 0:
        return False, ["check_wells: no deep n-well or isolated p-well drawn"]
    caps = capacitances(text)
    out = []
    ok = True
    c_pw = caps.get(frozenset(("vbody", "VDD")), 0.0)
    est_pw = pwell_um2 * AF_PER_UM2
    out.append(f"pwell_area_um2 = {pwell_um2:.2f}")
    out.append(f"c_vbody_vdd_ff = {c_pw * 1e15:.3f}")
    out.append(f"c_vbody_vdd_estimate_ff = {est_pw * 1e15:.3f}")
    if not LOW * est_pw <= c_pw <= HIGH * est_pw:
        ok = False
        out.append(f"check_wells: C(vbody, VDD) = {c_pw * 1e15:.3f} fF is outside "
                   f"{LOW}-{HIGH} x {est_pw * 1e15:.3f} fF: the p-well junction is missing or wrong")
    c_dn = caps.get(frozenset(("VDD", "VSS")), 0.0)
    est_dn = dnwell_um2 * AF_PER_UM2
    out.append(f"dnwell_area_um2 = {dnwell_um2:.2f}")
    out.append(f"c_vdd_vss_ff = {c_dn * 1e15:.3f}")
    if c_dn < LOW * est_dn:
        ok = False
        out.append(f"check_wells: C(VDD, VSS) = {c_dn * 1e15:.3f} fF is below {LOW} x "
                   f"{est_dn * 1e15:.3f} fF: the deep n-well junction is missing")
    return ok, out


def well_areas(gds, cell=None):
    """(isolated p-well um2, deep n-well um2) drawn in the GDS: deep n-well (64/18) less n-well (64/20)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise ValueError(f"no cell {cell} in {gds}")

    def region(layer, datatype):
        idx = ly.find_layer(layer, datatype)
        return db.Region(top.begin_shapes_rec(idx)) if idx is not None else db.Region()

    dnw = region(64, 18)
    nw = region(64, 20)
    um2 = ly.dbu ** 2
    return (dnw - nw).area() * um2, dnw.area() * um2


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = f.read()
        pw, dn = well_areas(argv[2], argv[3] if len(argv) > 3 else None)
        ok, lines = check(text, pw, dn)
    except (OSError, ValueError) as e:
        print(f"check_wells: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("check_wells: " + ("PASS" if ok else "FAIL"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
