"""Adaptive slope: eye monitor and code choice."""

import numpy as np

CODES = range(8)
THR_MIN, THR_MAX = -32, 31      # thr[5:0], two's complement
DECISIONS = 127                 # one PRBS7 period
STRIDE = 20                     # UI between decisions: 2 Gb/s data, 100 MHz clock


def decision_samples(samples, p0=0):
    """What the comparators see over N = 127 decisions: decision k samples bit position
    (p0 + 20 k) mod 127 of one PRBS7 period of `samples` (the differential output at the clock's
    phase, one value a bit position)."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (DECISIONS,) or not np.all(np.isfinite(samples)):
        raise ValueError("expected %d finite samples, got shape %s" % (DECISIONS, samples.shape))
    return samples[(p0 + STRIDE * np.arange(DECISIONS)) % DECISIONS]


class Monitor:
    """The data comparator and the eye monitor on one code's decisions. Thresholds are referred to
    outp - outn: the data comparator's is its offset, the monitor's thr x step plus its own offset.
    cmp = 1 when v > off_data, mon = 1 when v > thr step + off_mon. Every probe is logged."""

    def __init__(self, v, step, off_data, off_mon):
        self.v = np.asarray(v, dtype=float)
        self.step = step
        self.off_data = off_data
        self.off_mon = off_mon
        self.probes = []

    def decide(self, thr):
        if not THR_MIN <= thr <= THR_MAX:
            raise ValueError("threshold code %d outside %d..%d" % (thr, THR_MIN, THR_MAX))
        self.probes.append(thr)
        cmp = self.v > self.off_data
        mon = self.v > thr * self.step + self.off_mon
        return cmp, mon

    def count_top(self, thr):
        cmp, mon = self.decide(thr)
        return int(np.sum(cmp & ~mon))

    def count_bot(self, thr):
        cmp, mon = self.decide(thr)
        return int(np.sum(~cmp & mon))


def search_top(count_top):
    """e_top: the largest thr with count_top(thr) = 0 (count_top does not fall as thr rises), or
    -32 if none. Six probes, one a bit from the top, upwards from -32."""
    thr = THR_MIN
    for bit in range(5, -1, -1):
        probe = thr + (1 << bit)
        if count_top(probe) == 0:
            thr = probe
    return thr


def search_bot(count_bot):
    """e_bot: the smallest thr with count_bot(thr) = 0 (count_bot does not rise as thr rises), or
    +31 if none. Six probes, one a bit from the top, downwards from +31."""
    thr = THR_MAX
    for bit in range(5, -1, -1):
        probe = thr - (1 << bit)
        if count_bot(probe) == 0:
            thr = probe
    return thr


def measure(samples, step, off_data, off_mon, p0=0):
    """One code's opening in threshold steps: e_top - e_bot (signed), with both edges and the
    probes in the order they ran."""
    mon = Monitor(decision_samples(samples, p0), step, off_data, off_mon)
    e_top = search_top(mon.count_top)
    e_bot = search_bot(mon.count_bot)
    return dict(e_top=e_top, e_bot=e_bot, opening=e_top - e_bot, probes=mon.probes)


def adapt(samples_by_code, step, off_data, off_mon, slope_in, p0=0):
    """The scan over codes 0..7 and the choice: the widest opening, the lower code on a tie (only
    a strictly wider opening replaces); if every opening is <= 0, slope_in with eye_steps 0.
    samples_by_code[c]: code c's 127 samples at the clock's phase (V, outp - outn)."""
    if len(samples_by_code) != len(CODES):
        raise ValueError("expected %d codes, got %d" % (len(CODES), len(samples_by_code)))
    if slope_in not in CODES:
        raise ValueError("slope_in %r is not a code" % (slope_in,))
    scans = [measure(samples_by_code[c], step, off_data, off_mon, p0) for c in CODES]
    best = 0
    for c in CODES:
        if scans[c]["opening"] > scans[best]["opening"]:
            best = c
    if scans[best]["opening"] > 0:
        slope, eye_steps = best, scans[best]["opening"]
    else:
        slope, eye_steps = slope_in, 0
    return dict(slope=slope, eye_steps=eye_steps, openings=[s["opening"] for s in scans],
                e_top=[s["e_top"] for s in scans], e_bot=[s["e_bot"] for s in scans],
                probes=sum(len(s["probes"]) for s in scans))
