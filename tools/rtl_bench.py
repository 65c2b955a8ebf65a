"""RTL benches: compile and run the calibration logic's Icarus benches, print their figures.

    python3 tools/rtl_bench.py logic    self-checking bench around the front-end model
    python3 tools/rtl_bench.py reset    reset test with unknown inputs

Works in $SIGNOFF_DIR (else build/tb). Prints the bench's failure lines on stderr and its
figures as `name = number`; exits 1 when Icarus fails, the run times out, or the end line or a
figure is missing or unreadable.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

BENCHES = {
    # sources after the logic, end line, figures (each with the least value a full run prints)
    "logic": (["rtl/tb/frontend_model.sv", "rtl/tb/sar_cal_tb.sv"], "logic bench finished",
              {"failures": 0, "checks": 5000}),
    "reset": (["rtl/tb/sar_cal_reset_tb.sv"], "reset test finished",
              {"unknown_outputs": 0, "samples": 5000, "calibrations_done": 2}),
}


class BenchError(Exception):
    pass


def read_figures(text, bench):
    """{figure: int} of one run's output; BenchError if it did not finish or a figure is missing,
    unreadable, printed twice or below what a full run prints."""
    _, end, want = BENCHES[bench]
    if not any(line.strip() == end for line in text.splitlines()):
        raise BenchError("%s bench did not finish (no '%s' line)" % (bench, end))
    figs = {}
    for name, least in want.items():
        found = re.findall(r"^%s = (.*)$" % name, text, re.M)
        if len(found) != 1:
            raise BenchError("%s bench printed %d '%s' lines, expected 1" % (bench, len(found), name))
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise BenchError("%s bench: unreadable %s = %s" % (bench, name, found[0]))
        figs[name] = int(found[0])
        if figs[name] < least:
            raise BenchError("%s bench: %s = %d, a full run gives at least %d"
                             % (bench, name, figs[name], least))
    return figs


def run(bench, workdir, rtl, timeout=600):
    sources, _, _ = BENCHES[bench]
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vvp = os.path.join(workdir, "%s_tb.vvp" % bench)
    cmd = ["iverilog", "-g2012", "-o", vvp, rtl] + [os.path.join(ROOT, s) for s in sources]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH")
    if p.returncode != 0:
        raise BenchError("iverilog failed:\n" + p.stdout + p.stderr)
    try:
        p = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=timeout,
                           cwd=workdir)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError("%s bench timed out after %d s" % (bench, timeout))
    with open(os.path.join(workdir, "%s_tb.log" % bench), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError("vvp exited with %d:\n%s" % (p.returncode, p.stderr))
    return p.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "sar_cal.sv"),
                    help="the logic's source (default rtl/sar_cal.sv)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb"))
    a = ap.parse_args(argv)
    try:
        text = run(a.bench, a.out, a.rtl)
        for line in text.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "watchdog")):
                print(line, file=sys.stderr)
        figs = read_figures(text, a.bench)
    except BenchError as e:
        print("rtl_bench: %s" % e, file=sys.stderr)
        return 1
    for k, v in figs.items():
        print("%s = %d" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
