"""Smirel front-end model: stage, offset DAC and calibration, noise, supply rejection, channel.

Every parameter is fitted from a block simulation at the same corner, on the same netlists that
signoff simulates; none is typed in. The block simulation behind each is named beside it.
numpy and scipy only.
"""

import math
import re
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.optimize import least_squares, nnls

CODES = range(8)
F_LO, F_HI = 20e6, 1e9          # peaking: gain at 1 GHz over gain at 20 MHz (the peaking row's)
FIT_F_MAX = 3e9                 # fits use 1 MHz to 3 GHz of the fixtures' AC runs
FIT_RMS_MAX = 0.03              # fit residual, relative, rms: above it the fit fails
FIT_PEAK_MAX = 0.15             # ... and at any one frequency


class ModelError(Exception):
    """A simulation output that is missing or garbled, or a fit that fails."""


# ---------------------------------------------------------------- reading block simulations

def read_wrdata(path, columns, min_rows=10):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames): a header line naming
    `columns` after the scale, then rows of numbers, scale increasing. ModelError when the file
    is missing, its header differs, a value is not a finite number, or rows are too few."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise ModelError("%s: %s" % (path, e.strerror or e))
    if not lines:
        raise ModelError("%s: empty" % path)
    head = lines[0].split()
    if head[1:] != list(columns):
        raise ModelError("%s: header %s, expected scale then %s" % (path, head, list(columns)))
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        words = ln.split()
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise ModelError("%s line %d: not a number: %r" % (path, n, ln[:60]))
        if len(row) != len(columns) + 1 or not all(map(math.isfinite, row)):
            raise ModelError("%s line %d: %d values or not finite: %r" % (path, n, len(row), ln[:60]))
        rows.append(row)
    if len(rows) < min_rows:
        raise ModelError("%s: %d rows, at least %d needed" % (path, len(rows), min_rows))
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError("%s: scale not increasing" % path)
    return data


def read_figures(text, names):
    """{name: value} of `name = number` lines in an ngspice log; ModelError if one is missing."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    out = {}
    for n in names:
        v = found.get(n.lower())
        if v is None or not math.isfinite(v):
            raise ModelError("figure %s missing or not a number" % n)
        out[n] = v
    return out


# ---------------------------------------------------------------- the stage
#
# Half circuit of the degenerated pair (benches/model_stage.sp measures both ports):
#   Z_h(s)   = (R_deg / 2) || 1/(s 2 C_s)      R_deg, C_s: the floating resistor and capacitor
#   Z_L(s)   = R_L || 1/(s C_L)                 between srcp and srcn; loads to AC ground
#   G_sc(s)  = gm / (1 + (gm + g_o) Z_h)        short-circuit transconductance (outputs held)
#   Z_out(s) = Z_L || (1/g_o + Z_h (1 + gm/g_o))  output impedance (inputs at their CM)
#   H(s)     = G_sc(s) Z_out(s) = gm Z_L / (1 + (gm + g_o) Z_h + g_o Z_L)
# With g_o = 0 this is the first-order form
#   H(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)),
#   A0 = gm R_L / (1 + gm R_deg/2), wz = 1/(R_deg C_s), wp1 = wz (1 + gm R_deg/2), wp2 = 1/(R_L C_L).
# g_o is the pair's output conductance, which the degeneration raises the output resistance above
# at low frequency and no longer at high frequency: the first-order form misses it by up to
# ~1 dB of peaking at code 7 (design notes, "Model").

@dataclass
class Stage:
    gm: float                  # S, each input device       } G_sc(s) and Z_out(s) at the eight codes,
    g_o: float                 # S, each input device       } fitted together
    c_s: float                 # F, floating, srcp-srcn     } (benches/model_stage.sp)
    r_l: float                 # ohm, each load, to AC ground
    c_l: float                 # F, each output
    r_deg: list = field(default_factory=list)   # ohm, floating, one per slope code
    fit_rms: float = 0.0
    fit_max: float = 0.0

    def z_h(self, s, code):
        r = self.r_deg[code]
        return (r / 2) / (1 + s * r * self.c_s)

    def z_l(self, s):
        return self.r_l / (1 + s * self.r_l * self.c_l)

    def g_sc(self, s, code):
        return self.gm / (1 + (self.gm + self.g_o) * self.z_h(s, code))

    def z_out(self, s, code):
        zpair = 1 / self.g_o + self.z_h(s, code) * (1 + self.gm / self.g_o)
        return 1 / (1 / self.z_l(s) + 1 / zpair)

    def h(self, s, code):
        zl = self.z_l(s)
        return self.gm * zl / (1 + (self.gm + self.g_o) * self.z_h(s, code) + self.g_o * zl)

    def gain(self, f, code):
        return np.abs(self.h(2j * np.pi * np.asarray(f, dtype=float), code))

    def peaking_db(self, code, f_hi=F_HI, f_lo=F_LO):
        g = self.gain([f_lo, f_hi], code)
        return 20 * math.log10(g[1] / g[0])

    def first_order(self, code):
        """A0, wz, wp1, wp2 of the first-order form (g_o = 0), for the datasheet's words."""
        r = self.r_deg[code]
        k = 1 + self.gm * r / 2
        wz = 1 / (r * self.c_s)
        return dict(a0=self.gm * self.r_l / k, wz=wz, wp1=wz * k, wp2=1 / (self.r_l * self.c_l))

    def gm0(self, code):
        """Differential DC transconductance (i_p - i_n) / v_id, outputs held: G_sc(0)."""
        return float(np.real(self.g_sc(0.0, code)))


def first_order_h(s, a0, wz, wp1, wp2):
    """H(s) = A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2))."""
    return a0 * (1 + s / wz) / ((1 + s / wp1) * (1 + s / wp2))


def peaking_first_order_db(a0, wz, wp1, wp2, f_hi=F_HI, f_lo=F_LO):
    g = [abs(first_order_h(2j * np.pi * f, a0, wz, wp1, wp2)) for f in (f_lo, f_hi)]
    return 20 * math.log10(g[1] / g[0])


# Physical ranges: a fit outside them fails (a wrong fixture, a dead device, a wrong sign).
RANGES = dict(gm=(1e-3, 0.1), g_o=(1e-6, 1e-2), c_s=(0.1e-12, 20e-12), r_l=(50, 5e3),
              c_l=(5e-15, 2e-12), r_deg=(5, 50e3))


def fit_stage(f, g_sc, z_out, f_max=FIT_F_MAX):
    """Stage fitted to the fixture's G_sc(f) and Z_out(f) (complex, one row a code) by
    scipy.optimize.least_squares on relative complex error. ModelError when a residual or a
    parameter is out of bounds."""
    f = np.asarray(f, dtype=float)
    g_sc = np.asarray(g_sc)
    z_out = np.asarray(z_out)
    ncode = len(CODES)
    if g_sc.shape != (ncode, len(f)) or z_out.shape != (ncode, len(f)):
        raise ModelError("fixture data: %s and %s, expected %d codes of %d points"
                         % (g_sc.shape, z_out.shape, ncode, len(f)))
    sel = f <= f_max
    s = 2j * np.pi * f[sel]
    gs, zs = g_sc[:, sel], z_out[:, sel]
    # G_sc is measured as a current out of the held outputs: its sign is the circuit's, not the
    # model's. The DC sign must be one for all codes.
    sign = np.sign(np.real(gs[:, 0]))
    if not (np.all(sign == sign[0]) and sign[0] != 0):
        raise ModelError("G_sc changes sign over codes: %s" % np.real(gs[:, 0]))
    gs = gs * sign[0]

    def stage_of(x):
        gm, g_o, c_s, r_l, c_l = np.exp(x[:5])
        return Stage(gm, g_o, c_s, r_l, c_l, list(np.exp(x[5:])))

    def resid(x):
        st = stage_of(x)
        r = []
        for k in CODES:
            r.append(((st.g_sc(s, k) - gs[k]) / np.abs(gs[k])).view(float))
            r.append(((st.z_out(s, k) - zs[k]) / np.abs(zs[k])).view(float))
        return np.concatenate(r)

    # start: gm from code 7's low-frequency G_sc against code 0's, R_L from |Z_out| at 1 MHz
    g0 = np.real(gs[:, 0])
    r_l0 = float(np.max(np.real(zs[:, 0])))
    x0 = np.log([10 * g0.max(), 1e-4, 1e-12, r_l0, 100e-15] + [1.0 / g0.max()] * ncode)
    x0[5:] = np.log(np.maximum(2 * (1 / g0 - 1 / (10 * g0.max())), 10.0))
    res = least_squares(resid, x0, method="lm", max_nfev=4000)
    st = stage_of(res.x)
    st.fit_rms = float(np.sqrt(np.mean(res.fun ** 2)))
    st.fit_max = float(np.max(np.abs(res.fun)))
    if not res.success or st.fit_rms > FIT_RMS_MAX or st.fit_max > FIT_PEAK_MAX:
        raise ModelError("stage fit: residual rms %.4f, max %.4f (bounds %.3f, %.3f)"
                         % (st.fit_rms, st.fit_max, FIT_RMS_MAX, FIT_PEAK_MAX))
    check_ranges(st)
    return st


def check_ranges(st):
    for name, (lo, hi) in RANGES.items():
        vals = getattr(st, name)
        for v in (vals if isinstance(vals, list) else [vals]):
            if not lo <= v <= hi:
                raise ModelError("fitted %s = %.4g outside %.3g..%.3g" % (name, v, lo, hi))


def stage_to_dict(st):
    return asdict(st)


def stage_from_dict(d):
    st = Stage(**d)
    check_ranges(st)
    if len(st.r_deg) != len(CODES):
        raise ModelError("stage has %d R_deg values" % len(st.r_deg))
    return st


# ---------------------------------------------------------------- offset DAC and calibration
#
# From the same fixture's DC operating points, outputs held (benches/model_stage.sp): the
# differential current i_p - i_n at DAC codes 0, 31, and 16 with cal_short high and low.
#   code step, input-referred:  step = |I(31) - I(0)| / 31 / G_m0(code)   (= 2 I_u / G_m0)
#   half-step unit, in steps:   half = (I(16, cal low) - I(16, cal high)) / ((I(31) - I(0)) / 31)
#                               (as the dac bench's halfstep_c, on currents)
#   range, input-referred:      the smaller of |I(0) - I(16)| and |I(31) - I(16)| over G_m0

def dac_from_currents(i0, i31, i16, i16h, gm0):
    per_code = (i31 - i0) / 31.0
    if per_code == 0:
        raise ModelError("DAC currents show no step (I(0) = I(31))")
    step = abs(per_code) / gm0
    half = (i16 - i16h) / per_code
    rng = min(abs(i0 - i16), abs(i31 - i16)) / gm0
    return dict(step_v=step, half=half, range_v=rng)


# The DAC's output against code 16 in the search state (cal_short high), in mean steps:
#   D(c) = sum_b w_b (c_b - m_b)        c_b, m_b: bit b of code c and of code 16
# and the half-step unit adds h once the search ends. Ideal: w_b = 2^b, so D(c) = c - 16.

IDEAL_WEIGHTS = (1.0, 2.0, 4.0, 8.0, 16.0)


def dac_output(code, weights, mid=16):
    """D(code) = sum_b w_b (code_b - mid_b); weights (..., bits) broadcast against code."""
    w = np.asarray(weights, dtype=float)
    b = np.arange(w.shape[-1])
    c_b = (np.asarray(code)[..., None] >> b) & 1
    m_b = (mid >> b) & 1
    return np.sum(w * (c_b - m_b), axis=-1)


def calibrate(v_os, step, half, noise_v, rng, weights=IDEAL_WEIGHTS, votes=3, mid=16):
    """Residual input-referred offset after the rounded keep/clear search.

    v_os: input-referred decision offset of stage and comparator together (array, V);
    step: the DAC's input-referred mean step at the slope code (V); half: the half-step unit in
    mean steps (a number, or one a die); weights: each bit's weight in mean steps (five numbers,
    or five a die); noise_v: input-referred rms noise of one decision (V). The decision at trial
    code c is d = v_os - step D(c) + noise: a 1 keeps the bit (sar_cal: more DAC current); each
    bit takes the majority of `votes` decisions; after the search the half-step unit moves, and
    the residual is v_os - step (D(code) + half)."""
    v_os = np.atleast_1d(np.asarray(v_os, dtype=float))
    w = np.asarray(weights, dtype=float)
    bits = w.shape[-1]
    code = np.full(v_os.shape, 1 << (bits - 1), dtype=int)
    for b in range(bits - 1, -1, -1):
        code = code | (1 << b)                  # the bit set (the top one is set from the start)
        d = v_os - step * dac_output(code, w, mid)
        ones = np.zeros(v_os.shape, dtype=int)
        for _ in range(votes):
            ones += (d + noise_v * rng.standard_normal(v_os.shape)) > 0
        keep = ones * 2 > votes
        code = np.where(keep, code, code & ~(1 << b))
    return v_os - step * (dac_output(code, w, mid) + half), code


# ---------------------------------------------------------------- the DAC's unit mismatch
#
# From the DAC fixture (benches/model_dac.sp), outputs held at their common mode, one slope code,
# sample n: the differential current I_n(c) at codes c = 0, 1, 2, 4, 8, 15, 16, 31 and I_n(16h)
# with cal_short high. With s_bar the mean over the samples of the mean step (I(31) - I(0)) / 31:
#   u_nb = (I_n(2^b) - I_n(0)) / s_bar         bit b, in mean steps
#   u_nh = (I_n(16) - I_n(16h)) / s_bar         the half-step unit
#   mu_b = mean over n of u_nb, T = sum_b mu_b  nominal weights, as measured (not 2^b)
# A die's bit is its nominal weight times the unit reference r, which all bits share at a slope
# code, and its own current error e_b (the kit's mismatch for its devices' area):
#   u_b = r mu_b (1 + e_b),   r = 1 + e_r,   e_r ~ N(0, sigma_r),   e_b ~ N(0, sigma_b)
# A bit against the sum of the others, t - u_b with t = sum_b u_b, does not see r:
#   var ln(u_b / (t - u_b)) = sigma_b^2 + sum_{c != b} mu_c^2 sigma_c^2 / (T - mu_b)^2
# five equations, solved for sigma_b^2 >= 0. Then the whole scale and the half-step unit:
#   var(t / T)       = sigma_r^2 + sum_b mu_b^2 sigma_b^2 / T^2
#   var ln(u_h / t)  = sigma_h^2 + sum_b mu_b^2 sigma_b^2 / T^2
# (a negative difference, sampling noise about a small variance, reads as zero). A sigma from N
# samples carries about 1/sqrt(2 (N - 1)) of its own uncertainty: +-16 % from 20.

DAC_CODES = (0, 1, 2, 4, 8, 15, 16, 31)
HALF = "16h"                    # code 16 with cal_short high
DAC_SUM_MAX = 0.05              # steps: codes 15 and 31 are the sums of their bits within this, or it fails
DAC_WEIGHT_TOL = 0.25           # each bit within 25 % of 2^b, the half-step unit within 0.25-0.75


def dac_spread(i):
    """Nominal weights and spreads at one slope code from the fixture's samples.
    i: {code: currents over the samples} for DAC_CODES and HALF, in any one unit.
    ModelError when samples are too few, a current is not finite, a code is not the sum of its
    bits, or a weight is far from its binary value."""
    try:
        cur = {c: np.asarray(i[c], dtype=float) for c in DAC_CODES + (HALF,)}
    except KeyError as e:
        raise ModelError("DAC fixture: code %s missing" % e)
    n = len(cur[0])
    if n < 3 or any(v.shape != (n,) for v in cur.values()):
        raise ModelError("DAC fixture: %d samples, or codes with different counts" % n)
    if not all(np.all(np.isfinite(v)) for v in cur.values()):
        raise ModelError("DAC fixture: a current is not finite")
    s = (cur[31] - cur[0]) / 31.0               # each sample's mean step
    s_bar = s.mean()
    if s_bar == 0 or np.any(np.sign(s) != np.sign(s_bar)):
        raise ModelError("DAC fixture: no step, or its sign differs between samples")
    u = np.array([(cur[1 << b] - cur[0]) / s_bar for b in range(5)])     # (bit, sample)
    u_h = (cur[16] - cur[HALF]) / s_bar
    sums = {15: (cur[15] - cur[0]) / s_bar - u[:4].sum(axis=0), 31: 31 * s / s_bar - u.sum(axis=0)}
    sum_err = max(float(np.max(np.abs(e))) for e in sums.values())
    for c, e in sums.items():
        if not np.max(np.abs(e)) <= DAC_SUM_MAX:
            raise ModelError("DAC fixture: code %d differs from the sum of its bits by %.3f step"
                             % (c, np.max(np.abs(e))))
    mu = u.mean(axis=1)
    mu_h = float(u_h.mean())
    for b in range(5):
        if not abs(mu[b] / 2 ** b - 1) <= DAC_WEIGHT_TOL:
            raise ModelError("DAC fixture: bit %d weighs %.3f steps" % (b, mu[b]))
    if not 0.25 <= mu_h <= 0.75 or np.any(u <= 0) or np.any(u_h <= 0):
        raise ModelError("DAC fixture: half-step unit %.3f steps, or a bit of the wrong sign" % mu_h)
    t, big_t = u.sum(axis=0), mu.sum()
    v = np.array([np.var(np.log(u[b] / (t - u[b])), ddof=1) for b in range(5)])
    m = np.array([[1.0 if c == b else mu[c] ** 2 / (big_t - mu[b]) ** 2 for c in range(5)] for b in range(5)])
    var_b = nnls(m, v)[0]
    own = float(np.sum(mu ** 2 * var_b)) / big_t ** 2
    var_r = max(float(np.var(t / big_t, ddof=1)) - own, 0.0)
    var_h = max(float(np.var(np.log(u_h / t), ddof=1)) - own, 0.0)
    carry = (cur[16] - cur[15]) / s_bar
    sig, sig_r = np.sqrt(var_b), math.sqrt(var_r)
    return dict(samples=n, sum_err=sum_err, mu=[float(x) for x in mu], mu_h=mu_h,
                sigma=[float(x) for x in sig], sigma_h=math.sqrt(var_h), sigma_ref=sig_r, carry=float(carry.mean()),
                carry_sigma=float(carry.std(ddof=1)), carry_sigma_model=carry_sigma(mu, sig, sig_r))


def carry_sigma(mu, sigma, sigma_ref):
    """sigma of D(16) - D(15) = r (u_4 - sum_{b<4} u_b) from the spreads, to first order."""
    mu, sigma = np.asarray(mu), np.asarray(sigma)
    return float(math.sqrt(np.sum((mu * sigma) ** 2) + (sigma_ref * (mu[4] - mu[:4].sum())) ** 2))


def draw_dac(sp, n, rng):
    """n dies at one slope code: weights (n, 5) and half-step (n,), in nominal mean steps.
        w_b = r mu_b (1 + sigma_b z_b),   h = r mu_h (1 + sigma_h z_h),   r = 1 + sigma_r z_r"""
    r = 1 + sp["sigma_ref"] * rng.standard_normal(n)
    w = r[:, None] * np.asarray(sp["mu"]) * (1 + np.asarray(sp["sigma"]) * rng.standard_normal((n, 5)))
    h = r * sp["mu_h"] * (1 + sp["sigma_h"] * rng.standard_normal(n))
    return w, h


# ---------------------------------------------------------------- noise (estimated from .noise)
#
# ngspice's devices are silent in transient: noise comes from .noise of the idle receiver
# (benches/model_noise.sp), the output density v(outp,outn) and the input-referred density.

def noise_rms(f, density, f_max=None):
    """rms of a density (V/sqrt(Hz)) integrated by trapezoids up to f_max."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(density, dtype=float)
    if f_max is not None:
        keep = f <= f_max
        f, d = f[keep], d[keep]
    return float(np.sqrt(np.trapezoid(d ** 2, f)))


def colored_noise(density_f, density, n, dt, rng):
    """n samples, spacing dt, of Gaussian noise with the given one-sided density (V/sqrt(Hz)),
    interpolated in frequency (zero outside the simulated band)."""
    fk = np.fft.rfftfreq(n, dt)
    dens = np.interp(fk, density_f, density, left=density[0], right=0.0)
    df = 1.0 / (n * dt)
    # one-sided density S: bin k>0 holds variance S^2 df; irfft doubles each bin's real part,
    # so re and im of c_k each carry S^2 df / 4
    spec = (rng.standard_normal(len(fk)) + 1j * rng.standard_normal(len(fk))) * dens * np.sqrt(df) / 2
    spec[0] = 0
    return np.fft.irfft(spec, n) * n


# ---------------------------------------------------------------- supply rejection
#
# VDD to differential output, v(outp) - v(outn) for 1 V on VDD, per mismatch sample
# (benches/model_supply.sp, signoff's mismatch samples at tt). Matched halves give zero: the
# transfer comes from mismatch, through paths that fall with frequency (bias nodes behind their RC
# filters, one pole each) and a capacitive one that rises to the output pole; they cancel near
# notches. Fitted with real residues r_i and real poles:
#   H_sup(s) = sum_i r_i / (1 + s/w_i) + (d + e s) / (1 + s/w_o),   i = 1..4

SUPPLY_FIT_RMS_MAX = 0.1


def supply_basis(s, poles):
    """Columns of H_sup for the poles [w_1..w_4, w_o] (rad/s)."""
    cols = [1 / (1 + s / w) for w in poles[:-1]]
    wo = poles[-1]
    cols += [1 / (1 + s / wo), s / (1 + s / wo)]
    return np.column_stack(cols)


def supply_h(p, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return supply_basis(s, 2 * np.pi * np.asarray(p["poles_hz"])) @ np.asarray(p["coef"])


def fit_supply(f, h):
    """Supply transfer fitted to one sample's H_sup(f): poles by least_squares, residues by linear
    least squares at each step. Each point's error is relative to |H| with a floor of a tenth of
    the largest |H| (a notch needs no relative accuracy)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h)
    if len(f) < 12 or len(f) != len(h) or not np.all(np.isfinite(h)):
        raise ModelError("supply data: %d points" % len(f))
    s = 2j * np.pi * f
    w = 1 / np.maximum(np.abs(h), 0.1 * np.abs(h).max())

    def solve(logp):
        a = supply_basis(s, 2 * np.pi * np.exp(logp)) * w[:, None]
        a_re = np.vstack([a.real, a.imag])
        b = np.concatenate([(h * w).real, (h * w).imag])
        coef = np.linalg.lstsq(a_re, b, rcond=None)[0]
        return coef, a_re @ coef - b

    best = None
    for start in ([3e6, 20e6, 100e6, 400e6, 2e9], [1e6, 10e6, 50e6, 200e6, 1e9],
                  [5e6, 30e6, 200e6, 1e9, 3e9]):
        res = least_squares(lambda x: solve(x)[1], np.log(start), bounds=(np.log(1e5), np.log(1e11)))
        if best is None or res.cost < best.cost:
            best = res
    coef, r = solve(best.x)
    rms = float(np.sqrt(np.mean(r ** 2)))
    if rms > SUPPLY_FIT_RMS_MAX:
        raise ModelError("supply fit: residual rms %.3f (bound %.2f)" % (rms, SUPPLY_FIT_RMS_MAX))
    return dict(poles_hz=[float(v) for v in np.exp(best.x)], coef=[float(c) for c in coef], fit_rms=rms)


def psrr_db(p, f):
    return -20 * np.log10(np.abs(supply_h(p, f)))


# ---------------------------------------------------------------- channel (benches/channel.spice)

def read_channel(path):
    """The channel's ladder of one side, read from its element values: [(kind, value)] from the
    launch node to the receiver pin, kind 'C' (shunt) or 'R' (series)."""
    try:
        text = open(path).read()
    except OSError as e:
        raise ModelError("%s: %s" % (path, e.strerror or e))
    m = re.search(r"^\.subckt\s+channel\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s*$(.*?)^\.ends", text,
                  re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not m:
        raise ModelError("%s: no .subckt channel" % path)
    start, end, body = m.group(1), m.group(2), m.group(3)
    elems = []
    for ln in body.splitlines():
        ln = ln.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        w = ln.split()
        if len(w) != 4 or w[0][0].upper() not in "RC":
            raise ModelError("%s: unread line %r" % (path, ln))
        elems.append((w[0][0].upper(), w[1], w[2], spice_number(w[3])))
    ladder, node, seen = [], start, set()
    while True:
        seen.add(node)
        ladder += [("C", e[3]) for e in elems if e[0] == "C" and node in e[1:3] and "0" in e[1:3]]
        if node == end:
            break
        nxt = [e for e in elems if e[0] == "R" and node in e[1:3]
               and (e[2] if e[1] == node else e[1]) not in seen]
        if len(nxt) != 1:
            raise ModelError("%s: %d series resistors leave %s" % (path, len(nxt), node))
        ladder.append(("R", nxt[0][3]))
        node = nxt[0][2] if nxt[0][1] == node else nxt[0][1]
    if len(ladder) != len([e for e in elems if e[0] == "C"]) / 2 + len([e for e in elems if e[0] == "R"]) / 2:
        raise ModelError("%s: the two sides differ or an element is off the ladder" % path)
    return ladder


def spice_number(word):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.lower())
    if not m:
        raise ModelError("not a SPICE number: %r" % word)
    scale = dict(t=1e12, g=1e9, meg=1e6, k=1e3, m=1e-3, u=1e-6, n=1e-9, p=1e-12, f=1e-15)
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def channel_h(ladder, f, r_src, c_in):
    """Receiver pin over the transmitter's source voltage (one side): source r_src, the ladder,
    then the receiver's input capacitance c_in, by ABCD matrices."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    one, zero = np.ones_like(s), np.zeros_like(s)
    a, b, c, d = one, r_src * one, zero, one
    for kind, v in ladder + [("C", c_in)]:
        if kind == "R":
            a, b, c, d = a, a * v + b, c, c * v + d
        else:
            y = s * v
            a, b, c, d = a + b * y, b, c + d * y, d
    return 1 / a


# Channels of other losses: the same ladder with its route L times as long. Each route section's
# series R and shunt C (the capacitor after each R; the last one also holds the receive pad) scale
# by L, the launch and receive pads do not. L is solved for the loss at 1 GHz from the
# transmitter's source voltage to the pins with a receiver of C_RX_REF a side, so a channel is the
# same at every corner.
C_RX_REF = 105e-15              # the whole receiver at tt loads the channel as ~104 fF a side
F_LOSS = 1e9


def channel_loss_db(ladder, f, c_in=C_RX_REF, r_src=None):
    """Loss (dB, positive) from the transmitter's source voltage to the receiver pins."""
    r_src = R_TX if r_src is None else r_src
    return -20 * np.log10(np.abs(channel_h(ladder, f, r_src, c_in)))


def route_scaled(ladder, length):
    """The ladder [C_launch, R, C, R, C, ..., R, C_last] with its route `length` times as long."""
    kinds = [k for k, _ in ladder]
    if len(ladder) < 5 or kinds != ["C"] + ["R", "C"] * ((len(ladder) - 1) // 2):
        raise ModelError("channel ladder %s is not C, then R and C sections" % "".join(kinds))
    section_c = [v for k, v in ladder[2:-1:2]]
    if max(section_c) - min(section_c) > 1e-6 * max(section_c) or ladder[-1][1] < section_c[0]:
        raise ModelError("channel ladder: route sections differ, so the pads cannot be told apart")
    if not length > 0:
        raise ModelError("route length factor %r" % length)
    pad_rx = ladder[-1][1] - section_c[0]
    out = [ladder[0]] + [(k, v * length) for k, v in ladder[1:-1]]
    return out + [("C", pad_rx + section_c[0] * length)]


def channel_of_loss(ladder, loss_db, c_in=C_RX_REF):
    """(ladder, L): the route-scaled ladder whose loss at 1 GHz is loss_db."""
    from scipy.optimize import brentq

    def excess(length):
        return channel_loss_db(route_scaled(ladder, length), [F_LOSS], c_in)[0] - loss_db

    lo, hi = 0.05, 10.0
    if not excess(lo) < 0 < excess(hi):
        raise ModelError("no route length gives %.2f dB at 1 GHz" % loss_db)
    length = brentq(excess, lo, hi, xtol=1e-9)
    return route_scaled(ladder, length), length


def channel_spice(ladder, name):
    """A .subckt NAME txp txn rxp rxn of the ladder, one side each, as benches/channel.spice."""
    sections = sum(1 for k, _ in ladder if k == "R")
    lines = [".subckt %s txp txn rxp rxn" % name]
    for side in "pn":
        nodes = ["tx" + side] + ["ch%s%d" % (side, n) for n in range(1, sections)] + ["rx" + side]
        n = 0
        for kind, v in ladder:
            if kind == "R":
                n += 1
                lines.append("Rch%s%d %s %s %.6g" % (side, n, nodes[n - 1], nodes[n], v))
            else:
                lines.append("Cch%s%d %s 0 %.6g" % (side, n, nodes[n], v))
    lines.append(".ends %s" % name)
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- long eye

UI = 500e-12                    # 2 Gb/s
TX_SWING = 0.4                  # V differential peak-to-peak at the transmitter's source
TX_EDGE = 100e-12               # 0-100 % linear edge (60 ps 20-80 %)
R_TX = 50.0                     # transmitter source resistance, each side


def prbs(order=15, n=None):
    """One period (or n bits) of PRBS `order` (7: x^7+x^6+1, 15: x^15+x^14+1), Fibonacci form,
    all-ones seed, bit 0 first."""
    taps = {7: (6, 5), 15: (14, 13)}[order]
    mask = (1 << order) - 1
    n = mask if n is None else n
    r, out = mask, np.empty(n, dtype=np.uint8)
    for i in range(n):
        b = ((r >> taps[0]) ^ (r >> taps[1])) & 1
        r = ((r << 1) | b) & mask
        out[i] = b
    return out


def received_wave(bits, h_of_f, spu=32, ui=UI, swing=TX_SWING, edge=TX_EDGE):
    """The periodic steady state of NRZ bits (+-swing/2, linear edges) through a linear transfer
    h_of_f(f): samples, spu per UI, sample i*spu + p at time (i + p/spu) UI."""
    n = len(bits) * spu
    dt = ui / spu
    x = np.repeat(np.where(bits > 0, swing / 2, -swing / 2), spu)
    f = np.fft.rfftfreq(n, dt)
    return np.fft.irfft(np.fft.rfft(x) * np.sinc(f * edge) * h_of_f(f), n)


def eye_at(y, bits, spu, threshold=0.0, max_latency=10):
    """Best sampling phase and latency of a periodic wave against its bits: the vertical opening
    min(ones) - max(zeros), the margin 2 min(min(ones) - thr, thr - max(zeros)), the errors at
    the threshold, the phase (samples) and latency (UI). Latency by correlation, phase by the
    widest opening."""
    nb = len(bits)
    if len(y) != nb * spu:
        raise ModelError("wave of %d samples for %d bits x %d" % (len(y), nb, spu))
    ys = y.reshape(nb, spu)
    sgn = np.where(bits > 0, 1.0, -1.0)
    best = None
    for lat in range(max_latency + 1):
        s = np.roll(sgn, lat)
        for p in range(spu):
            v = ys[:, p]
            ones, zeros = v[s > 0], v[s < 0]
            opening = ones.min() - zeros.max()
            if best is None or opening > best[0]:
                best = (opening, lat, p)
    opening, lat, p = best
    s = np.roll(sgn, lat)
    v = ys[:, p]
    ones, zeros = v[s > 0], v[s < 0]
    margin = 2 * min(ones.min() - threshold, threshold - zeros.max())
    errors = int(np.sum((v > threshold) != (s > 0)))
    return dict(eye=float(opening), margin=float(margin), errors=errors, phase=p, latency=lat)
