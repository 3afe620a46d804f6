"""Fits of the behavioural model (model/*.va) at one corner, from block simulations run here.

Every fit simulates the transistor cells of this corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in this
bench's own folder; nothing is shared with another bench or cached. The decks (one ngspice thread each,
at most two at a time):

    force     the pump with ffast, then fslow, and its free loop capacitor: V_fast, V_slow
              (pohtap.loop.forced_points) and the switches' resistance from the settling
    pump      up and down currents over vctrl (DC sweep, each branch alone, the bias cell's ibn as
              the pump's reference): Icp(vctrl), up/down mismatch, compliance range
    line<b>   band b: two lines (receiver, bias, line) at the forced ends V_fast and V_slow, what
              the band search reads; each line's D settles from its static start with the bias's
              start-up pole, so D is read per edge and extrapolated (line_delay) with the ratio
              found in `ref`
    line<b>x  a band that can hold T at this fin (D(V_fast) < T < D(V_slow), LINE_MARGIN_PS
              either side): two more lines at a third and two thirds of the way from V_slow to
              V_fast, so that its D(vctrl) is a cubic through four even points over the forced
              range, where the lock point is: it sets KD, g and the lock point. (Through the
              compliance ends and the forced ends instead, the cubic read D 2 ps high at the lock
              point and KD 7% high, tt 2.5 GHz, against six-cycle runs there; the even cubic met
              them within 0.05 ps and read D at the compliance ends 1 to 2% high, where only a lost
              lock takes vctrl.) The other bands keep the straight line through their two ends,
              which is all the band search reads of them
    ref       two lines alike, one with a small vctrl step: the start-up ratio (from the line that
              is not stepped) and the bias's pole (from the difference of the two, which removes
              the start-up tail)
    detector  detector and pump (pfd + cp + bias) with ideal ref / fb edges at twelve skews (two
              decks), arm high, vctrl held at the lock point: net charge a cycle against skew, hence
              model/pump.va's charge law (charge_law): the zero-charge skew e_off, the gain near lock
              kpdn (the loop's tail), the gain beyond a knee kpd (the kick of a large error)
    dtc       the DTC at codes 0 and 31 + dcal at trims 0, 32 and 63, vbn from the bias cell at
              the lock point, in the band the logic keeps (logic_band: rtl/seq.sv's bisection on the
              fitted ends): full scale FS(trim) = 32 LSB(trim)
    sampler   tapff with its data edge at skews around its clock edge: the skew where q flips

Order (WORKERS runs at a time, each stage waiting for the one before): pump and force; the eight
line<b> (about 65 to 80 s on two cores); the ref and the line<b>x (about 40 to 55 s); the detector,
the DTC and the sampler (about 35 s before the detector took two decks at a 0.5 ps step: each of
those took 2.7 to 3.5 minutes on one core, ss_cold, three runs on the machine). The whole fit took
2.3 to 2.8 minutes with one four-skew detector deck at 2 ps (tt, ss, ff at 2.5 GHz, two cores, a
machine loaded by other runs); the detector's decks add about three minutes. The line decks cost
most of the rest, about 2.4 s a line and cycle: hence two lines a band at LINE_CYCLES and four only
where T can be held.

The pure fits (compliance, extrapolation, polynomials, poles, zero charge, charge law, trim) are functions of
arrays, tested on synthetic data in tests/test_fit.py. Units: SI (s, V, A, F) unless a name says ps.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import edges, loop, runner
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

WORKERS = 2                # ngspice runs at a time (one thread each)
VMID = 0.35                # V, the pump's mid-range point (as benches/cp.sp): compliance is read from it
COMPLIANCE = 0.10          # both pump currents within 10% of their mid-range value (specification)
PUMP_STEP = 0.01           # V, the pump sweep's step
LINE_CYCLES = 5            # cycles of a tuning run: edges 2 and 3 pass P8 for D up to 1.7 T. Extrapolated
                           # with the start-up ratio (line_delay) they give D within 0.15 ps of edges 2..4
                           # of a six-cycle run (tt 2.0 GHz, all 32 lines of that run); edges 1 and 2 alone
                           # read up to 2.3 ps high, so they are used only where edge 3 is lost (D > 1.7 T,
                           # far from T)
FIRST_EDGE = 2             # edges before this one are not used: the line's first edges start static
LINE_MARGIN_PS = 3.0       # a band whose forced ends bracket T within this gets its four-point cubic
START_RATIO = 0.40         # start-up ratio a cycle used to decide which bands hold T before `ref` is
                           # read (0.33 to 0.41 measured; with edges 2 and 3 a ratio off by 0.05 moves D
                           # by under 0.1 ps); the final D of every line uses the ratio `ref` measures
REF_CYCLES = 13            # cycles of the reference run
REF_STEP_CYCLE = 7         # the stepped line's vctrl moves at the start of this cycle (after its edge)
REF_STEP_V = 0.010         # V, that step (small: KD x 10 mV is about 5 ps)
REF_BAND = 2               # the reference run's band (the bias's pole does not depend on it)
DET_SKEWS_PS = ((-20.0, -2.0, 0.0, 1.0, 2.0, 6.0),   # skews of fb after ref at the detector, two decks
                (-6.0, -1.0, 0.5, 1.5, 3.0, 20.0))  # of six copies (with eleven the pfd's nodes found no
                                                    # starting point at ff); 20 ps is the input step's
                                                    # kick, 0 to 3 the loop's tail from about 1.5 ps to lock
DET_NEAR_PS = 1.5          # the near-lock gain kpdn: skews within this of e_off (the loop's tail runs from
                           # about 1.5 ps to lock; the kick is 20 ps)
DET_KNEE_MAX_PS = 5.0      # the knee is searched from DET_NEAR_PS to this, in steps of DET_KNEE_STEP_PS
DET_KNEE_STEP_PS = 0.05
DET_LEAD_CYCLES = 3        # first cycles with fb 50 ps early (D < T when armed: edges pair right)
DET_CYCLES = 7             # cycles of the detector run; charge read over the last DET_READ
DET_READ = 3
DET_STEP = 0.5e-12         # s, largest step of the detector run (ideal 20 ps edges). The net charge is
                           # the difference of up and down charges about ten times larger: at 2 ps (T/200)
                           # it moved by up to 20 aC (0.35 ps of skew) between decks whose copies differ,
                           # and its slope near lock read 59 to 85 aC/ps in one deck and 31 to 52 in another
                           # (ff, 0.346 V); at 0.5 ps two such decks lie on one line, 56.4 aC/ps, within
                           # 0.1 aC
DTC_TRIMS = (0, 32, 63)
DTC_STEP = 1e-12           # s, the DTC run's step: 2.5 ps (T/200 at 2.0 GHz) stopped its drivers
                           # ("timestep too small"); benches/dtc.sp runs at 0.5 ps. The line decks keep
                           # T/200 (pohtap.loop's step): at 3 ps (T/133 at 2.5 GHz) D moved by 0.1 to
                           # 0.3 ps for a fifth of the time saved, and at 4 ps (T/100) a stage stopped
                           # the solver ("timestep too small")
SAMPLER_SKEWS_PS = tuple(np.arange(-20.0, 20.01, 2.5))   # data edge this long before the clock edge
FORCE_SETTLE_NS = 10.0     # ns of the forced-point settling run: the fast point's follower slews, then
                           # settles, within 2 mV by 2.1 to 3.8 ns after the slow point (benches/cp.sp)
FORCE_SETTLED_V = 2e-3     # V: vctrl counts as at the forced point within this


class FitError(RuntimeError):
    """A fit that cannot be made from its simulation (missing edges, no crossing, too few points)."""


class NoBalance(FitError):
    """The detector and pump's net charge a cycle keeps one sign over every skew of the fit: the loop
    has no balance point within them, so it rests further from D = T than the widest skew."""

    def __init__(self, skew, q):
        self.lo, self.hi = float(np.min(skew)), float(np.max(skew))
        self.sign = "positive" if np.all(np.asarray(q) > 0) else "negative"
        # positive charge pushes the balance below the least skew, negative above the greatest
        self.beyond = -self.lo if self.sign == "positive" else self.hi
        super().__init__(f"net charge {np.round(np.asarray(q) * 1e18, 1).tolist()} aC is {self.sign} at "
                         f"every skew from {self.lo * 1e12:+g} to {self.hi * 1e12:+g} ps: no balance point")


def fitline(text: str) -> str:
    """A fit result for the bench's log: "fit: ...", never `name = number` (signoff reads that)."""
    return "fit: " + text.replace(" = ", ": ")


# ------------------------------------------------------------------------------------------------
# pure fits (tested in tests/test_fit.py)

def compliance(v, iup, idn, vmid: float = VMID, tol: float = COMPLIANCE) -> tuple[float, float]:
    """The widest range around vmid over which both currents stay within tol of their values at
    vmid (interpolated at each end). FitError if vmid is outside the sweep or a current is not
    positive there."""
    v, iup, idn = (np.asarray(x, dtype=float) for x in (v, iup, idn))
    if v.ndim != 1 or v.size < 3 or np.any(np.diff(v) <= 0):
        raise FitError("pump sweep: voltages must be increasing, at least three")
    if not v[0] <= vmid <= v[-1]:
        raise FitError(f"pump sweep {v[0]:.3f}..{v[-1]:.3f} V does not hold mid-range {vmid} V")
    u0, d0 = np.interp(vmid, v, iup), np.interp(vmid, v, idn)
    if u0 <= 0 or d0 <= 0:
        raise FitError(f"pump currents at mid-range are not positive ({u0:.3g}, {d0:.3g} A)")
    dev = np.maximum(np.abs(iup / u0 - 1), np.abs(idn / d0 - 1)) - tol   # <= 0 inside
    k = int(np.searchsorted(v, vmid))
    ends = []
    for idx in (range(k - 1, -1, -1), range(k, v.size)):
        inside_v, inside_d = vmid, -tol
        end = None
        for i in idx:
            if dev[i] > 0:
                # interpolate the crossing between the last inside point and this one
                end = inside_v + (v[i] - inside_v) * (0 - inside_d) / (dev[i] - inside_d)
                break
            inside_v, inside_d = v[i], dev[i]
        if end is None:
            raise FitError("a pump current stays within the compliance band to the sweep's end: "
                           "sweep wider")
        ends.append(end)
    return float(ends[0]), float(ends[1])


def settle_fit(d, r: float, n=None) -> float:
    """Final value of a sequence that settles geometrically with a known ratio r a step:
    d(n) = d_inf + a r^n (n = 0, 1, ... unless given), least squares for d_inf and a. FitError for
    fewer than two points."""
    d = np.asarray(d, dtype=float)
    if d.size < 2:
        raise FitError(f"settling fit needs two points at least (got {d.size})")
    if not 0 < r < 1:
        raise FitError(f"settling ratio {r} is not in (0, 1)")
    n = np.arange(d.size) if n is None else np.asarray(n, dtype=float)
    if n.size != d.size:
        raise FitError("settling fit: one index for each point")
    a = np.c_[np.ones(d.size), r ** n]
    return float(np.linalg.lstsq(a, d, rcond=None)[0][0])


def settle_ratio(d) -> tuple[float, float]:
    """Ratio r a step and final value of d(n) = d_inf + a r^n (least squares over r in (0.3, 0.97),
    d_inf and a); needs five points at least."""
    d = np.asarray(d, dtype=float)
    if d.size < 5:
        raise FitError(f"settling ratio needs five points at least (got {d.size})")
    n = np.arange(d.size)

    def resid(r):
        a = np.c_[np.ones(d.size), r ** n]
        p = np.linalg.lstsq(a, d, rcond=None)[0]
        return float(np.sum((a @ p - d) ** 2))
    grid = np.linspace(0.3, 0.97, 135)
    r0 = grid[int(np.argmin([resid(r) for r in grid]))]
    fine = np.linspace(max(0.3, r0 - 0.01), min(0.97, r0 + 0.01), 81)
    r = float(fine[int(np.argmin([resid(x) for x in fine]))])
    return r, settle_fit(d, r)


def line_delay(n, d, r: float, first: int = FIRST_EDGE) -> float:
    """A line's settled D from its edges (index n, delay d) with the start-up ratio r: settle_fit over
    the edges from `first` on; where fewer than two are there (edges lost at the run's end, D near
    2 T), over the edges from 1 on; NaN where even that leaves fewer than two (edge 0 starts static
    and is never used)."""
    n, d = np.asarray(n, dtype=float), np.asarray(d, dtype=float)
    for lo in (first, 1):
        use = n >= lo
        if use.sum() >= 2:
            return settle_fit(d[use], r, n[use])
    return float("nan")


def fill_bands(d) -> tuple[np.ndarray, list[tuple[int, int]]]:
    """D at the forced ends, d[band, end], with unreadable points (NaN: a line that loses its pulses
    where D nears 2 T, in the slowest bands) filled by the straight line over bands through the two
    nearest readable bands at that end (the band steps are about even); at an end where fewer than
    two bands are readable, from the band's other end scaled by the ratio of the two ends in the
    nearest band readable at both. Returns the filled array and the (band, end) filled. FitError
    where neither gives a value."""
    d = np.array(d, dtype=float)
    filled = []
    src = d.copy()
    for j in range(d.shape[1]):
        ok = np.nonzero(np.isfinite(src[:, j]))[0]
        if ok.size < 2:
            continue
        for b in np.nonzero(~np.isfinite(src[:, j]))[0]:
            near = ok[np.argsort(np.abs(ok - b), kind="stable")[:2]]
            b0, b1 = sorted(int(x) for x in near)
            d[b, j] = src[b0, j] + (src[b1, j] - src[b0, j]) * (b - b0) / (b1 - b0)
            filled.append((int(b), j))
    both = np.nonzero(np.all(np.isfinite(src), axis=1))[0]
    for b, j in zip(*np.nonzero(~np.isfinite(d))):
        k = 1 - j if d.shape[1] == 2 else None
        if k is None or not np.isfinite(d[b, k]) or both.size == 0:
            raise FitError(f"band {b}, forced end {j}: unreadable, and no band beside it to fill it from")
        bb = int(both[np.argmin(np.abs(both - b))])
        d[b, j] = d[b, k] * src[bb, j] / src[bb, k]
        filled.append((int(b), int(j)))
    return d, filled


def logic_band(dfast, dslow, T: float) -> int | None:
    """The band the logic keeps (rtl/seq.sv: bisection over bands 0..7 from band 4): at V_fast a band
    with D >= T is too slow (a faster band, hi = band - 1), else at V_slow one with D <= T is too fast
    (a slower band, lo = band + 1), else it is kept. None when the search ends with no band (the
    logic retries). dfast[b], dslow[b]: D at the forced ends; NaN (unreadable) reads as too slow at
    V_fast and too fast at V_slow, as a lost edge would."""
    lo, hi, band = 0, 7, 4
    while True:
        if not dfast[band] < T:                 # too slow at V_fast
            if band == lo:
                return None
            hi, band = band - 1, (lo + band) // 2
        elif dslow[band] > T:                   # D(V_fast) < T < D(V_slow): kept
            return band
        elif band == hi:
            return None
        else:                                   # too fast at V_slow
            lo, band = band + 1, (band + 1 + hi + 1) // 2


def line_poly(v, d, vm: float, deg: int = 3) -> np.ndarray:
    """Coefficients a0..a3 (a0 + a1 x + a2 x^2 + a3 x^3, x = v - vm) through the readable points;
    the degree drops to the points there are, less one. FitError with fewer than two."""
    v, d = np.asarray(v, dtype=float), np.asarray(d, dtype=float)
    ok = np.isfinite(d)
    if ok.sum() < 2:
        raise FitError(f"line tuning: {int(ok.sum())} readable point(s), two needed")
    k = min(deg, int(ok.sum()) - 1)
    c = np.polynomial.polynomial.polyfit(v[ok] - vm, d[ok], k)
    out = np.zeros(4)
    out[:k + 1] = c
    return out


def poly_eval(a, v, vm: float):
    x = np.asarray(v, dtype=float) - vm
    return a[0] + x * (a[1] + x * (a[2] + x * a[3]))


def poly_slope(a, v, vm: float):
    x = np.asarray(v, dtype=float) - vm
    return a[1] + x * (2 * a[2] + 3 * x * a[3])


def pole_fit(t, y) -> tuple[float, float]:
    """First-order step response y(t) = y_inf (1 - exp(-t/tau)), t from the step: (y_inf, tau).
    FitError unless it rises (or falls) monotonically enough to fit."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.size < 3:
        raise FitError(f"pole fit needs three points at least (got {t.size})")
    scale = float(np.max(np.abs(y)))
    if scale == 0:
        raise FitError("pole fit: no response")
    tn = t / float(np.max(t))

    def res(p):
        return p[0] * (1 - np.exp(-tn / p[1])) - y / scale
    sol = least_squares(res, [y[-1] / scale, 0.3], bounds=([-10, 1e-3], [10, 10]))
    if not sol.success:
        raise FitError(f"pole fit did not converge: {sol.message}")
    return float(sol.x[0] * scale), float(sol.x[1] * np.max(t))


def zero_charge(skew, q) -> tuple[float, float]:
    """Straight line q = g (skew - e_off) through the net charge a cycle at each skew: (e_off, g)."""
    skew, q = np.asarray(skew, dtype=float), np.asarray(q, dtype=float)
    if skew.size < 2:
        raise FitError("zero-charge fit needs two skews at least")
    g, q0 = np.polyfit(skew, q, 1)
    if g <= 0:
        raise FitError(f"net charge does not rise with skew (slope {g:.3g} C/s): no detector gain")
    return float(-q0 / g), float(g)


def charge_law(skew, q, icp: float, near: float = DET_NEAR_PS * 1e-12,
               knee_max: float = DET_KNEE_MAX_PS * 1e-12, step: float = DET_KNEE_STEP_PS * 1e-12) -> dict:
    """The detector and pump's charge a cycle against skew, as model/pump.va's law:
    q = icp h(x), x = skew - e_off, h(x) = kpd x + (kpdn - kpd) min(max(x, -eknee), eknee).
    e_off and kpdn: the straight line (zero_charge) through the skews within `near` of the zero
    crossing (interpolated between the two skews around it): the range of the loop's tail. kpd and
    eknee: least squares over every skew with e_off and kpdn held, eknee on a grid of `step` from
    `near` to knee_max (kpd linear for each). Returns e_off (s), kpdn, kpd (1), eknee (s) and the
    rms residual (C). NoBalance where the charge keeps one sign at every skew; FitError for no single
    rising zero crossing, fewer than three skews near it,
    none beyond knee_max, or a slope that is not positive."""
    skew, q = np.asarray(skew, dtype=float), np.asarray(q, dtype=float)
    order = np.argsort(skew)
    skew, q = skew[order], q[order]
    if skew.size < 4 or icp <= 0:
        raise FitError("charge law: four skews at least and a positive pump current needed")
    if np.all(q > 0) or np.all(q < 0):
        raise NoBalance(skew, q)
    up = np.nonzero((q[:-1] < 0) & (q[1:] >= 0))[0]
    if up.size != 1 or np.any(q[:up[0]] >= 0) or np.any(q[up[0] + 1:] < 0):
        raise FitError(f"net charge {np.round(q * 1e18, 1).tolist()} aC does not cross zero once, "
                       "rising with skew")
    i = int(up[0])
    e0 = skew[i] - q[i] * (skew[i + 1] - skew[i]) / (q[i + 1] - q[i])
    close = np.abs(skew - e0) <= near
    if close.sum() < 3:
        raise FitError(f"charge law: {int(close.sum())} skew(s) within {near * 1e12:g} ps of the zero "
                       "crossing, three needed")
    eoff, gq = zero_charge(skew[close], q[close])
    kpdn = gq / icp
    x, h = skew - eoff, q / icp
    if not np.any(np.abs(x) > knee_max):
        raise FitError(f"charge law: no skew beyond {knee_max * 1e12:g} ps of e_off: the large-error "
                       "gain is not measured")
    best = None
    for ek in np.arange(near, knee_max + 0.5 * step, step):
        clip = np.clip(x, -ek, ek)
        a, y = x - clip, h - kpdn * clip            # beyond the knee: h - kpdn clip = kpd (x - clip)
        kpd = float(a @ y) / float(a @ a)
        res = float(np.sum((kpd * a - y) ** 2))
        if best is None or res < best[0]:
            best = (res, kpd, float(ek))
    res, kpd, ek = best
    if kpd <= 0:
        raise FitError(f"charge law: the gain beyond the knee is not positive ({kpd:.3g})")
    return {"eoff": float(eoff), "kpdn": float(kpdn), "kpd": kpd, "eknee": ek,
            "rms": float(icp * np.sqrt(res / skew.size))}


def charge_h(x, kpdn: float, kpd: float, eknee: float):
    """model/pump.va's on-time a cycle h(x) (same units as x) for x = skew - e_off."""
    x = np.asarray(x, dtype=float)
    return kpd * x + (kpdn - kpd) * np.clip(x, -eknee, eknee)


def trim_fit(trims, fs) -> np.ndarray:
    """1/FS as a polynomial in the trim code (the ramp current is about linear in it): c0, c1, c2
    with 1/FS = c0 + c1 t + c2 t^2 (FS in ps), through the points given (at most a quadratic)."""
    trims, fs = np.asarray(trims, dtype=float), np.asarray(fs, dtype=float)
    if trims.size < 2 or np.any(fs <= 0):
        raise FitError("trim fit needs two positive full scales at least")
    k = min(2, trims.size - 1)
    c = np.polynomial.polynomial.polyfit(trims, 1.0 / fs, k)
    out = np.zeros(3)
    out[:k + 1] = c
    return out


def flip_skew(skew, q) -> float:
    """The skew at which a sampled bit goes from 0 (data too late) to 1 (data early enough),
    skews increasing with q read as 0/1: midway between the last 0 and the first 1 after it.
    FitError when q does not flip once (0s then 1s)."""
    skew, q = np.asarray(skew, dtype=float), np.asarray(q, dtype=int)
    if np.any(np.diff(skew) <= 0):
        raise FitError("sampler skews must increase")
    changes = np.nonzero(np.diff(q) != 0)[0]
    if changes.size != 1 or q[0] != 0 or q[-1] != 1:
        raise FitError(f"sampled bits {q.tolist()} do not flip once from 0 to 1 over the skews")
    i = int(changes[0])
    return float(0.5 * (skew[i] + skew[i + 1]))


def header_param(name: str, header: str | None = None) -> float:
    """A .param of the corner's model header ($SIGNOFF_HEADER), e.g. cscale."""
    path = Path(header or os.environ.get("SIGNOFF_HEADER", ""))
    if not path.is_file():
        raise FitError(f"model header {path} does not exist (SIGNOFF_HEADER)")
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", path.read_text(), re.M | re.I)
    if not m:
        raise FitError(f"model header {path} sets no .param {name}")
    return float(m.group(1))


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def cell_cap(cell: str, name: str, netlist: str | None = None) -> float:
    """The nominal value (F, before cscale) of capacitor `name` in subcircuit `cell` of the cells'
    netlist ($SIGNOFF_NETLIST and the files it includes), as written '0.6p*cscale'."""
    top = Path(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
    if not top.is_file():
        raise FitError(f"netlist {top} does not exist (SIGNOFF_NETLIST)")
    files = [top] + [Path(m) for m in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', top.read_text(),
                                                 re.M | re.I)]
    for path in files:
        text = path.read_text() if path.is_file() else ""
        body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            continue
        m = re.search(rf"^{name}\s+\S+\s+\S+\s+'?([0-9.]+)(meg|[fpnumkg])?\*cscale'?",
                      body.group(0), re.M | re.I)
        if not m:
            raise FitError(f"subcircuit {cell} in {path} has no capacitor {name} written value*cscale")
        return float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)
    raise FitError(f"no subcircuit {cell} in {top} or the files it includes")


# ------------------------------------------------------------------------------------------------
# simulations

def _bits(band: int) -> str:
    return " ".join("vdd" if (band >> k) & 1 else "0" for k in range(3))


def run_dc(deck: str, folder: Path, name: str, vectors: list[str]) -> dict[str, np.ndarray]:
    """One DC sweep in its own folder (runner.run takes transients only): the same checks, exit code,
    log, every vector present."""
    folder.mkdir(parents=True, exist_ok=True)
    sp, raw, log = (folder / f"{name}{ext}" for ext in (".sp", ".raw", ".log"))
    for stale in (raw, log):
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(runner.spiceinit())
    sp.write_text(deck.rstrip() + f"\n.control\nset filetype=binary\nrun\nwrite {raw.name} "
                  f"{' '.join(vectors)}\n.endc\n.end\n")
    proc = subprocess.run(["ngspice", "-b", sp.name, "-o", log.name], cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if proc.returncode != 0:
        raise runner.RunError(f"ngspice exited {proc.returncode} on {sp}")
    runner.check_log(text, str(log))
    try:
        data = read_raw(raw)
    except RawFileError as exc:
        raise runner.RunError(str(exc)) from exc
    out = {}
    for vec in vectors:
        if vec.lower() not in data:
            raise runner.RunError(f"{raw} lacks {vec}")
        out[vec] = data[vec.lower()]
    out["sweep"] = data["v(v-sweep)"]
    return out


def sim_pump(c) -> dict:
    """Up and down currents over vctrl (each branch alone), each pump with its own bias cell; and the trip
    points of the pump's compliance comparators: vtrip_lo where vlo falls, vtrip_hi where vhi rises as vctrl
    rises (vdd/2 crossings, interpolated; the mean of the two pumps, which must agree within 2 mV).
    The sweep runs at a quarter of PUMP_STEP: a comparator's output passes vdd/2 over a few millivolts.
    FitError unless each comparator's output crosses vdd/2 exactly once in each pump's sweep."""
    step = PUMP_STEP / 4
    agree = 2e-3           # V: the up-alone and down-alone pumps' comparators trip together (0.01 mV at tt)
    body = f"""* pump currents over vctrl, the bias cell's ibn as reference; the compliance comparators' outputs
Vdd vdd 0 {{vdd}}
Vbc vbc 0 {VMID}
xbu vbc ibnu vbnu vbpu vdd 0 bias
xbd vbc ibnd vbnd vbpd vdd 0 bias
* up alone: up high (its dummy off), upb low; dn alone: dn high, dnb low; no point forced
xpu vdd 0 0 vdd vdd 0 0 0 0 ibnu vcu vlou vhiu vdd 0 cp
xpd 0 vdd vdd 0 vdd 0 0 0 0 ibnd vcd vlod vhid vdd 0 cp
Vc vc 0 {VMID}
Vmu vc vcu 0
Vmd vc vcd 0
* nodes between off devices at -40 C: 10 Gohm to ground (as benches/cp.sp)
.option rshunt=1e10
.dc Vc 0 {{vdd}} {step:.6g}
"""
    outs = ["v(vlou)", "v(vhiu)", "v(vlod)", "v(vhid)"]
    r = run_dc(runner.build_deck(body), c.folder / "fit_pump", "run", ["i(vmu)", "i(vmd)"] + outs)
    v = r["sweep"]
    trips = {}
    for name, rising in (("lo", False), ("hi", True)):
        at = []
        for pump in ("u", "d"):
            y = r[f"v(v{name}{pump})"]
            both = edges.crossings(v, y, c.vdd / 2, True).size + edges.crossings(v, y, c.vdd / 2, False).size
            if both != 1:
                raise FitError(f"pump sweep ({'up' if pump == 'u' else 'down'} alone): v{name} crosses vdd/2 "
                               f"{both} times over 0..vdd, once expected")
            at.append(float(edges.crossings(v, y, c.vdd / 2, rising)[0]))
        if abs(at[0] - at[1]) > agree:
            raise FitError(f"v{name} trips at {at[0]:.4f} V (up alone) and {at[1]:.4f} V (down alone): the two "
                           f"pumps' comparators differ by more than {agree * 1e3:g} mV")
        trips[f"vtrip_{name}"] = 0.5 * (at[0] + at[1])
    return {"v": v, "iup": -r["i(vmu)"], "idn": r["i(vmd)"], **trips}


def sim_force(c) -> dict:
    """V_fast, V_slow (pohtap.loop.forced_points), the inner points V_ifast and V_islow (second review of
    the plan, case 6: the pump cell with fifast, then fislow, held high) and the force switches' resistance:
    the pump off and vctrl free on the loop capacitor, forced slow, then fast from 100 ps."""
    fp = loop.forced_points(c)
    inner = f"""* inner forced points of the pump
Vdd vdd 0 {{vdd}}
xb1 vif ibn1 vbn1 vbp1 vdd 0 bias
xf 0 vdd 0 vdd 0 0 0 vdd 0 ibn1 vif vlo1 vhi1 vdd 0 cp
xb2 vis ibn2 vbn2 vbp2 vdd 0 bias
xs 0 vdd 0 vdd 0 0 0 0 vdd ibn2 vis vlo2 vhi2 vdd 0 cp
* the pump's off branches have nodes that only leakage defines, too little at -40 C for the solver
.option rshunt=1e10
.tran {c.step:.4g} 20p
"""
    vi = runner.run(runner.build_deck(inner), c.folder / "fit_inner", vectors=["v(vif)", "v(vis)"], tstop=20e-12)
    vif, vis = float(vi["v(vif)"][0]), float(vi["v(vis)"][0])
    if not fp["vs"] < vis < vif < fp["vf"]:
        raise FitError(f"forced points out of order: V_slow {fp['vs']:.4f}, V_islow {vis:.4f}, V_ifast "
                       f"{vif:.4f}, V_fast {fp['vf']:.4f} V")
    t1 = 100e-12
    tstop = FORCE_SETTLE_NS * 1e-9
    body = f"""* forced-point settling: fslow, then ffast from {t1 * 1e12:.0f} ps
Vdd vdd 0 {{vdd}}
xb vc ibn vbn vbp vdd 0 bias
Vff ff 0 pwl(0 0 {t1:.4g} 0 {t1 + 10e-12:.4g} {{vdd}})
Vfs fs 0 pwl(0 {{vdd}} {t1 - 10e-12:.4g} {{vdd}} {t1:.4g} 0)
xp 0 vdd 0 vdd 0 ff fs 0 0 ibn vc vlo vhi vdd 0 cp
.option method=trap rshunt=1e10
.tran 2p {tstop:.6g} 0 2p
"""
    r = runner.run(runner.build_deck(body), c.folder / "fit_force", vectors=["v(vc)"], tstop=tstop)
    tau = force_tau(r["time"], r["v(vc)"], t1 + 10e-12, fp["vf"])
    return {"vf": fp["vf"], "vs": fp["vs"], "vif": vif, "vis": vis, "tau_force": tau}


def force_tau(t, v, t0: float, vf: float) -> float:
    """The model's force switch is one RC: the tau that brings it within FORCE_SETTLED_V of the forced
    point when the transistors get there (the follower slews first, so no single pole fits the whole
    curve), tau = t_settled / ln(|step| / FORCE_SETTLED_V). FitError unless the run ends settled at vf."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    m = t >= t0
    t, v = t[m] - t0, v[m]
    if t.size < 3:
        raise FitError("forced-point run: too few points after the switch")
    if abs(v[-1] - vf) > FORCE_SETTLED_V:
        raise FitError(f"forced-point run ends at {v[-1]:.4f} V, not at V_fast {vf:.4f} V")
    step = abs(vf - v[0])
    if step <= 2 * FORCE_SETTLED_V:
        raise FitError(f"forced-point run: a step of {step * 1e3:.1f} mV is too small to time")
    out = np.nonzero(np.abs(v - vf) > FORCE_SETTLED_V)[0]
    t_settled = float(t[out[-1] + 1]) if out.size and out[-1] + 1 < t.size else float(t[0])
    return t_settled / np.log(step / FORCE_SETTLED_V)


def input_edge(c, n: int) -> float:
    """Time of input edge n at vdd/2 (pohtap.loop's sources: first edge at T/4, 30 ps rise)."""
    return c.T / 4 + n * c.T + 15e-12


def _line_body(c, cfg: list[tuple[int, str]], ncyc: int, title: str) -> tuple[str, list[str], float]:
    """Lines (receiver, bias, line) side by side: cfg = [(band, vctrl source value)]."""
    lines, vecs = [], []
    for j, (band, vsrc) in enumerate(cfg):
        taps = " ".join(f"l{j}_p{k}" for k in range(9))
        lines += [f"Vc{j} vc{j} 0 {vsrc}",
                  f"xb{j} vc{j} ibn{j} vbn{j} vbp{j} vdd 0 bias",
                  f"xrx{j} ckp ckn ck{j} vdd 0 rx",
                  f"xl{j} ck{j} vbn{j} vbp{j} {_bits(band)} {taps} vdd 0 vcdl"]
        vecs += [f"v(l{j}_p{k})" for k in range(9)]
    tstop = ncyc * c.T
    body = f"""* {title}
.include {SPICE / 'vcdl.spice'}
Vdd vdd 0 {{vdd}}
{loop._input_sources(c)}{chr(10).join(lines)}
.option method=trap rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    return body, vecs, tstop


def edge_delays(t, taps: list[np.ndarray], T: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(index, launch time, D) of every P0 edge whose edge reaches P8, followed tap by tap (each hop
    shorter than T/2). An edge that does not make it (the first edges of a line started static,
    a pulse lost, the run's end) is left out; index counts P0 edges from the first."""
    ns, t0s, ds = [], [], []
    for n, t0 in enumerate(taps[0]):
        d = edges.follow(taps, t0, T)
        if d is not None:
            ns.append(n)
            t0s.append(t0)
            ds.append(d)
    return np.array(ns, dtype=int), np.array(t0s), np.array(ds)


def _line_edges(c, v, nlines: int) -> list[tuple[np.ndarray, np.ndarray]]:
    t = v["time"]
    out = []
    for j in range(nlines):
        taps = [edges.crossings(t, v[f"v(l{j}_p{k})"], c.vdd / 2) for k in range(9)]
        out.append(edge_delays(t, taps, c.T))
    return out


def sim_line_band(c, band: int, vs: list[float], name: str) -> list[tuple[np.ndarray, np.ndarray]]:
    """(edge index, D) of every edge of the line in one band at each control voltage (folder name)."""
    body, vecs, tstop = _line_body(c, [(band, f"{v:.6g}") for v in vs], LINE_CYCLES,
                                   f"tuning of band {band} at {len(vs)} control voltages")
    r = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=tstop)
    return [(n, d) for n, _, d in _line_edges(c, r, len(vs))]


def sim_reference(c, v0: float) -> dict:
    """Two lines alike in REF_BAND at v0; the second's vctrl steps by REF_STEP_V early in cycle
    REF_STEP_CYCLE. Returns the start-up ratio, and the bias's pole from D_step - D_still."""
    ts = input_edge(c, REF_STEP_CYCLE) + 20e-12
    step = f"pwl(0 {v0:.6g} {ts:.6g} {v0:.6g} {ts + 20e-12:.6g} {v0 + REF_STEP_V:.6g})"
    body, vecs, tstop = _line_body(c, [(REF_BAND, f"{v0:.6g}"), (REF_BAND, step)], REF_CYCLES,
                                   "reference: start-up and the bias's pole")
    r = runner.run(runner.build_deck(body), c.folder / "fit_ref", vectors=vecs, tstop=tstop)
    (n0, l0, d0), (n1, l1, d1) = _line_edges(c, r, 2)
    use = (n0 >= FIRST_EDGE) & (n0 < REF_STEP_CYCLE)
    if np.any(np.diff(n0[use]) != 1) or use.sum() < 5:
        raise FitError(f"reference line: {int(use.sum())} consecutive edges before the step, five needed")
    ratio, dinf = settle_ratio(d0[use])
    both = np.intersect1d(n0, n1)
    d0, d1, l1 = d0[np.isin(n0, both)], d1[np.isin(n1, both)], l1[np.isin(n1, both)]
    diff = d1 - d0
    mid = l1 + 0.5 * d1                    # the edge's mid-passage: when it samples the line
    after = mid > ts
    if after.sum() < 4:
        raise FitError("reference line: too few edges after the step")
    dinf_step, tau = pole_fit(mid[after] - ts, diff[after])
    return {"ratio": ratio, "d_still": dinf, "tau_b": tau, "kd_ref": -dinf_step / REF_STEP_V,
            "d0": d0, "d1": d1}


def sim_detector(c, vhold: float, skews=DET_SKEWS_PS, name: str = "fit_detector") -> dict:
    """Net charge a cycle into vctrl (held) from detector + pump with ideal ref / fb edges (20 ps,
    as a tap buffer's) at each skew (ps; one detector, bias and pump copy a skew), arm high from
    cycle 1.5; fb leads by 50 ps for the first DET_LEAD_CYCLES cycles so that the edges pair as in
    the loop. Returns the skews (s) and the charge a cycle at each (C)."""
    T = c.T
    lines, vecs = [], []
    t_edge = [200e-12 + n * T for n in range(DET_CYCLES + 1)]
    for j, s in enumerate(skews):
        pts = ["0", "0"]
        for n, te in enumerate(t_edge):
            off = (-50.0 if n < DET_LEAD_CYCLES else s) * 1e-12
            a = te + off
            pts += [f"{a - 10e-12:.6g}", "0", f"{a + 10e-12:.6g}", "{vdd}",
                    f"{a + T / 2 - 10e-12:.6g}", "{vdd}", f"{a + T / 2 + 10e-12:.6g}", "0"]
        lines += [f"Vfb{j} fb{j} 0 pwl({' '.join(pts)})",
                  f"xd{j} ref fb{j} arm up{j} upb{j} dn{j} dnb{j} vdd 0 pfd",
                  f"xb{j} vh{j} ibn{j} vbn{j} vbp{j} vdd 0 bias",
                  f"xp{j} up{j} upb{j} dn{j} dnb{j} vdd 0 0 0 0 ibn{j} vh{j} vlo{j} vhi{j} vdd 0 cp",
                  f"Vh{j} vh{j} 0 {vhold:.6g}"]
        vecs.append(f"i(vh{j})")
    tstop = 200e-12 + (DET_CYCLES + 0.4) * T
    t_arm = 200e-12 + 1.5 * T
    body = f"""* detector and pump: net charge a cycle against the skew of fb after ref
Vdd vdd 0 {{vdd}}
Vref ref 0 pulse(0 {{vdd}} 190p 20p 20p {T / 2 - 20e-12:.6g} {T:.6g})
Varm arm 0 pwl(0 0 {t_arm - 10e-12:.6g} 0 {t_arm + 10e-12:.6g} {{vdd}})
{chr(10).join(lines)}
.option method=trap rshunt=1e10
.tran {min(c.step, DET_STEP):.4g} {tstop:.6g} 0 {min(c.step, DET_STEP):.4g}
"""
    r = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=tstop)
    t = r["time"]
    ta = 200e-12 + (DET_CYCLES - DET_READ - 0.4) * T
    tb = ta + DET_READ * T
    q = []
    for vec in vecs:
        i = r[vec]                       # through the holding source, + to -: the pump's current
        m = (t >= ta) & (t <= tb)
        q.append(np.trapezoid(i[m], t[m]) / DET_READ)
    return {"skew": np.array(skews, dtype=float) * 1e-12, "q": np.array(q)}


def sim_dtc(c, band: int, vbias: float) -> dict:
    """DTC delays (in rising to out rising) at codes 0 and 31 + dcal for each trim in DTC_TRIMS,
    in the given band (the one the logic keeps), vbn from the bias cell at the lock point; timing as
    benches/dtc.sp (preset on P(s+5), share on P(s+6), the selected phase P(s); the second ramp is
    read). A delay whose output edge does not come within T/2 (the ramp does not fire before the
    next preset) is NaN, its name in "lost"."""
    T = c.T
    cfgs = []
    for tr in DTC_TRIMS:
        cfgs += [(f"t{tr}c0", 0, 0, tr), (f"t{tr}cal", 31, 1, tr)]
    lines, vecs = [], []
    for name, code, dcal, tr in cfgs:
        d = " ".join("hi" if (code >> k) & 1 else "0" for k in range(5))
        tb = " ".join("hi" if (tr >> k) & 1 else "0" for k in range(6))
        lines += [f"Xdi{name} p0 in{name} vdd 0 bdrv",
                  f"X{name} in{name} tpre tsh {d} {'hi' if dcal else '0'} {tb} vbn {_bits(band)} "
                  f"out{name} vdd 0 dtc",
                  f"Nlp{name} ld{name} out{name} vdd vdd pmos_lvt l=21n nfin=2 nf=1",
                  f"Nln{name} ld{name} out{name} 0 0 nmos_lvt l=21n nfin=2 nf=1"]
        vecs += [f"v(in{name})", f"v(out{name})"]
    tstop = 11 * T / 8 + T / 2
    body = f"""* DTC full scale against trim: codes 0 and 31 + dcal at trims {', '.join(map(str, DTC_TRIMS))}
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vp5 p5 0 pulse({{vdd}} 0 {T / 2:.6g} 10p 10p {T / 2 - 10e-12:.6g} {T:.6g})
Vp6 p6 0 pulse(0 {{vdd}} {T / 8:.6g} 10p 10p {T / 2 - 10e-12:.6g} {T:.6g})
Vp0 p0 0 pulse(0 {{vdd}} {3 * T / 8:.6g} 10p 10p {T / 2 - 10e-12:.6g} {T:.6g})
.subckt bdrv a y vdd vss
* driver of in: two inverters, the second about a selector's output stage (as benches/dtc.sp)
N1 m a vss vss nmos_lvt l=21n nfin=2 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=2 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=4 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=4 nf=1
.ends
.subckt bdrvx a y vdd vss
* shared driver of tpre and tsh
N1 m a vss vss nmos_lvt l=21n nfin=6 nf=1
N2 m a vdd vdd pmos_lvt l=21n nfin=6 nf=1
N3 y m vss vss nmos_lvt l=21n nfin=24 nf=1
N4 y m vdd vdd pmos_lvt l=21n nfin=24 nf=1
.ends
Xdp5 p5 tpre vdd 0 bdrvx
Xdp6 p6 tsh vdd 0 bdrvx
Vc vc 0 {vbias:.6g}
xb vc ibn vbn vbp vdd 0 bias
{chr(10).join(lines)}
.option method=trap rshunt=1e9
.tran {{step}} {tstop:.6g} 0 {{step}}
"""
    step = DTC_STEP
    try:
        r = runner.run(runner.build_deck(body.replace("{step}", f"{step:.4g}")), c.folder / "fit_dtc",
                       vectors=vecs, tstop=tstop)
    except runner.RunError:
        # "timestep too small" in the drivers (seen at ff, -40 C): once more at half the step, the
        # DTC bench's own
        step = DTC_STEP / 2
        r = runner.run(runner.build_deck(body.replace("{step}", f"{step:.4g}")), c.folder / "fit_dtc2",
                       vectors=vecs, tstop=tstop)
    t = r["time"]
    delay, lost = {}, []
    for name, *_ in cfgs:
        ti = edges.crossings(t, r[f"v(in{name})"], c.vdd / 2)
        to = edges.crossings(t, r[f"v(out{name})"], c.vdd / 2)
        ti = ti[ti > T]
        if ti.size == 0:
            raise FitError(f"DTC {name}: no second input edge")
        later = to[to > ti[0]]
        if later.size == 0 or later[0] - ti[0] > T / 2:
            delay[name] = np.nan          # the ramp does not fire before the next preset
            lost.append(name)
        else:
            delay[name] = float(later[0] - ti[0])
    fs = np.array([delay[f"t{tr}cal"] - delay[f"t{tr}c0"] for tr in DTC_TRIMS])
    return {"delay": delay, "fs": fs, "trims": np.array(DTC_TRIMS, dtype=float), "lost": lost,
            "step": step}


def sim_sampler(c) -> dict:
    """tapff with its data edge (rising, then falling a cycle later) at each skew before its clock
    edge; q read T/4 after each clock edge. The flip skew of each direction."""
    T = c.T
    tc1, tc2 = 100e-12 + 2 * T, 100e-12 + 4 * T         # clock edges (50% points) that sample
    lines, vecs = [], []
    for j, s in enumerate(SAMPLER_SKEWS_PS):
        a, b = tc1 - s * 1e-12, tc2 - s * 1e-12
        lines += [f"Vd{j} d{j} 0 pwl(0 0 {a - 10e-12:.6g} 0 {a + 10e-12:.6g} {{vdd}} "
                  f"{b - 10e-12:.6g} {{vdd}} {b + 10e-12:.6g} 0)",
                  f"X{j} d{j} clk q{j} vdd 0 tapff",
                  f"Cq{j} q{j} 0 {{1f*cscale}}",
                  f".ic v(x{j}.qb)={{vdd}} v(x{j}.s3)=0"]
        vecs.append(f"v(q{j})")
    tstop = tc2 + T / 2
    body = f"""* sampler: data-to-clock skew where q flips
Vdd vdd 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} 90p 20p 20p {T / 2 - 20e-12:.6g} {T:.6g})
{chr(10).join(lines)}
.option method=trap rshunt=1e10
.tran {c.step / 2:.4g} {tstop:.6g} 0 {c.step / 2:.4g}
"""
    r = runner.run(runner.build_deck(body), c.folder / "fit_sampler", vectors=vecs, tstop=tstop)
    t = r["time"]
    rise = [int(np.interp(tc1 + T / 4, t, r[v]) > c.vdd / 2) for v in vecs]
    fall = [int(np.interp(tc2 + T / 4, t, r[v]) < c.vdd / 2) for v in vecs]
    skew = np.array(SAMPLER_SKEWS_PS) * 1e-12
    return {"rise": flip_skew(skew, rise), "fall": flip_skew(skew, fall)}


def parallel(jobs: list, workers: int = WORKERS) -> list:
    """Run (function, args) jobs on `workers` threads (each an ngspice run); results in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(f, *a) for f, a in jobs]
        return [f.result() for f in futs]


# ------------------------------------------------------------------------------------------------
# the whole fit of one corner

def lock_point(a, vm: float, target: float, v1: float, v2: float) -> float | None:
    """The control voltage in [min(v1, v2), max(v1, v2)] where the cubic a gives D = target
    (bisection; D falls with v); None if D does not bracket the target there."""
    lo, hi = min(v1, v2), max(v1, v2)
    flo, fhi = poly_eval(a, lo, vm) - target, poly_eval(a, hi, vm) - target
    if flo * fhi > 0:
        return None
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        fm = poly_eval(a, mid, vm) - target
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return 0.5 * (lo + hi)


def fit_corner(c, log=print) -> dict:
    """Every fit of this corner and fin, from the decks above. Returns the model's parameters (SI
    units, D polynomials in ps) and the fit's own figures for the log."""
    p: dict = {"corner": c.name, "fin": c.fin, "tper": c.T, "vdd": c.vdd}
    p["cloop"] = cell_cap("cp", "Cloop") * header_param("cscale")
    pump, force = parallel([(sim_pump, (c,)), (sim_force, (c,))])
    vcl, vch = compliance(pump["v"], pump["iup"], pump["idn"])
    p.update(vcl=vcl, vch=vch, vfast=force["vf"], vslow=force["vs"],
             rsw=force["tau_force"] / p["cloop"])
    inside = (pump["v"] >= vcl) & (pump["v"] <= vch)
    mism = 200 * np.abs(pump["iup"] - pump["idn"]) / (pump["iup"] + pump["idn"])
    p["pump_v"], p["pump_iup"], p["pump_idn"] = pump["v"], pump["iup"], pump["idn"]
    log(fitline(f"forced points V_fast = {p['vfast']:.4f} V, V_slow = {p['vslow']:.4f} V; force "
                f"switches r_sw = {p['rsw']:.0f} ohm (settling {force['tau_force'] * 1e9:.3f} ns)"))
    log(fitline(f"pump compliance {vcl:.4f} .. {vch:.4f} V; Icp at {VMID} V: up "
                f"{np.interp(VMID, pump['v'], pump['iup']) * 1e6:.2f} uA, down "
                f"{np.interp(VMID, pump['v'], pump['idn']) * 1e6:.2f} uA; mismatch over compliance at "
                f"most {np.max(mism[inside]):.2f} %"))
    vf, vs, tps = p["vfast"], p["vslow"], c.T * 1e12
    # the forced ends of every band: what the band search reads
    ends = parallel([(sim_line_band, (c, b, [vf, vs], f"fit_line{b}")) for b in range(8)])
    first = {b: [line_delay(n, d, START_RATIO) * 1e12 for n, d in ends[b]] for b in range(8)}
    hold = [b for b in range(8)
            if first[b][0] - LINE_MARGIN_PS < tps < first[b][1] + LINE_MARGIN_PS]
    log(fitline(f"bands that can hold T = {tps:.2f} ps between the forced points: "
                f"{', '.join(map(str, hold)) + ' (four points each)' if hold else 'none'}"))
    # the reference (start-up ratio, bias pole) and two inner points of the bands that can hold T
    vref = 0.5 * (vf + vs)
    vin = [round(vs + k * (vf - vs) / 3, 4) for k in (1, 2)]
    res = parallel([(sim_reference, (c, vref))] +
                   [(sim_line_band, (c, b, vin, f"fit_line{b}x")) for b in hold])
    ref, extra = res[0], dict(zip(hold, res[1:]))
    p["tau_b"] = ref["tau_b"]
    log(fitline(f"line start-up settles by {ref['ratio']:.3f} a cycle (reference band {REF_BAND} at "
                f"{vref:.4f} V: D {ref['d_still'] * 1e12:.2f} ps); bias pole tau_b = "
                f"{ref['tau_b'] * 1e9:.3f} ns ({REF_STEP_V * 1e3:.0f} mV step: "
                f"{ref['kd_ref'] * 1e12 * 1e-3:.1f} ps/mV)"))
    vm = 0.5 * (vcl + vch)
    p.update(line_vm=vm, line_vlo=vcl, line_vhi=vch)
    coef, dinf, vpts = {}, {}, {}
    fe, filled = fill_bands([[line_delay(n, d, ref["ratio"]) for n, d in ends[b]] for b in range(8)])
    dfast, dslow = fe[:, 0] * 1e12, fe[:, 1] * 1e12
    for b in range(8):
        pts = [(vf, fe[b, 0]), (vs, fe[b, 1])]
        if b in extra:
            pts += [(vin[0], line_delay(*extra[b][0], ref["ratio"])),
                    (vin[1], line_delay(*extra[b][1], ref["ratio"]))]
        pts.sort(key=lambda x: x[0])
        vpts[b] = np.array([v for v, _ in pts])
        dinf[b] = np.array([x for _, x in pts])
        coef[b] = line_poly(vpts[b], dinf[b] * 1e12, vm)
        shown = ", ".join("unreadable" if not np.isfinite(x) else f"{x * 1e12:.2f}" for x in dinf[b])
        note = "".join(f" (at {'V_fast' if j == 0 else 'V_slow'} the line loses its pulses: D from "
                       f"the bands beside it)" for bb, j in filled if bb == b)
        log(fitline(f"band {b}: D = {shown} ps at vctrl = "
                    f"{', '.join(f'{v:.4f}' for v in vpts[b])} V{note}; "
                    f"{'cubic' if b in extra else 'line'} a0..a3 = "
                    f"{', '.join(f'{a:.5g}' for a in coef[b])} (ps, ps/V, ps/V^2, ps/V^3) about "
                    f"{vm:.4f} V"))
    p["line_coef"], p["line_d"], p["line_vpts"] = coef, dinf, vpts
    band = logic_band(dfast, dslow, tps)
    p["logic_band"] = band
    if band is None:
        # no band brackets T: the logic's search retries and never arms. The detector and the DTC
        # are still fitted, in the band nearest to bracketing T, so that the run shows the retries.
        gap = np.nanmax(np.c_[dfast - tps, tps - dslow, np.zeros(8)], axis=1)
        band = int(np.nanargmin(gap))
        log(fitline(f"NO band brackets T = {tps:.2f} ps between the forced points (D at V_fast "
                    f"{', '.join(f'{x:.2f}' for x in dfast)} ps, bands 0..7): the logic's band search "
                    f"finds none; band {band} is nearest ({gap[band]:.2f} ps short) and is used for "
                    f"the detector and the DTC"))
    else:
        log(fitline(f"the band the logic keeps (rtl/seq.sv's bisection from band 4 on the forced "
                    f"ends): band {band}, D {dfast[band]:.2f} ps at V_fast, {dslow[band]:.2f} ps at "
                    f"V_slow"))
    vlock = lock_point(coef[band], vm, tps, vs, vf)
    if vlock is None:
        vlock = lock_point(coef[band], vm, tps, vcl, vch)
    if vlock is None:
        vlock = vf if dfast[band] > tps else vs
        log(fitline(f"band {band} does not reach D = T inside the compliance range: the detector and "
                    f"the DTC are fitted at {vlock:.4f} V"))
    kd = -poly_slope(coef[band], vlock, vm) * 1e-12          # s/V
    det_a, det_b, dtc, smp = parallel([(sim_detector, (c, vlock, DET_SKEWS_PS[0], "fit_detector")),
                                       (sim_detector, (c, vlock, DET_SKEWS_PS[1], "fit_detector2")),
                                       (sim_dtc, (c, band, vlock)), (sim_sampler, (c,))])
    skew = np.concatenate([det_a["skew"], det_b["skew"]])
    qdet = np.concatenate([det_a["q"], det_b["q"]])
    order = np.argsort(skew)
    skew, qdet = skew[order], qdet[order]
    icp_hold = 0.5 * (np.interp(vlock, pump["v"], pump["iup"]) + np.interp(vlock, pump["v"], pump["idn"]))
    law = charge_law(skew, qdet, icp_hold)
    p.update(kpd=law["kpd"], kpdn=law["kpdn"], eknee=law["eknee"], eoff=law["eoff"])
    p["det_skew"], p["det_q"] = skew, qdet
    log(fitline(f"detector and pump (at {vlock:.4f} V, Icp {icp_hold * 1e6:.2f} uA): charge a cycle "
                f"{', '.join(f'{x * 1e18:.1f}' for x in qdet)} aC at skews "
                f"{', '.join(f'{x * 1e12:g}' for x in skew)} ps"))
    log(fitline(f"detector and pump: zero net charge at skew e_off = {law['eoff'] * 1e12:+.3f} ps; "
                f"near-lock gain kpdn = {law['kpdn']:.4f} within the knee eknee = "
                f"{law['eknee'] * 1e12:.2f} ps, gain beyond it kpd = {law['kpd']:.4f}; rms misfit "
                f"{law['rms'] * 1e18:.2f} aC"))
    p["tsoff"] = -0.5 * (smp["rise"] + smp["fall"])
    log(fitline(f"sampler: q flips with data {smp['rise'] * 1e12:+.2f} ps (rising) and "
                f"{smp['fall'] * 1e12:+.2f} ps (falling) before its clock edge: sampling instant "
                f"tsoff = {p['tsoff'] * 1e12:+.2f} ps after the clock"))
    icp_lock = 0.5 * (np.interp(vlock, pump["v"], pump["iup"]) + np.interp(vlock, pump["v"], pump["idn"]))
    g = p["kpdn"] * icp_lock * kd / p["cloop"]
    p.update(band=band, vlock=vlock, kd=kd, icp_lock=icp_lock, g=g)
    log(fitline(f"lock point: band {band} at vctrl = {vlock:.4f} V (D = T = {c.T * 1e12:.2f} ps); "
                f"KD = {kd * 1e12 * 1e-3:.4f} ps/mV, Icp = {icp_lock * 1e6:.2f} uA, Cloop = "
                f"{p['cloop'] * 1e12:.3f} pF: loop gain g = kpdn Icp KD / Cloop = {g:.4f} a cycle "
                f"(time constant {1 / g:.1f} cycles)"))
    ok = np.isfinite(dtc["fs"])
    if dtc["lost"]:
        log(fitline(f"DTC in band {band}: no output edge within T/2 of its input edge at "
                    f"{', '.join(dtc['lost'])} (the ramp does not fire before the next preset at "
                    f"this fin): trim(s) {', '.join(str(x) for x, o in zip(DTC_TRIMS, ok) if not o)} "
                    f"left out of the fit"))
    if ok.sum() < 2:
        raise FitError(f"DTC in band {band}: {int(ok.sum())} trim(s) with both delays readable, "
                       "two needed")
    p["dtc_coef"] = trim_fit(dtc["trims"][ok], dtc["fs"][ok] * 1e12)
    p["dtc_fs"] = dtc["fs"]
    gap = c.T / 8
    reach = bool(np.nanmin(dtc["fs"]) <= gap <= np.nanmax(dtc["fs"]))
    shown = ", ".join("unreadable" if not np.isfinite(x) else f"{x * 1e12:.2f}" for x in dtc["fs"])
    log(fitline(f"DTC in band {band} at {vlock:.4f} V (step {dtc['step'] * 1e12:g} ps): full scale "
                f"32 LSB = {shown} ps at trims "
                f"{', '.join(map(str, DTC_TRIMS))}; gap T/8 = "
                f"{gap * 1e12:.2f} ps {'within' if reach else 'OUT OF'} the trim's reach; "
                f"1/FS = {', '.join(f'{x:.5g}' for x in p['dtc_coef'])} (1/ps, per code, per code^2)"))
    return p
