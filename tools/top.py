#!/usr/bin/env python3
"""Top bench: slope scan, then calibration and PRBS7 reception at the chosen code.

signoff's command bench `top` (run in the project's root; $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set). Prints chosen_code, each code's scanned eye, the receive deck's figures
and tools/ber.py's bit_errors; exits non-zero when a deck, a simulation, the eye reading or the
bit-error reading fails.
"""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from eye import WaveError, eye_opening, read_wave  # noqa: E402
from prbs7 import PERIOD, UI  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CODES = range(8)

SCAN_DECK = "benches/top_scan.sp"
SCAN_FILE = "top_scan_code%d"      # written by the scan deck, one a code (no extension)
SCAN_T0 = 2e-9                     # the scan deck's bit 0 at the transmitter
SCAN_SKIP = 16                     # bits left to settle before the judged period
MAX_DELAY = 2.5e-9                 # largest delay from the transmitter to the sample searched

RX_DECK = "benches/top.sp"
RX_PARAM = re.compile(r"^\.param s2v=\S+ s1v=\S+ s0v=\S+ t0rx=\S+\s*$")
T_FIRST = 825.05e-9                # clock edge (50 %) of the first judged decision
EDGE_UI = 140                      # whole UI from t0 to that edge, less the delay D
RX_FIGURES = ("cal_time_us", "dac_code", "r_on_short_ohm", "slope_code_used", "mon_en_max_v")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NG_ERROR = re.compile(r"(^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small"
                      r"|no such vector|\bmeas(ure)?\b.*\bfailed)", re.IGNORECASE)


class BenchError(Exception):
    pass


def expand_deck(path, header, netlist, root=ROOT, param_line=None, param_pattern=RX_PARAM):
    """Deck text: its title, the header and netlist includes, then its body with every .include
    inlined (relative to the including file) and $ROOT replaced by root. With param_line, the one
    line matching param_pattern is replaced by it."""
    if not os.path.isfile(path):
        raise BenchError("%s: missing" % path)
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("%s: no title line" % path)
    body = inline(lines[1:], os.path.dirname(os.path.abspath(path)), root, depth=0)
    if param_line is not None:
        hits = [i for i, ln in enumerate(body) if param_pattern.match(ln)]
        if len(hits) != 1:
            raise BenchError("%s: expected one '%s' line, found %d"
                             % (path, param_pattern.pattern, len(hits)))
        body[hits[0]] = param_line
    return "\n".join([lines[0], ".include %s" % header, ".include %s" % netlist] + body) + "\n"


def inline(lines, base, root, depth):
    if depth > 4:
        raise BenchError("includes nested too deep under %s" % base)
    out = []
    for ln in lines:
        m = re.match(r"^\s*\.include\s+(\S+)\s*$", ln, re.IGNORECASE)
        if m:
            inc = os.path.normpath(os.path.join(base, m.group(1).strip("\"'")))
            if not os.path.isfile(inc):
                raise BenchError("included file %s: missing" % inc)
            with open(inc) as f:
                out.append("* ---- %s" % os.path.relpath(inc, root))
                out += inline(f.read().splitlines(), os.path.dirname(inc), root, depth + 1)
        else:
            out.append(ln.replace("$ROOT", root))
    return out


def check_log(text, name, want=()):
    """Figures {name: value} printed in an ngspice log; BenchError on an error line or on a
    figure in want that is missing or not a finite number."""
    for ln in text.splitlines():
        if NG_ERROR.search(ln):
            raise BenchError("%s: ngspice: %s" % (name, ln.strip()))
    figs = {}
    for ln in text.splitlines():
        m = FIGURE.match(ln)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                figs[m.group(1)] = None
    for w in want:
        v = figs.get(w)
        if v is None or v != v or v in (float("inf"), float("-inf")):
            raise BenchError("%s: figure %s missing or not a number" % (name, w))
    return figs


def run_ngspice(deck_text, name, run_dir, want=()):
    """Write NAME.sp in run_dir, run ngspice -b there (log NAME.log) and check its log."""
    return run_ngspice_all([(deck_text, name, run_dir, want)])[0]


def run_ngspice_all(jobs):
    """run_ngspice for each (deck_text, name, run_dir, want), side by side, one ngspice process
    (one thread) each; their figures in order. Every run ends before the first error is raised."""
    return finish_ngspice([start_ngspice(*job) for job in jobs])


def start_ngspice(deck_text, name, run_dir, want=()):
    """Write NAME.sp in run_dir and start ngspice -b on it (log NAME.log); finish_ngspice waits."""
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write(deck_text)
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as f:
        try:
            p = subprocess.Popen(["ngspice", "-b", deck], cwd=run_dir, stdout=f,
                                 stderr=subprocess.STDOUT)
        except OSError as e:
            p = e
    return p, name, log, want


def finish_ngspice(started):
    """Wait for runs that start_ngspice began; their checked figures in order, or BenchError
    naming every run that failed."""
    results, errors = [], []
    for p, name, log, want in started:
        if isinstance(p, OSError):
            errors.append("%s: ngspice did not start (%s)" % (name, p))
            continue
        p.wait()
        with open(log) as f:
            text = f.read()
        try:
            if p.returncode != 0:
                raise BenchError("%s: ngspice exit %d (see %s)" % (name, p.returncode, log))
            results.append(check_log(text, name, want))
        except BenchError as e:
            errors.append(str(e))
    if errors:
        raise BenchError("; ".join(errors))
    return results


def scan_decks(header, netlist, root=ROOT):
    """The scan deck once a code: {code: deck text} whose loop runs that code alone, so that the
    eight codes run side by side."""
    text = expand_deck(os.path.join(root, SCAN_DECK), header, netlist, root)
    first, last = "let k = 0\n", "while k < 8\n"
    if text.count(first) != 1 or text.count(last) != 1:
        raise BenchError("%s: expected one '%s' and one '%s' line"
                         % (SCAN_DECK, first.strip(), last.strip()))
    return {c: text.replace(first, "let k = %d\n" % c).replace(last, "while k < %d\n" % (c + 1))
            for c in CODES}


def read_scan(run_dir, t0=SCAN_T0, skip=SCAN_SKIP, bits=PERIOD, max_delay=MAX_DELAY):
    """{code: (opening V, delay s)} from the scan's files; WaveError if any is missing or bad."""
    results = {}
    for code in CODES:
        t, v = read_wave(os.path.join(run_dir, SCAN_FILE % code), uniform=True)
        results[code] = eye_opening(t, v, t0, skip, bits, max_delay)
    return results


def choose_code(results):
    """The code with the widest opening; of equal openings, the lowest code. Fails when every
    eye is closed (no code would receive)."""
    if sorted(results) != list(CODES):
        raise BenchError("scan has codes %s, not 0-7" % sorted(results))
    best = max(CODES, key=lambda c: (results[c][0], -c))
    if not results[best][0] > 0:
        raise BenchError("every scanned eye is closed (best %.1f mV at code %d)"
                         % (results[best][0] * 1e3, best))
    return best


def receive_t0(delay, t_first=T_FIRST, edge_ui=EDGE_UI, ui=UI):
    """t0 of the receive deck: the clock edge at t_first samples bit edge_ui of the pattern (less
    whole UI of latency) at the scanned delay D after it left the transmitter."""
    if not 0 <= delay <= MAX_DELAY:
        raise BenchError("sampling delay %.4g s outside 0..%.4g s" % (delay, MAX_DELAY))
    return t_first - edge_ui * ui - delay


def param_line(code, t0):
    b = [(code >> 2) & 1, (code >> 1) & 1, code & 1]
    return ".param s2v=%d s1v=%d s0v=%d t0rx=%.6gn" % (b[0], b[1], b[2], t0 * 1e9)


def check_fixed_mode(figs, code, vdd):
    """The receive deck ran the fixed-code mode: the controller's slope output is the chosen code
    and mon_en stayed low (the monitor in reset through calibration and reception)."""
    if int(figs["slope_code_used"]) != code:
        raise BenchError("the controller's slope output is %d, not the chosen code %d"
                         % (int(figs["slope_code_used"]), code))
    if figs["mon_en_max_v"] > vdd / 2:
        raise BenchError("mon_en rose to %.3f V in the fixed-code mode" % figs["mon_en_max_v"])


def bench_args(name, description, argv=None):
    """A command bench's run folder, header and netlist (options, else signoff's environment);
    None, with the reason on stderr, when one is unset or missing."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="signoff header")
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="cell netlist")
    args = ap.parse_args(argv)
    for key, val in (("run folder (SIGNOFF_DIR)", args.dir), ("header (SIGNOFF_HEADER)", args.header),
                     ("netlist (SIGNOFF_NETLIST)", args.netlist)):
        if not val or not os.path.exists(val):
            print("%s: no %s" % (name, key), file=sys.stderr)
            return None
    return args


def main(argv=None):
    args = bench_args("top", "whole receiver: slope scan, calibration, PRBS7", argv)
    if args is None:
        return 1
    try:
        # 1-2: the scan and the chosen code
        decks = scan_decks(args.header, args.netlist)
        run_ngspice_all([(decks[c], "top_scan%d" % c, args.dir, ()) for c in CODES])
        results = read_scan(args.dir)
        code = choose_code(results)
        for c in CODES:
            print("* scan code %d: best sample at t0 + k UI + %.1f ps" % (c, results[c][1] * 1e12))
            print("scan_eye_code%d_mv = %.3f" % (c, results[c][0] * 1e3))
        delay = results[code][1]
        print("chosen_code = %d" % code)
        print("scan_eye_mv = %.3f" % (results[code][0] * 1e3))
        print("sample_delay_ps = %.1f" % (delay * 1e12))
        # 3: calibration and reception at that code
        t0 = receive_t0(delay)
        figs = run_ngspice(expand_deck(os.path.join(ROOT, RX_DECK), args.header, args.netlist,
                                       param_line=param_line(code, t0)),
                           "top_rx", args.dir, want=RX_FIGURES)
        for k in RX_FIGURES:
            print("%s = %.6g" % (k, figs[k]))
        check_fixed_mode(figs, code, float(os.environ.get("SIGNOFF_VDD", "1.8")))
    except (BenchError, WaveError) as e:
        print("top: %s" % e, file=sys.stderr)
        return 1
    # 4: bit errors (tools/ber.py prints bit_errors, ber_offset, decisions)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "ber.py"), "--bench", "top",
                        "--dir", args.dir, "--t-first", repr(float(T_FIRST)), "--t0", repr(float(t0))],
                       capture_output=True, text=True)
    sys.stdout.write(p.stdout)
    sys.stderr.write(p.stderr)
    if p.returncode != 0 or not re.search(r"^bit_errors = \d+$", p.stdout, re.MULTILINE):
        print("top: the bit-error reading failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
