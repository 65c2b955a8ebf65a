"""RTL benches: compile and run the controller's Icarus benches, print their figures.

    python3 tools/rtl_bench.py logic    self-checking bench around the front-end and eye models
    python3 tools/rtl_bench.py reset    reset test with unknown inputs
    python3 tools/rtl_bench.py adapt --samples PATH --thresholds PATH [--slope-in N]
                                        one adaptation on measured eyes and thresholds

The logic bench gets the RTL's timing constants as plusargs, read by tools/ctrl_timing.py from
the same sources it compiles, and checks the charge window and the first decision against them.

Works in $SIGNOFF_DIR (else build/tb). Prints the bench's failure lines on stderr and its
figures as `name = number`; exits 1 when Icarus fails, the run times out, a timing constant cannot
be read, or the end line or a figure is missing or unreadable.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ctrl_timing  # noqa: E402

# The controller's sources, in the order Icarus reads them.
RTL_FILES = ["sar_cal.sv", "slope_adapt.sv", "smirel_ctrl.sv"]

BENCHES = {
    # top module, its sources after the logic, end line, figures (each with the least value a
    # full run prints)
    "logic": ("smirel_ctrl_tb", ["rtl/tb/frontend_model.sv", "rtl/tb/eye_model.sv", "rtl/tb/smirel_ctrl_tb.sv"],
              "logic bench finished",
              {"failures": 0, "checks": 10000, "adapt_cycles": 1, "cal_cycles": 1}),
    "reset": ("smirel_ctrl_reset_tb", ["rtl/tb/smirel_ctrl_reset_tb.sv"], "reset test finished",
              {"unknown_outputs": 0, "samples": 100000, "calibrations_done": 3, "adaptations_done": 2}),
    "adapt": ("adapt_drive_tb", ["rtl/tb/eye_model.sv", "rtl/tb/adapt_drive_tb.sv"], "adapt drive finished",
              {"adapted_code": 0, "eye_steps": 0, "adapt_cycles": 1}),
}


class BenchError(Exception):
    pass


def read_figures(text, bench):
    """{figure: int} of one run's output; BenchError if it did not finish or a figure is missing,
    unreadable, printed twice or below what a full run prints."""
    _, _, end, want = BENCHES[bench]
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


def run(bench, workdir, rtl_dir, plusargs=(), timeout=600):
    """Compile the bench with the controller's sources in rtl_dir and run it; its output."""
    top, sources, _, _ = BENCHES[bench]
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    vvp = os.path.join(workdir, "%s_tb.vvp" % bench)
    rtl = [os.path.join(rtl_dir, f) for f in RTL_FILES]
    for path in rtl:
        if not os.path.isfile(path):
            raise BenchError("missing source %s" % path)
    if bench == "logic":
        try:
            consts = ctrl_timing.read_constants(rtl_dir)
        except ctrl_timing.TimingError as e:
            raise BenchError("timing constants: %s" % e)
        consts["first_decision_cycles"] = ctrl_timing.first_decision_cycles(consts)
        plusargs = ["+%s=%d" % kv for kv in sorted(consts.items())] + list(plusargs)
    cmd = ["iverilog", "-g2012", "-s", top, "-o", vvp] + rtl + [os.path.join(ROOT, s) for s in sources]
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH")
    if p.returncode != 0:
        raise BenchError("iverilog failed:\n" + p.stdout + p.stderr)
    try:
        p = subprocess.run(["vvp", "-n", vvp] + list(plusargs), capture_output=True, text=True,
                           timeout=timeout, cwd=workdir)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH")
    except subprocess.TimeoutExpired:
        raise BenchError("%s bench timed out after %d s" % (bench, timeout))
    with open(os.path.join(workdir, "%s_tb.log" % bench), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError("vvp exited with %d:\n%s%s" % (p.returncode, p.stdout[-2000:], p.stderr))
    return p.stdout


def run_adapt(samples, thresholds, slope_in=4, workdir=None, rtl_dir=None, timeout=600):
    """One adaptation of the controller on a samples file and a thresholds file (formats:
    rtl/tb/adapt_drive_tb.sv): {'adapted_code', 'eye_steps', 'adapt_cycles'}. BenchError when
    a file is missing or garbled, or the run fails."""
    if not 0 <= int(slope_in) <= 7:
        raise BenchError("slope_in %s out of 0..7" % slope_in)
    for path in (samples, thresholds):
        if not os.path.isfile(path):
            raise BenchError("no such file %s" % path)
    plusargs = ["+samples=%s" % os.path.abspath(samples), "+thresholds=%s" % os.path.abspath(thresholds),
                "+slope_in=%d" % int(slope_in)]
    text = run("adapt", workdir or os.path.join(ROOT, "build", "adapt"), rtl_dir or os.path.join(ROOT, "rtl"),
               plusargs, timeout)
    return read_figures(text, "adapt")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--rtl-dir", default=os.path.join(ROOT, "rtl"),
                    help="folder of the controller's sources (default rtl/)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "tb"))
    ap.add_argument("--samples", help="adapt: comparator input per code and bit position (mV)")
    ap.add_argument("--thresholds", help="adapt: data comparator's and monitor's thresholds (mV)")
    ap.add_argument("--slope-in", type=int, default=4, help="adapt: slope_in during the scan")
    a = ap.parse_args(argv)
    try:
        if a.bench == "adapt":
            if not a.samples or not a.thresholds:
                raise BenchError("adapt needs --samples and --thresholds")
            figs = run_adapt(a.samples, a.thresholds, a.slope_in, a.out, a.rtl_dir)
        else:
            text = run(a.bench, a.out, a.rtl_dir)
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
