"""The lumped channel's loss (design review R3, R10), measured in ngspice.

Loss is taken from the transmitter's source voltage (before its 50 ohm a side)
to the receiver pins, differential, with the receiver connected:
7.8-8.2 dB at 1 GHz and < 0.5 dB at DC (1 kHz; the receiver is unterminated).

Two receivers: the stand-in capacitance of tests/cases/receiver_standin.spice,
and the whole receiver (spice/smirel.spice and the nine leaf netlists in
build/xschem, kit models at tt, vdd = 1.8 V) at every slope code. The model's channels of
6, 8, 10 and 12 dB (model/smirel_model.py, channel_of_loss), written as decks, are judged the
same way with the stand-in, each within 0.2 dB of its loss. A missing file fails the test;
nothing is skipped.
"""

import os
import re
import subprocess
import sys


ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CHANNEL = os.path.join(ROOT, "benches", "channel.spice")
STANDIN = os.path.join(ROOT, "tests", "cases", "receiver_standin.spice")
TOP = os.path.join(ROOT, "spice", "smirel.spice")
CELLS = ["eq_core", "in_short", "cmfb_ota", "bias_gen", "slope_dac", "offset_dac", "strongarm", "eye_slicer",
         "eye_dac"]
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
sys.path.insert(0, os.path.join(ROOT, "model"))
import smirel_model as sm  # noqa: E402

LOSS_MIN, LOSS_MAX, DC_MAX = 7.8, 8.2, 0.5

TX = """
* transmitter: Thevenin 1.2 V, +-0.5 V AC a side (1 V differential), 50 ohm a side
Vtxp stxp 0 dc 1.2 ac 0.5
Vtxn stxn 0 dc 1.2 ac 0.5 180
Rtxp stxp txp 50
Rtxn stxn txn 50
Xch txp txn rxp rxn channel
"""


def measure_block(tag):
    return """ac dec 20 1e3 1e10
let hdb_{t} = db(v(rxp) - v(rxn))
meas ac g1g_{t} find hdb_{t} at=1e9
meas ac g1k_{t} find hdb_{t} at=1e3
let l1g_{t} = -g1g_{t}
let l1k_{t} = -g1k_{t}
echo "loss_1ghz_{t}_db = $&l1g_{t}"
echo "loss_dc_{t}_db = $&l1k_{t}"
""".format(t=tag)


def run_deck(text, tmp_path, name, timeout=600):
    deck = tmp_path / (name + ".cir")
    deck.write_text(text)
    p = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=timeout)
    out = p.stdout + p.stderr
    figures = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", out, re.M):
        figures[m.group(1)] = float(m.group(2))
    return figures, out


def require(path):
    assert os.path.isfile(path), "missing file: %s" % path


def check(figures, out, tag):
    k1, kd = "loss_1ghz_%s_db" % tag, "loss_dc_%s_db" % tag
    assert k1 in figures and kd in figures, "no loss figures for %s:\n%s" % (tag, out[-3000:])
    print("%s: loss at 1 GHz %.3f dB, at DC %.3f dB" % (tag, figures[k1], figures[kd]))
    assert LOSS_MIN <= figures[k1] <= LOSS_MAX, "%s: 1 GHz loss %.3f dB" % (tag, figures[k1])
    assert abs(figures[kd]) < DC_MAX, "%s: DC loss %.3f dB" % (tag, figures[kd])


def test_channel_with_standin(tmp_path):
    for f in (CHANNEL, STANDIN):
        require(f)
    deck = "\n".join([
        "* channel loss with the receiver stand-in",
        ".include %s" % CHANNEL,
        ".include %s" % STANDIN,
        TX,
        "Xrx rxp rxn receiver_standin",
        ".control", "set num_threads=1", measure_block("standin"), ".endc", ".end", ""])
    figures, out = run_deck(deck, tmp_path, "standin")
    check(figures, out, "standin")


def _leaf_netlist(cell):
    """An xschem netlist of a leaf cell with its .subckt lines restored and no .end."""
    path = os.path.join(ROOT, "build", "xschem", cell + ".spice")
    require(path)
    lines = []
    for line in open(path).read().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    return "\n".join(lines)


def test_channel_with_receiver(tmp_path):
    for f in (CHANNEL, TOP, KIT_LIB):
        require(f)
    leaves = [_leaf_netlist(c) for c in CELLS]
    deck = [
        "* channel loss with the whole receiver at tt",
        ".lib %s tt" % KIT_LIB,
        ".param vdd=1.8",
        ".include %s" % CHANNEL,
        ".include %s" % TOP,
    ] + leaves + [
        TX,
        "VDD VDD 0 {vdd}",
        "* reference current pushed into iref (off while pd is high), 1 MOhm in parallel",
        "Biref VDD iref I=50u*max(0, min(1, 1 - v(pd)/{vdd}))",
        "Rref VDD iref 1Meg",
        "* clock idle low through 50 ohm; DAC at its middle; input short open",
        "Vclk clks 0 0",
        "Rclk clks clk 50",
        "Vs2 slope2 0 0", "Vs1 slope1 0 0", "Vs0 slope0 0 0",
        "Vd4 dac4 0 {vdd}", "Vd3 dac3 0 0", "Vd2 dac2 0 0", "Vd1 dac1 0 0", "Vd0 dac0 0 0",
        "Vcs cal_short 0 0",
        "* eye monitor held in reset, threshold code 0",
        "Vmonen mon_en 0 0",
        "Vthr5 thr5 0 0", "Vthr4 thr4 0 0", "Vthr3 thr3 0 0", "Vthr2 thr2 0 0", "Vthr1 thr1 0 0", "Vthr0 thr0 0 0",
        "* power-down low (operating); the offset DAC's charge window and boost off",
        "Vpd pd 0 0", "Vchg chg 0 0", "Vkick kick 0 0",
        "Xrx VDD 0 rxp rxn iref clk slope2 slope1 slope0 dac4 dac3 dac2 dac1 dac0 "
        "cal_short cmp outp outn mon_en thr5 thr4 thr3 thr2 thr1 thr0 mon pd chg kick smirel",
        ".control", "set num_threads=1",
    ]
    for code in range(8):
        for bit, src in ((2, "vs2"), (1, "vs1"), (0, "vs0")):
            deck.append("alter %s dc=%s" % (src, "1.8" if (code >> bit) & 1 else "0"))
        deck.append(measure_block("code%d" % code))
    deck += [".endc", ".end", ""]
    figures, out = run_deck("\n".join(deck), tmp_path, "receiver", timeout=1200)
    for code in range(8):
        check(figures, out, "code%d" % code)


def test_channel_family_with_standin(tmp_path):
    # the model's channels of 6-12 dB (this channel's route scaled in length), written as decks
    require(STANDIN)
    base = sm.read_channel(CHANNEL)
    for loss in (6, 8, 10, 12):
        ladder, _ = sm.channel_of_loss(base, float(loss))
        deck = "\n".join([
            "* channel of %d dB with the receiver stand-in" % loss,
            sm.channel_spice(ladder, "channel"),
            ".include %s" % STANDIN,
            TX,
            "Xrx rxp rxn receiver_standin",
            ".control", "set num_threads=1", measure_block("family"), ".endc", ".end", ""])
        figures, out = run_deck(deck, tmp_path, "family%d" % loss)
        key = "loss_1ghz_family_db"
        assert key in figures, out[-3000:]
        print("%d dB member: loss at 1 GHz %.3f dB, at DC %.3f dB"
              % (loss, figures[key], figures["loss_dc_family_db"]))
        assert abs(figures[key] - loss) <= 0.2, "%d dB member: %.3f dB" % (loss, figures[key])
        assert abs(figures["loss_dc_family_db"]) < DC_MAX
