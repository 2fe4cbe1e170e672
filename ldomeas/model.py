"""The model bench (signoff command bench `model`): python3 -m ldomeas.model"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .errors import MeasureError
from .freq import psrr_db
from .io import read_wrdata
from .trim import offset_at_crossing, value_at
from .ngrun import command_main, env_float, run_folder, run_ngspice
from .trim_net import fill, read, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.6            # V, the benches' reference
VOUT_NOM = 1.2        # V, the regulated output
RESET_CODE = 32
BITS = 6
OTA_SPAN, OTA_STEP = 0.020, 0.0002       # V: inp sweep +-20 mV (untrimmed offsets to ~10 sigma), 0.2 mV steps
GAIN_WINDOW = 0.0004  # V: A is the least-squares slope of out - dio over inp within +-0.4 mV of the crossing
DVOUT = 0.01          # V: VOUT step for the stage's output resistance
STAGE_STEP = 0.002    # V: buffer input sweep step
IMAX, ISTEP = 0.010, 0.00025             # A: load sweep of the comparison
IAC = 0.010           # A: load at which the dynamic parameters are taken (the PSRR bench's load)
LAG_FMAX = 1e7        # Hz: the lag network's fit spans the amplifier's sweep up to here (the loop's range)
LAG_FIT_DB, LAG_FIT_DEG = 1.0, 5.0       # the fit's worst misses allowed (it gives 0.2 dB and 1 deg at tt)
ZOUT_FMIN, ZOUT_FMAX = 1e2, 1e7          # Hz: the Zout and PSRR comparison's span
FEED_FMAX = 3e6       # Hz: how out follows VIN is fitted up to here (the PSRR rows stop at 1 MHz)
FB_FMAX = 1e6         # Hz: fb's pole is fitted up to here (above it the open amplifier's input swings with out)
COUPLE_FLO, COUPLE_FHI = 1e3, 3e4        # Hz: where VIN's coupling into inp is read (a pure capacitance there)
FEED_ORDER = 3        # the order of out's fit (the stage's takes 2)
STAGE_ORDER = 2
FEED_ITERATIONS = 20
FEED_FIT = 0.002      # its worst miss in out/vin: a tenth of kin - out/vin (about 0.02) at 1 MHz
MC_COPIES = 10        # copies of the core, each in its loop, in the mismatch run (about 6 s each)
YIELD_SAMPLES = 200
YIELD_SEED = 20251225
YIELD_LIMIT = 1.5e-3  # V
LATCH_PAIRS = (("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"))  # ldo_latch: input pair, cross PMOS, cross NMOS
NGSPICE_TIMEOUT = 900  # s a deck
FATAL = re.compile(r"(^Error|error:|simulation\(s\) aborted|timestep too small|no such vector|is not available|"
                   r"could not be simulated|doAnalyses:)", re.IGNORECASE | re.MULTILINE)


# ============================================================== pure measurements (tested in tests/test_model.py)

def ota_fit(inp, inn, out, dio, window=GAIN_WINDOW):
    """From a DC sweep of the OTA's inp: (vos, gain, dio at the crossing). vos = inp - inn where out = dio; gain =
    least-squares slope of out - dio over inp within +-window of the crossing (at least 3 points)."""
    vos, x0, _ = offset_at_crossing(inp, inn, out, dio)
    inp = np.asarray(inp, dtype=float)
    y = np.asarray(out, dtype=float) - np.asarray(dio, dtype=float)
    near = np.abs(inp - x0) <= window * (1 + 1e-9)
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"fewer than 3 sweep points within {window * 1e3:g} mV of the crossing")
    gain = float(np.polyfit(inp[near], y[near], 1)[0])
    if not gain > 0:
        raise MeasureError(f"the OTA's gain at the crossing is {gain:.4g}: out must rise with inp")
    return vos, gain, value_at(inp, dio, x0)


def drive_curve(vin_drv, iload, loads):
    """The stage's drive law from a sweep of the buffer input: vin_drv (V) and the load the stage then carries,
    iload (A, = the current the VOUT source takes). Returns the input needed for each of `loads` (interpolated).
    The load must fall monotonically as the input rises over the span that holds the loads."""
    x = np.asarray(vin_drv, dtype=float)
    i = np.asarray(iload, dtype=float)
    loads = np.asarray(loads, dtype=float)
    order = np.argsort(x, kind="stable")
    x, i = x[order], i[order]
    lo, hi = loads.min(), loads.max()
    if not (i.max() > hi and i.min() < lo):
        raise MeasureError(f"the stage carries {i.min() * 1e3:.4g}..{i.max() * 1e3:.4g} mA over the sweep, "
                           f"not {lo * 1e3:g}..{hi * 1e3:g} mA")
    # the span from the last input still above hi to the first one below lo
    k0 = int(np.nonzero(i > hi)[0].max())
    below = np.nonzero(i < lo)[0]
    below = below[below > k0]
    if below.size == 0:
        raise MeasureError("the stage's load does not fall below the smallest load above the largest")
    k1 = int(below.min())
    xs, js = x[k0:k1 + 1], i[k0:k1 + 1]
    if np.any(np.diff(js) >= 0):
        raise MeasureError("the stage's load does not fall monotonically with its input over the loads' span")
    return np.interp(loads, js[::-1], xs[::-1])


def drive_law(i, vt0, nut2, i_s, i_b):
    """Model eq. (2): out needed for load i: vt0 - nut2*ln(exp(sqrt((i + i_b)/i_s)) - 1)."""
    q = np.sqrt(np.maximum(np.asarray(i, dtype=float) + i_b, 0.01 * i_b) / i_s)
    return vt0 - nut2 * np.log(np.expm1(q))


def fit_drive(loads, vdrv):
    """Fit eq. (2) to (loads, vdrv) by least squares. Returns ({vt0, nut2, is, ib}, max residual in V)."""
    loads = np.asarray(loads, dtype=float)
    vdrv = np.asarray(vdrv, dtype=float)
    if loads.size < 5 or loads.size != vdrv.size or not np.all(np.isfinite(vdrv)):
        raise MeasureError("the drive law needs at least 5 finite points")
    span = float(vdrv.max() - vdrv.min())
    if not span > 0:
        raise MeasureError("the drive voltage does not change with the load")

    def residual(p):
        vt0, lnut2, lis, lib = p
        return drive_law(loads, vt0, math.exp(lnut2), math.exp(lis), math.exp(lib)) - vdrv

    best = None
    imax = max(float(loads.max()), 1e-6)
    for i_s in (imax * 0.01, imax * 0.1, imax):
        for i_b in (imax * 1e-4, imax * 1e-3, imax * 1e-2):
            for nut2 in (0.05, 0.1, 0.2):
                q0 = math.sqrt(i_b / i_s)
                vt0 = float(vdrv[0] + nut2 * math.log(math.expm1(q0)))
                try:
                    r = least_squares(residual, [vt0, math.log(nut2), math.log(i_s), math.log(i_b)],
                                      x_scale=[0.1, 1, 1, 1], max_nfev=2000)
                except (ValueError, FloatingPointError):
                    continue
                if np.all(np.isfinite(r.fun)) and (best is None or r.cost < best.cost):
                    best = r
    if best is None:
        raise MeasureError("the drive-law fit failed from every start")
    vt0, lnut2, lis, lib = best.x
    worst = float(np.max(np.abs(best.fun)))
    return {"vt0": float(vt0), "nut2": math.exp(lnut2), "is": math.exp(lis), "ib": math.exp(lib)}, worst


def corner_frequency(freq, h):
    """The first frequency where |h| has fallen 3 dB below |h| at the lowest frequency (log-interpolated)."""
    f = np.asarray(freq, dtype=float)
    m = np.abs(np.asarray(h))
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("the AC sweep needs ascending frequencies")
    level = m[0] / math.sqrt(2)
    below = np.nonzero(m < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"|h| never falls 3 dB below {m[0]:.4g} within {f[0]:g}..{f[-1]:g} Hz")
    k = int(below[0])
    t = (math.log(m[k - 1]) - math.log(level)) / (math.log(m[k - 1]) - math.log(m[k]))
    return float(math.exp(math.log(f[k - 1]) + t * (math.log(f[k]) - math.log(f[k - 1]))))


def lag_response(freq, a0, fp, fz, fo, fh):
    """The model's amplifier response a0*(1 + s/wz)/((1 + s/wp)(1 + s/wo)(1 + s/wh)) at freq (Hz), s = j f in Hz."""
    s = 1j * np.asarray(freq, dtype=float)
    return a0 * (1 + s / fz) / ((1 + s / fp) * (1 + s / fo) * (1 + s / fh))


def fit_lag(freq, h, a0, fmax=LAG_FMAX):
    """The amplifier's AC response h = (out - dio)/inp at freq <= fmax fitted by lag_response with the DC gain a0
    (least squares on ln h, so magnitude and phase weigh alike). Returns ({fp, fz, fo, fh} in Hz, ascending pole,
    zero, pole, pole; the worst magnitude error in dB; the worst phase error in degrees)."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size != h.size or f.size < 8 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise MeasureError("the amplifier's AC sweep needs at least 8 ascending frequencies and finite, non-zero h")
    if not a0 > 0:
        raise MeasureError(f"the amplifier's DC gain is {a0:.4g}")
    keep = f <= fmax
    f, h = f[keep], h[keep]
    if f.size < 8:
        raise MeasureError(f"fewer than 8 frequencies up to {fmax:g} Hz")
    fa = corner_frequency(f, h)

    def residual(p):
        r = np.log(lag_response(f, a0, *np.exp(p)) / h)
        return np.concatenate([r.real, r.imag])

    best = None
    for ratio in (2.0, 3.0, 5.0):
        for fo in (f[-1] / 30, f[-1] / 5):
            r = least_squares(residual, np.log([fa, ratio * fa, fo, 10 * fo]), max_nfev=4000)
            if best is None or r.cost < best.cost:
                best = r
    fp, fz = np.exp(best.x[:2])
    fo, fh = sorted(np.exp(best.x[2:]))                    # the two poles are interchangeable
    n = f.size
    mag = float(np.max(np.abs(best.fun[:n])) * 20 / math.log(10))
    phase = float(np.degrees(np.max(np.abs(best.fun[n:]))))
    if mag > LAG_FIT_DB or phase > LAG_FIT_DEG:
        raise MeasureError(f"the lag network's fit misses the amplifier's response by {mag:.3g} dB and {phase:.3g} "
                           f"deg (at most {LAG_FIT_DB:g} dB and {LAG_FIT_DEG:g} deg)")
    if not fp < fz < fo < fh:
        raise MeasureError(f"the fit is not a lag network below two poles: pole {fp:.4g}, zero {fz:.4g}, poles "
                           f"{fo:.4g} and {fh:.4g} Hz")
    return {"fp": float(fp), "fz": float(fz), "fo": float(fo), "fh": float(fh)}, mag, phase


def fit_feed(freq, h, fmax=FEED_FMAX, order=FEED_ORDER):
    """A near-unity VIN path (how out follows VIN with inp held; how much more drive the stage needs per volt of
    VIN) fitted up to fmax by a ratio of polynomials of `order` in s/wn, wn = 2 pi fmax (Sanathanan-Koerner
    iteration): h = (b0 + b1 s/wn + ...)/(1 + a1 s/wn + ...). Its poles must lie in the left half-plane (real or in
    pairs). Returns (num [b0 ..], den [1, a1 ..], the worst |fit - h|)."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.size != h.size or f.size < 4 * order or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(h)):
        raise MeasureError("the ripple sweep needs ascending frequencies and finite values")
    keep = f <= fmax
    f, h = f[keep], h[keep]
    if f.size < 4 * order:
        raise MeasureError(f"fewer than {4 * order} frequencies up to {fmax:g} Hz")
    if not abs(h[0].imag) < 0.01 * abs(h[0].real):
        raise MeasureError(f"the response at {f[0]:g} Hz is {h[0]:.4g}: not a real DC value")
    s = 1j * f / fmax
    weight = np.ones(f.size)
    powers = np.stack([s ** i for i in range(order + 1)], 1)
    for _ in range(FEED_ITERATIONS):
        a = np.hstack([powers, -h[:, None] * powers[:, 1:]]) * weight[:, None]
        b = h * weight
        x = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]
        num, den = x[:order + 1], np.concatenate([[1.0], x[order + 1:]])
        weight = 1 / np.abs(np.polyval(den[::-1], s))
    poles = np.roots(den[::-1])
    if poles.size != order or np.any(poles.real >= 0):
        raise MeasureError("the ripple fit has a pole that is not in the left half-plane: "
                           + ", ".join(f"{v * fmax:.4g} Hz" for v in poles))
    worst = float(np.max(np.abs(feed_response(f, num, den, fmax) - h)))
    if worst > FEED_FIT:
        raise MeasureError(f"the ripple fit misses by {worst:.3g} (at most {FEED_FIT:g})")
    return num, den, worst


def feed_response(freq, num, den, fnorm):
    """(b0 + b1 s + ...)/(1 + a1 s + ...) at freq (Hz), s = j f/fnorm."""
    s = 1j * np.asarray(freq, dtype=float) / fnorm
    return np.polyval(np.asarray(num)[::-1], s) / np.polyval(np.asarray(den)[::-1], s)


def feed_params(name, num, den):
    """The model's parameters of a fitted VIN path: <name>b0, <name>b1, ..., <name>a1, ..."""
    out = {f"{name}b{i}": float(v) for i, v in enumerate(num)}
    out.update({f"{name}a{i}": float(v) for i, v in enumerate(den) if i > 0})
    return out


def coupling_time(freq, h, f_lo=COUPLE_FLO, f_hi=COUPLE_FHI):
    """A capacitive coupling h = s*tc (s = j 2 pi f) read between f_lo and f_hi: tc (s), the mean of h/s there.
    Fails if h/s is not real and flat there within 5 %."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape or not np.all(np.isfinite(h)):
        raise MeasureError("the coupling sweep needs finite values, one a frequency")
    keep = (f >= f_lo) & (f <= f_hi)
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than 3 frequencies within {f_lo:g}..{f_hi:g} Hz")
    r = h[keep] / (2j * math.pi * f[keep])
    tc = float(np.mean(r.real))
    if not tc > 0 or np.max(np.abs(r - tc)) > 0.05 * tc:
        raise MeasureError(f"h/s is not a real, flat coupling within {f_lo:g}..{f_hi:g} Hz (mean {tc:.4g} s)")
    return tc


def two_port_gains(run_a, run_b):
    """A current i = gm*x + gv*y from two AC runs (i, x, y) that each move x and y: (gm, gv) per frequency."""
    ia, xa, ya = (np.asarray(v, dtype=complex) for v in run_a)
    ib, xb, yb = (np.asarray(v, dtype=complex) for v in run_b)
    det = xa * yb - xb * ya
    if not all(v.shape == ia.shape for v in (xa, ya, ib, xb, yb)) or np.any(np.abs(det) < 1e-12):
        raise MeasureError("the two AC runs do not separate the stage's two inputs")
    return (ia * yb - ib * ya) / det, (xa * ib - xb * ia) / det


def fit_pole(freq, g, fmax=LAG_FMAX):
    """One pole fitted to g(f)/g(lowest f) up to fmax (least squares on ln). Returns (pole in Hz, worst miss in dB,
    worst miss in degrees)."""
    f = np.asarray(freq, dtype=float)
    g = np.asarray(g, dtype=complex)
    if f.size != g.size or f.size < 8 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(g)) or np.any(g == 0):
        raise MeasureError("the stage's AC sweep needs ascending frequencies and finite, non-zero values")
    keep = f <= fmax
    f, r = f[keep], g[keep] / g[0]
    if f.size < 8:
        raise MeasureError(f"fewer than 8 frequencies up to {fmax:g} Hz")

    def residual(p):
        d = np.log(r * (1 + 1j * f / math.exp(p[0])))
        return np.concatenate([d.real, d.imag])

    best = None
    for start in np.logspace(-2, 2, 9) * f[-1]:
        fit = least_squares(residual, [math.log(start)])
        if best is None or fit.cost < best.cost:
            best = fit
    n = f.size
    mag = float(np.max(np.abs(best.fun[:n])) * 20 / math.log(10))
    phase = float(np.degrees(np.max(np.abs(best.fun[n:]))))
    fp = float(math.exp(best.x[0]))
    if mag > LAG_FIT_DB or phase > LAG_FIT_DEG:
        raise MeasureError(f"one pole misses the response by {mag:.3g} dB and {phase:.3g} deg")
    if fp > 10 * f[-1]:
        raise MeasureError(f"the pole ({fp:.4g} Hz) lies beyond ten times the sweep's {f[-1]:.4g} Hz: not measured")
    return fp, mag, phase


def zout_dev_db(freq_m, zm, freq_t, zt, fmin=ZOUT_FMIN, fmax=ZOUT_FMAX):
    """The worst |20 log10 |Zm/Zt|| over fmin..fmax of two impedance sweeps on the same frequencies, and the
    frequency where it falls. Returns (dB, Hz)."""
    fm, zm = _sweep_pair(freq_m, zm)
    ft, zt = _sweep_pair(freq_t, zt)
    if fm.shape != ft.shape or not np.allclose(fm, ft, rtol=1e-6, atol=0):
        raise MeasureError("the two impedance sweeps are not on the same frequencies")
    if not (fm[0] <= fmin * (1 + 1e-9) and fm[-1] >= fmax * (1 - 1e-9)):
        raise MeasureError(f"the sweeps ({fm[0]:g}..{fm[-1]:g} Hz) do not span {fmin:g}..{fmax:g} Hz")
    keep = (fm >= fmin * (1 - 1e-9)) & (fm <= fmax * (1 + 1e-9))
    if np.any(zm[keep] == 0) or np.any(zt[keep] == 0):
        raise MeasureError("an impedance is 0")
    db = 20 * np.log10(np.abs(zm[keep]) / np.abs(zt[keep]))
    k = int(np.argmax(np.abs(db)))
    return float(abs(db[k])), float(fm[keep][k])


def _sweep_pair(freq, z):
    f = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("an AC sweep needs ascending frequencies and one value each")
    if not np.all(np.isfinite(z)):
        raise MeasureError("an impedance is not finite")
    return f, z


def local_slope(x, y, x0):
    """dy/dx at x0: the slope of the two sweep points either side of x0 (x ascending or descending)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError("the slope needs two sweeps of one length, at least 2 points, all finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:g} is outside the sweep")
    k = min(max(int(np.searchsorted(x, x0)) - 1, 0), len(x) - 2)
    if x[k + 1] == x[k]:
        raise MeasureError("two sweep points at the same input")
    return float((y[k + 1] - y[k]) / (x[k + 1] - x[k]))


def sar_trim(vos0, lsb, gain, latch=0.0, bits=BITS):
    """The modelled 6-bit SAR of rtl/ldo_cal.sv. The OTA's offset at code c is vos0 - (c - 32)*lsb (a larger code
    raises out, so it lowers the offset: lsb > 0). For each bit from the MSB: set it; the latch decides
    cmp = 1 when gain*(-(offset at the trial code)) + latch > 0, i.e. out above dio (a tie gives 0); cmp = 0 keeps
    the bit. The search thus ends at the largest code whose correction does not overshoot. Returns (code, the OTA's
    offset at that code)."""
    if not lsb > 0 or not gain > 0:
        raise MeasureError(f"the SAR model needs lsb > 0 and gain > 0 (lsb {lsb}, gain {gain})")
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        vos = vos0 - (trial - RESET_CODE) * lsb
        cmp = gain * (-vos) + latch > 0
        if not cmp:
            code = trial
    return code, vos0 - (code - RESET_CODE) * lsb


def trimmed_offset(vos0, lsb, gain, latch=0.0):
    """|offset after the trim| with the latch term: |OTA offset at the found code| + |latch offset|/A (the bound
    that the trim bench's offset_trimmed_mv uses)."""
    _, vos = sar_trim(vos0, lsb, gain, latch)
    return abs(vos) + abs(latch) / gain


def trim_yield(vos_mean, sigma, lsb, gain, latch_sigma, n=YIELD_SAMPLES, seed=YIELD_SEED, limit=YIELD_LIMIT):
    """Share (%) of n samples (offset ~ N(vos_mean, sigma), latch offset ~ N(0, latch_sigma), fixed seed) whose
    trimmed_offset is within limit."""
    if not sigma >= 0 or not latch_sigma >= 0 or n < 1:
        raise MeasureError("the yield needs sigma >= 0, latch sigma >= 0 and at least one sample")
    rng = np.random.default_rng(seed)
    vos = vos_mean + sigma * rng.standard_normal(n)
    lat = latch_sigma * rng.standard_normal(n)
    good = sum(trimmed_offset(v, lsb, gain, l) <= limit for v, l in zip(vos, lat))
    return 100.0 * good / n


def divider_ratio(vout, fb):
    """The divider's ratio fb/VOUT from a run with VOUT held (every point the same ratio within 1e-6)."""
    vout = np.asarray(vout, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if vout.size < 1 or vout.shape != fb.shape or not np.all(np.isfinite(fb)) or not np.all(vout > 0):
        raise MeasureError("the divider run needs finite fb and positive VOUT, point for point")
    ratio = fb / vout
    beta = float(np.mean(ratio))
    if not 0 < beta < 1:
        raise MeasureError(f"the divider's ratio fb/VOUT is {beta:.4g}, not between 0 and 1")
    if np.ptp(ratio) > 1e-6:
        raise MeasureError(f"the divider's ratio moves by {np.ptp(ratio):.3g} over a run with VOUT held")
    return beta


def vout_error_mv(vout, target=VOUT_NOM):
    """max |VOUT - target| in mV over a sweep."""
    v = np.asarray(vout, dtype=float)
    if v.size < 1 or not np.all(np.isfinite(v)):
        raise MeasureError("VOUT is empty or not finite")
    return float(np.max(np.abs(v - target)) * 1e3)


def match_mv(load_a, vout_a, load_b, vout_b):
    """max |vout_a - vout_b| in mV over two sweeps on the same loads (any order)."""
    a = np.asarray(load_a, dtype=float)
    b = np.asarray(load_b, dtype=float)
    if a.shape != b.shape or a.size < 2:
        raise MeasureError("the two load sweeps differ in length")
    oa, ob = np.argsort(a, kind="stable"), np.argsort(b, kind="stable")
    if not np.allclose(a[oa], b[ob], rtol=0, atol=1e-9):
        raise MeasureError("the two load sweeps are not on the same loads")
    d = np.asarray(vout_a, dtype=float)[oa] - np.asarray(vout_b, dtype=float)[ob]
    if not np.all(np.isfinite(d)):
        raise MeasureError("a VOUT is not finite")
    return float(np.max(np.abs(d)) * 1e3)


_NUM = r"([0-9.eE+-]+)(u|n|m)?"
_SCALE = {None: 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


def _size(text, key):
    m = re.search(rf"\b{key}\s*=\s*{_NUM}", text, re.IGNORECASE)
    if not m:
        raise MeasureError(f"no {key}= in '{text.strip()[:80]}'")
    return float(m.group(1)) * _SCALE[m.group(2)]


def kit_avt(mismatch_lib):
    """{'sg13_hv_nmos': A_VT, 'sg13_hv_pmos': A_VT} in V*um from the kit's sg13g2_moshv_mismatch.lib
    (delvto sigma = A_VT/sqrt(W L in um^2))."""
    path = Path(mismatch_lib)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    out = {}
    for kind in ("nmos", "pmos"):
        m = re.search(rf"sg13g2_hv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            raise MeasureError(f"{path}: no sg13g2_hv_{kind}_delvto_mm")
        out[f"sg13_hv_{kind}"] = float(m.group(1))
    return out


def latch_sigma(netlist_text, avt, pairs=LATCH_PAIRS):
    """Pelgrom estimate of the latch's input offset sigma (V): each pair's difference, sqrt(2)*A_VT/sqrt(W L),
    for the input pair and both cross-coupled pairs, summed in quadrature as if all sat at the input (an upper
    estimate). Reads ldo_latch's device lines from the netlist."""
    m = re.search(r"^\.subckt\s+ldo_latch\b(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise MeasureError("no .subckt ldo_latch in the netlist")
    lines = {ln.split()[0].lower(): ln for ln in m.group(1).splitlines() if ln.strip() and ln.split()[0][0] in "xX"}
    total = 0.0
    for pair in pairs:
        for name in pair:
            if name not in lines:
                raise MeasureError(f"ldo_latch has no device {name}")
        line = lines[pair[0]]
        kind = next((k for k in avt if k in line.lower()), None)
        if kind is None:
            raise MeasureError(f"{pair[0]} is not an sg13_hv device")
        wl = _size(line, "w") * _size(line, "l") * 1e12
        total += (math.sqrt(2) * avt[kind] / math.sqrt(wl)) ** 2
    return math.sqrt(total)


def mismatch_header(text):
    """The header with its MOS and resistor corner sections turned into their _mismatch sections."""
    out, changed = [], 0
    for line in text.splitlines():
        m = re.match(r"^(\.lib\s+\S*corner(?:MOShv|MOSlv|RES)\.lib\s+)(\S+)\s*$", line, re.IGNORECASE)
        if m and not m.group(2).lower().endswith("_mismatch"):
            line = f"{m.group(1)}{m.group(2)}_mismatch"
            changed += 1
        elif m:
            changed += 1
        out.append(line)
    if changed < 3:
        raise MeasureError("the header does not name the MOS (hv, lv) and resistor corner libraries")
    return "\n".join(out) + "\n"


def mc_offsets(inp, inn, outs, dios):
    """Offsets of each copy of the mismatch run (lists of out and dio columns over one inp sweep)."""
    if len(outs) != len(dios) or len(outs) == 0:
        raise MeasureError(f"{len(outs)} out and {len(dios)} dio columns for the copies")
    return np.array([offset_at_crossing(inp, inn, o, d)[0] for o, d in zip(outs, dios)])


# ============================================================== running the decks

def loop_offsets(vref, inps, outs, dios, gain):
    """Offsets of copies each held in its own loop at one operating point: inp - VREF - (out - dio)/gain."""
    if not gain > 0:
        raise MeasureError(f"the gain {gain} cannot refer out - dio to the input")
    vref = np.asarray(vref, dtype=float).ravel()
    rows = [np.asarray(x, dtype=float).ravel() for x in (*inps, *outs, *dios)]
    if vref.size != 1 or any(r.size != 1 for r in rows) or not len(inps) == len(outs) == len(dios) >= 2:
        raise MeasureError("the copies' operating point needs one value of each node, two copies or more")
    if not np.all(np.isfinite(np.concatenate([vref, *rows]))):
        raise MeasureError("a node of the copies' operating point is not finite")
    inp, out, dio = (np.array([float(np.ravel(x)[0]) for x in group]) for group in (inps, outs, dios))
    return inp - vref[0] - (out - dio) / gain


def loop_copy(k, code_nodes):
    """Copy k of the core in its own loop (buffer, one of the pass's 20 finger groups, bleed, divider back to inp; no
    load), its code lines on code_nodes (t0 .. t5): the deck lines. The offset does not rest on the pass's size:
    out - dio is read and taken out."""
    nodes = {**core_nodes(), "inp": f"inp{k}", "ss": f"ss{k}", "out": f"out{k}", "dio": f"dio{k}", "pb": f"pb{k}",
             "iss": f"iss{k}", **{f"t{b}": code_nodes[b] for b in range(BITS)}}
    return [f"rss{k} vin ss{k} 1k", core_instance(f"xc{k}", nodes),
            f"xbuf{k} vin 0 out{k} gate{k} pb{k} 0 vin vin ldo_buffer",
            f"xpass{k} vo{k} gate{k} vin vin sg13_hv_pmos w=240u l=0.45u ng=24",
            f"xbleed{k} vin vo{k} 0 pb{k} ldo_bleed", f"xdiv{k} vo{k} inp{k} 0 ldo_divider"]


def loop_columns(copies):
    """The vectors that loop_offsets needs from `copies` copies."""
    return ["v(vref)"] + [f"v({n}{k})" for k in range(copies) for n in ("inp", "out", "dio")]


def core_nodes():
    """ldo_core's ports and the nets the block runs give them: RUN (cal_hb at VIN), inn on VREF, code lines t0..t5."""
    return {"vin": "vin", "vss": "0", "vddaon": "vddaon", "on_h": "on_h", "cal_hb": "vin", "inp": "inp",
            "inn": "vref", "ss": "ss", "out": "out", "dio": "dio", "pb": "pb", "iss": "iss",
            **{f"t{b}": f"t{b}" for b in range(BITS)}}


def core_instance(name, nodes, path=None):
    """An instance line of ldo_core with its ports (read from spice/ldo_core.sp, in their order) on `nodes`."""
    ports = subckt_ports(read(path or ROOT / "spice/ldo_core.sp"), "ldo_core")
    unknown = [p for p in ports if p not in nodes]
    if unknown:
        raise MeasureError(f"ldo_core has port(s) {', '.join(unknown)} that the model bench does not connect")
    return " ".join([name, *(nodes[p] for p in ports), "ldo_core"])


class Bench:
    def __init__(self, folder, header, netlist, vdd, vdd_aon, pdk_root):
        self.dir, self.header, self.netlist = run_folder(folder, header, netlist, pdk_root)
        self.vdd = vdd
        self.vdd_aon = vdd_aon
        self.pdk_root = Path(pdk_root)
        self.notes = []

    def fields(self):
        return {"header": self.header, "netlist": self.netlist}

    def compile_model(self):
        osdi = self.dir / "ldo.osdi"
        try:
            proc = subprocess.run(["openvaf", str(ROOT / "model/ldo.va"), "-o", str(osdi)], capture_output=True,
                                  text=True, timeout=300)
        except FileNotFoundError:
            raise MeasureError("openvaf is not on the PATH") from None
        if proc.returncode != 0 or not osdi.is_file():
            raise MeasureError(f"openvaf failed on model/ldo.va: {(proc.stderr or proc.stdout).strip()[:300]}")
        return osdi

    def run(self, name, fields, text=None):
        if text is None:
            path = ROOT / f"benches/model/{name}.sp"
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            text = fill(path.read_text(), fields)
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)
        log = self.dir / f"{name}.log"
        start = time.monotonic()
        code, _, body = run_ngspice(deck, log, self.pdk_root, NGSPICE_TIMEOUT)
        if code != 0:
            raise MeasureError(f"{deck}: ngspice exited {code} (see {log})")
        bad = next((ln for ln in body.splitlines() if FATAL.search(ln)), None)
        if bad:
            raise MeasureError(f"{deck}: the simulation failed: {bad.strip()[:200]} (see {log})")
        self.notes.append(f"note: {name}: {time.monotonic() - start:.1f} s")
        return body

    # ---------------------------------------------------------------- block runs
    def ota(self):
        lo, hi = VREF - OTA_SPAN, VREF + OTA_SPAN
        self.run("ota", {**self.fields(), "vaon": self.vdd_aon,
                         "xcore": core_instance("xcore", core_nodes()),
                         "lo": f"{lo:.6g}", "hi": f"{hi:.6g}", "step": f"{OTA_STEP:.6g}"})
        cols = ["v(inp)", "v(vref)", "v(out)", "v(dio)"]
        res = {}
        for tag in ("c32", "c33"):
            d = read_wrdata(self.dir / f"ota_{tag}.dat", cols)
            try:
                res[tag] = ota_fit(*(d[c] for c in cols))
            except MeasureError as error:
                raise MeasureError(f"ota_{tag}.dat: {error}") from None
        return res

    def ota_ac(self, vbal, v10):
        self.run("ota_ac", {**self.fields(), "vbal": f"{vbal:.9g}", "v10": f"{v10:.9g}",
                            "xcore": core_instance("xcore", core_nodes())})
        d = read_wrdata(self.dir / "ota_ac.dat", ["frequency", "h"])
        v = read_wrdata(self.dir / "ota_vin_ac.dat", ["frequency", "hv"])
        return (d["frequency"], d["h"]), (v["frequency"], v["hv"])

    def mc(self, gain):
        """MC_COPIES copies of the core, each closing its own loop through a buffer, pass, bleed and divider (no load),
        with the header's mismatch sections, one operating point: each copy's offset at code 32 is
        inp - VREF - (out - dio)/gain. Closed, no copy's out rails (an open sweep railed them, and the cold corner
        then stepped gmin at every point)."""
        header = self.dir / "header_mismatch.spice"
        header.write_text(mismatch_header(self.header.read_text()))
        lines = [
            f"model bench, block run: {MC_COPIES} copies of the error amplifier (ldo_core, code 32) in their loops, "
            "kit mismatch on",
            "* Written by ldomeas.model: each copy draws its own mismatch (fixed seed); one operating point.",
            f".include {header}", f".include {self.netlist}",
            "vvin vin_s 0 {vdd}", "rvin vin_s vin 0.1", "vvref vref_s 0 0.6", "rvref vref_s vref 1k",
            "vvaon vaon_s 0 {vdd_aon}", "rvaon vaon_s vddaon 1", "von on_s 0 {vdd}", "ron on_s on_h 1k",
            "vlo lo_s 0 0", "rlo lo_s lo 1k", "vhi hi_s 0 {vdd_aon}", "rhi hi_s hi 1k",
        ]
        for k in range(MC_COPIES):
            lines += loop_copy(k, ["hi" if b == 5 else "lo" for b in range(BITS)])
        cols = loop_columns(MC_COPIES)
        lines += [".option rshunt=1e12 klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=10", "save " + " ".join(cols), "op", "wrdata mc.dat " + " ".join(cols), ".endc",
                  ".end"]
        self.run("mc", {}, "\n".join(lines) + "\n")
        d = read_wrdata(self.dir / "mc.dat", cols)
        try:
            vos = loop_offsets(d["v(vref)"], [d[f"v(inp{k})"] for k in range(MC_COPIES)],
                               [d[f"v(out{k})"] for k in range(MC_COPIES)], [d[f"v(dio{k})"] for k in range(MC_COPIES)],
                               gain)
        except MeasureError as error:
            raise MeasureError(f"mc.dat: {error}") from None
        if np.ptp(vos) == 0:
            raise MeasureError("mc.dat: every copy has the same offset: the mismatch is off")
        return vos

    def stage(self):
        self.run("stage", {**self.fields(), "dvout": DVOUT, "lo": 0, "hi": f"{self.vdd:.6g}",
                           "step": STAGE_STEP})
        out = {}
        for tag in ("0", "vout"):
            d = read_wrdata(self.dir / f"stage_{tag}.dat", ["v(in)", "i(vfix)"])
            out[tag] = (d["v(in)"], d["i(vfix)"])
        d = read_wrdata(self.dir / "stage_0.dat", ["v(fb)", "v(vout)"])
        try:
            beta = divider_ratio(d["v(vout)"], d["v(fb)"])
        except MeasureError as error:
            raise MeasureError(f"stage_0.dat: {error}") from None
        return out, beta

    def stage_ac(self, vdrv):
        self.run("stage_ac", {**self.fields(), "vdrv": f"{vdrv:.9g}"})
        a = read_wrdata(self.dir / "stage_acvin.dat", ["frequency", "ia", "ina", "vva"])
        b = read_wrdata(self.dir / "stage_acin.dat", ["frequency", "ib", "inb", "vvb"])
        if a["frequency"].shape != b["frequency"].shape or np.any(a["frequency"] != b["frequency"]):
            raise MeasureError("stage_acvin.dat and stage_acin.dat are not on the same frequencies")
        gm, gv = two_port_gains((a["ia"], a["ina"], a["vva"]), (b["ib"], b["inb"], b["vvb"]))
        return a["frequency"], gv, gm

    def fbnet(self, vout):
        self.run("fbnet", {**self.fields(), "vout": f"{vout:.9g}", "xcore": core_instance("xcore", core_nodes())})
        b = read_wrdata(self.dir / "fbnet_beta.dat", ["frequency", "hb"])
        c = read_wrdata(self.dir / "fbnet_vin.dat", ["frequency", "hc"])
        return b["frequency"], b["hb"], c["frequency"], c["hc"]

    def _views(self, tag):
        """VOUT over the load, and the AC views at IAC: PSRR's h, Zout with the output capacitor and without it."""
        d = read_wrdata(self.dir / f"{tag}_dc.dat", ["v(vout)"])
        views = {"load": next(iter(d.values())), "vout": d["v(vout)"]}
        for name in ("psrr", "zout", "zopen"):
            col = "h" if name == "psrr" else "z"
            a = read_wrdata(self.dir / f"{tag}_{name}.dat", ["frequency", col])
            views[name] = (a["frequency"], a[col])
        return views

    def top(self):
        self.run("top", {**self.fields(), "top": ROOT / "spice/ldo_top.sp",
                         "ties": ROOT / "benches/inc/run_ties.sp", "imax": IMAX, "istep": ISTEP, "iac": IAC,
                         "fmin": ZOUT_FMIN, "fmax": ZOUT_FMAX})
        return self._views("top")

    def model(self, osdi, params):
        text = " ".join(f"{k}={v:.9g}" for k, v in params.items())
        self.run("model", {"header": self.header, "osdi": osdi, "params": text, "imax": IMAX, "istep": ISTEP,
                           "iac": IAC, "fmin": ZOUT_FMIN, "fmax": ZOUT_FMAX})
        return self._views("model")


def fit_model(bench):
    """Every parameter of model/ldo.va from this corner's block runs: (parameters, the fits' own figures)."""
    ota = bench.ota()
    vos, gain, vdio = ota["c32"]
    lsb = vos - ota["c33"][0]
    st, beta = bench.stage()
    loads = np.linspace(0.0, IMAX, 41)
    drv0 = drive_curve(st["0"][0], st["0"][1], loads)
    drv_vout = drive_curve(st["vout"][0], st["vout"][1], loads)
    law, resid = fit_drive(loads, drv0)
    # the stage at IAC: I(in, VIN, VOUT); d(in needed)/dX at fixed I = -(dI/dX)/(dI/din)
    k = int(np.argmin(np.abs(loads - IAC)))
    gm_in = -local_slope(*st["0"], float(drv0[k]))                  # -dI/din at IAC (S)
    din_dvout = (drv_vout[k] - drv0[k]) / DVOUT
    if not gm_in > 0 or not din_dvout < 0:
        raise MeasureError(f"the stage at {IAC * 1e3:g} mA has gm {gm_in:.4g} S and d(in)/dVOUT {din_dvout:.4g}")
    ro = 1.0 / (gm_in * abs(din_dvout))
    # the stage's AC run at IAC: its gate pole, and the drive it needs per volt of VIN, -gv/gm
    f_st, gv, gm = bench.stage_ac(float(drv0[k]))
    try:
        fg, gate_db, gate_deg = fit_pole(f_st, gm)
        kin_num, kin_den, kin_miss = fit_feed(f_st, -gv / gm, order=STAGE_ORDER)
    except MeasureError as error:
        raise MeasureError(f"stage_ac: {error}") from None
    kin = float(kin_num[0])
    kol = -kin / din_dvout
    # the feedback network's AC run: fb's pole into the amplifier's input, and VIN's coupling into inp
    f_b, hb, f_c, hc = bench.fbnet(VREF / beta)
    try:
        ff, fb_db, fb_deg = fit_pole(f_b, hb, fmax=FB_FMAX)
        tc = coupling_time(f_c, hc)
    except MeasureError as error:
        raise MeasureError(f"fbnet: {error}") from None
    # the amplifier's AC runs: at balance (gain), and with out where the stage carries IAC (VIN ripple)
    gain_ac, feed_ac = bench.ota_ac(VREF + vos, VREF + vos + (float(drv0[k]) - vdio) / gain)
    try:
        lag, lag_db, lag_deg = fit_lag(*gain_ac, gain)
        kv_num, kv_den, feed_miss = fit_feed(*feed_ac)
    except MeasureError as error:
        raise MeasureError(f"ota_ac: {error}") from None
    kv = float(kv_num[0])
    # line regulation at DC: the stage needs kin more drive per volt of VIN, out gives kv of it
    kline = (kin - kv) / (gain * beta)
    params = {"beta": beta, "ff": ff, "tc": tc, "vos": vos, "a0": gain, "vdio": vdio, **lag,
              "fn": FEED_FMAX, **feed_params("v", kv_num, kv_den), "vt0": law["vt0"], "nut2": law["nut2"],
              "is": law["is"], "ib": law["ib"], "fg": fg, **feed_params("i", kin_num, kin_den), "kout": din_dvout,
              "vin0": bench.vdd, "vout0": VOUT_NOM}
    fits = {
        "lsb_mv": lsb * 1e3,
        "vos_mv": vos * 1e3,
        "beta": beta,
        "ota_gain": gain,
        "vdio_v": vdio,
        "drive_fit_resid_mv": resid * 1e3,
        "kline_db": 20 * math.log10(abs(kline)) if kline != 0 else -200.0,
        "kline": kline,
        "ota_fp_hz": lag["fp"],
        "ota_fz_hz": lag["fz"],
        "ota_fo_hz": lag["fo"],
        "ota_fh_hz": lag["fh"],
        "lag_fit_db": lag_db,
        "lag_fit_deg": lag_deg,
        "feed_kv": kv,
        "feed_fit_miss": feed_miss,
        "stage_kin": kin,
        "stage_kin_miss": kin_miss,
        "gate_pole_hz": fg,
        "gate_fit_db": gate_db,
        "fb_pole_hz": ff,
        "fb_couple_ns": tc * 1e9,
        "ro_ohm": ro,
        "kol": kol,
    }
    return params, fits


def measure(bench):
    start = time.monotonic()
    osdi = bench.compile_model()
    params, fits = fit_model(bench)
    vos, gain, lsb = params["vos"], params["a0"], fits["lsb_mv"] * 1e-3
    vos_mc = bench.mc(gain)
    sigma = float(np.std(vos_mc, ddof=1))
    # --- comparison
    mod = bench.model(osdi, params)
    top = bench.top()
    lm, vm, lt, vt = mod["load"], mod["vout"], top["load"], top["vout"]
    psrr = {f"{who}_psrr_{tag}_db": psrr_db(*views["psrr"], f0)
            for who, views in (("model", mod), ("top", top)) for tag, f0 in (("1k", 1e3), ("1m", 1e6))}
    zdev, zdev_f = zout_dev_db(*mod["zout"], *top["zout"])
    zopen, zopen_f = zout_dev_db(*mod["zopen"], *top["zopen"])
    # --- yield on the model's SAR
    avt = kit_avt(bench.pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib")
    lat = latch_sigma(bench.netlist.read_text(errors="replace"), avt)
    yld = trim_yield(vos, sigma, lsb, gain, lat)
    figures = {
        "vout_match_mv": match_mv(lm, vm, lt, vt),
        "vout_err_mv": vout_error_mv(vm),
        "zout_dev_db": zdev,
        "zout_dev_f_hz": zdev_f,
        "zout_open_dev_db": zopen,
        "zout_open_dev_f_hz": zopen_f,
        **psrr,
        "psrr_1k_dev_db": abs(psrr["model_psrr_1k_db"] - psrr["top_psrr_1k_db"]),
        "psrr_1m_dev_db": abs(psrr["model_psrr_1m_db"] - psrr["top_psrr_1m_db"]),
        "trim_yield_pct": yld,
        "untrimmed_sigma_mv": sigma * 1e3,
        "untrimmed_mean_mc_mv": float(np.mean(vos_mc)) * 1e3,
        "latch_sigma_mv": lat * 1e3,
        **fits,
        "vout_model_0ma_v": float(vm[np.argmin(lm)]),
        "vout_model_10ma_v": float(vm[np.argmax(lm)]),
        "vout_top_0ma_v": float(vt[np.argmin(lt)]),
        "vout_top_10ma_v": float(vt[np.argmax(lt)]),
        "run_s": time.monotonic() - start,
    }
    bench.notes.append("note: parameters " + " ".join(f"{k}={v:.6g}" for k, v in params.items()))
    return figures


def main(argv=None):
    def measure_with(args, folder, header, netlist):
        bench = Bench(folder, header, netlist, env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDD_AON"),
                      os.environ.get("PDK_ROOT", "/opt/pdk"))
        return bench, measure(bench)
    return command_main("ldomeas.model", __doc__, measure_with, argv)


if __name__ == "__main__":
    sys.exit(main())
