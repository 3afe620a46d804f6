"""Fits of the behavioural model (model/*.va) at one corner, from block simulations run here.

Every fit simulates the transistor cells of this corner ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in the calling
bench's own folder; nothing is shared with another bench or cached, and no bench module is imported (what
the benches and the fit both need is in pohtap.corner). The decks (one ngspice thread each, at most WORKERS
at a time):

    force     the pump with ffast, then fslow, and its free loop capacitor: V_fast, V_slow
              (pohtap.corner.forced_points) and the switches' resistance from the settling
    pump      up and down currents over vctrl (DC sweep, each branch alone, the bias cell's ibn as
              the pump's reference): Icp(vctrl), up/down mismatch, compliance range
    line<b>   band b: two lines (receiver, bias, line) at the forced ends V_fast and V_slow, what the
              band search reads; each line's D settles from its static start with the bias's start-up
              pole, so D is read per edge and extrapolated (line_delay) with the ratio found in `ref`.
              Only the bands that the logic's bisection (rtl/seq.sv, logic_search) visits at the fins
              asked are run, and the neighbours of the band it keeps (the loop bench's rule compares
              them); the others get their forced ends from the bands run beside them (fill_bands): the
              model needs a value for every band, and its logic visits only the bands run
    line<b>x  the band kept (the logic's or the loop bench's), if its forced ends bracket T (LINE_MARGIN_PS
              either side): two more lines at a third and two thirds of the way from V_slow to V_fast,
              so that its D(vctrl) is a cubic through four even points over the forced range, where the
              lock point is: it sets KD, g and the lock point. (Through the compliance ends and the
              forced ends instead, the cubic read D 2 ps high at the lock point and KD 7% high, tt
              2.5 GHz, against six-cycle runs there; the even cubic met them within 0.05 ps and read D
              at the compliance ends 1 to 2% high, where only a lost lock takes vctrl.) The other bands
              keep the straight line through their two ends, which is all the band search reads of them
    ref       two lines alike, one with a small vctrl step: the start-up ratio (from the line that
              is not stepped) and the bias's pole (from the difference of the two, which removes
              the start-up tail)
    detector  one detector and pump (pfd + cp + bias, vctrl held at the lock point) whose ref and fb come
              through the line's stages and tap buffers onto taps that carry the product's load on P0 and
              P8 (pohtap.corner.tap_loads, read from spice/), the skew of fb after ref stepped every
              DET_HOLD cycles through DET_SKEWS_PS and read at the taps: net charge a cycle against skew,
              hence model/pump.va's charge law (charge_law): the zero-charge skew e_off, the gain near
              lock kpdn (the loop's tail), the gain beyond a knee kpd (the kick of a large error)
    dtc       the DTC at codes 0 and 31 + dcal at trims 0, 32 and 63, vbn from the bias cell at
              the lock point, in the band kept: full scale FS(trim) = 32 LSB(trim)
    sampler   tapff with its data edge at skews around its clock edge: the skew where q flips

Order: pump and force; the reference and band 4, then each band the bisections still need, a round a time
(two to four rounds); the kept band's inner points (fit_lines); then the detector, the DTC and the
sampler (fit_blocks). Each part logs its wall time and CPU time. Cost (doc/failures.md, "Cost of the fit"):
the line decks about 2.4 s a line and cycle at T/200 with two runs on the machine, the detector deck
(27 cycles of one copy at DET_STEP) about 45 s.

The pure fits (compliance, extrapolation, polynomials, poles, zero charge, charge law, trim, the band
searches) are functions of arrays, tested on synthetic data in tests/test_fit.py. Units: SI (s, V, A, F)
unless a name says ps.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import corner, edges, runner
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
LINE_MARGIN_PS = 3.0       # the kept band gets its four-point cubic if its forced ends bracket T within this
FIRST_BAND = 4             # the logic's bisection starts here (rtl/seq.sv)
REF_CYCLES = 13            # cycles of the reference run
REF_STEP_CYCLE = 7         # the stepped line's vctrl moves at the start of this cycle (after its edge)
REF_STEP_V = 0.010         # V, that step (small: KD x 10 mV is about 5 ps)
REF_BAND = 2               # the reference run's band (the bias's pole does not depend on it)
DET_SKEWS_PS = (-2.0, -1.0, 0.0, 0.5, 1.0, 1.5, 2.0, 3.0,   # fb after ref (nominal, at the sources): the
                -6.0, -20.0, 20.0, 6.0)                     # loop's tail (0 to 3 ps: from about 1.5 ps to
                                                            # lock) in rising order, then the large ones,
                                                            # -20 ps the input step's kick; the skew read
                                                            # at the taps is the one fitted
DET_HOLD = 2               # cycles at each skew, the last one read: after a step of 1 ps the first cycle's
                           # charge is within 0.2 aC of the second's, after one of 20 ps within 3 aC (0.05
                           # ps of skew), so the near-lock skews come first and the large ones last
DET_LEAD = 3               # source edges with fb 50 ps early before the first skew: the detector is armed
                           # between the taps' edges 1 and 2 and takes effect on ref's edge 2, which is not
                           # compared (architecture, pfd), so the first comparison is edge 3's
DET_NEAR_PS = 1.5          # the near-lock gain kpdn: skews within this of e_off (the loop's tail runs from
                           # about 1.5 ps to lock; the kick is 20 ps)
DET_KNEE_MAX_PS = 5.0      # the knee is searched from DET_NEAR_PS to this, in steps of DET_KNEE_STEP_PS
DET_KNEE_STEP_PS = 0.05
DET_STEP = 1e-12           # s, largest step of the detector run. In one copy at 1 ps the net charge a
                           # cycle lies within 0.4 aC of a 0.5 ps run at every skew near lock and the taps'
                           # skews within 0.005 ps (tt, 2.5 GHz, 57 aC/ps); with twelve copies in two decks
                           # 2 ps had moved it by up to 20 aC (0.35 ps of skew) between decks whose copies
                           # differ, their other copies' edges setting the time points (doc/failures.md)
DET_EDGE = 20e-12          # s, 0 to 100% edges of the ideal sources that drive the line's stages
DTC_TRIMS = (0, 32, 63)
DTC_STEP = 1e-12           # s, the DTC run's step: 2.5 ps (T/200 at 2.0 GHz) stopped its drivers
                           # ("timestep too small"); benches/dtc.sp runs at 0.5 ps. The line decks keep
                           # T/200 (pohtap.corner's step): at 3 ps (T/133 at 2.5 GHz) D moved by 0.1 to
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


def logic_search(ends: dict, T: float, first: int = FIRST_BAND,
                 inner: tuple[float, float] | None = None) -> tuple[int | None, int | None, list[int]]:
    """The logic's band search (rtl/seq.sv: bisection over bands 0..7 from band `first`) on the forced
    ends known so far, ends[band] = (D at V_fast, D at V_slow): at V_fast a band with D >= T is too slow
    (a faster band, hi = band - 1), else at V_slow one with D <= T is too fast (a slower band,
    lo = band + 1), else it brackets T. With `inner` = (w_if, w_is), the inner forced points' places
    between V_fast (0) and V_slow (1), a band that brackets T is tried there too (second review of the
    plan, case 6), D read on the straight line between its forced ends, as the model's line has it in a
    band not fitted further: D >= T at V_ifast tries the faster neighbour, D <= T at V_islow the slower,
    at all four points; the neighbour is kept if it brackets T at all four, else the first band. NaN
    (unreadable) reads as too slow at a fast point and too fast at a slow one, as a lost edge would.
    Returns (band kept or None, the first band the search needs whose ends are not known or None, the
    bands it visited): the band is None when the search ends with no band (the logic retries) or stops at
    an unknown band."""
    lo, hi, band = 0, 7, first
    seen = []
    kept, alt = None, False
    while True:
        if band not in ends:
            return None, band, seen
        seen.append(band)
        dfast, dslow = ends[band]
        if not dfast < T:                       # too slow at V_fast
            if alt:
                return kept, None, seen
            if band == lo:
                return None, None, seen
            hi, band = band - 1, (lo + band) // 2
        elif not dslow > T:                     # too fast at V_slow
            if alt:
                return kept, None, seen
            if band == hi:
                return None, None, seen
            lo, band = band + 1, (band + 1 + hi + 1) // 2
        elif inner is None:                     # D(V_fast) < T < D(V_slow): kept
            return band, None, seen
        elif not dfast + inner[0] * (dslow - dfast) < T:    # locks near the fast end
            if alt or band == 0:
                return (kept if alt else band), None, seen
            kept, alt, band = band, True, band - 1
        elif not dfast + inner[1] * (dslow - dfast) > T:    # locks near the slow end
            if alt or band == 7:
                return (kept if alt else band), None, seen
            kept, alt, band = band, True, band + 1
        else:                                   # brackets T at the inner points too
            return band, None, seen


def logic_band(dfast, dslow, T: float) -> int | None:
    """The band the logic keeps (logic_search) with the forced ends of every band known: dfast[b],
    dslow[b]. None when the search ends with no band (the logic retries)."""
    band, _, _ = logic_search({b: (dfast[b], dslow[b]) for b in range(len(dfast))}, T)
    return band


def loop_band(ends: dict, T: float, vf: float, vs: float,
              inner: tuple[float, float] | None = None) -> tuple[int | None, list[int]]:
    """The loop bench's band: the logic's (logic_search), or a neighbour of it whose forced ends also
    bracket T and whose lock point, interpolated between the forced ends, lies nearer mid-range
    (architecture, Loop: "of two such bands, the one whose lock point is nearer mid-range"). Returns the
    band (None if the logic keeps none) and the neighbours whose ends are still needed to decide."""
    found, _, _ = logic_search(ends, T, inner=inner)
    if found is None:
        return None, []
    need = [b for b in (found - 1, found + 1) if 0 <= b <= 7 and b not in ends]
    if need:
        return None, need
    mid = 0.5 * (vf + vs)
    best = None
    for b in (found - 1, found, found + 1):
        if not 0 <= b <= 7:
            continue
        dfast, dslow = ends[b]
        if not (np.isfinite(dfast) and np.isfinite(dslow) and dfast < T < dslow):
            continue
        vlock = vf + (T - dfast) / (dslow - dfast) * (vs - vf)
        if best is None or abs(vlock - mid) < abs(best[1] - mid):
            best = (b, vlock)
    return best[0], []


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
    """V_fast, V_slow (pohtap.corner.forced_points), the inner points V_ifast and V_islow (second review of
    the plan, case 6: the pump cell with fifast, then fislow, held high) and the force switches' resistance:
    the pump off and vctrl free on the loop capacitor, forced slow, then fast from 100 ps."""
    fp = corner.forced_points(c)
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
    return [edge_delays(v["time"], corner.line_taps(c, v, j), c.T) for j in range(nlines)]


def sim_line_band(c, band: int, vs: list[float], name: str) -> list[tuple[np.ndarray, np.ndarray]]:
    """(edge index, D) of every edge of the line in one band at each control voltage (folder name)."""
    body, vecs, tstop = corner.line_deck(c, [(band, f"{v:.6g}") for v in vs], LINE_CYCLES,
                                         f"tuning of band {band} at {len(vs)} control voltages")
    r = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=tstop)
    return [(n, d) for n, _, d in _line_edges(c, r, len(vs))]


def sim_reference(c, v0: float) -> dict:
    """Two lines alike in REF_BAND at v0; the second's vctrl steps by REF_STEP_V early in cycle
    REF_STEP_CYCLE. Returns the start-up ratio, and the bias's pole from D_step - D_still."""
    ts = corner.input_edge(c, REF_STEP_CYCLE) + 20e-12
    step = f"pwl(0 {v0:.6g} {ts:.6g} {v0:.6g} {ts + 20e-12:.6g} {v0 + REF_STEP_V:.6g})"
    body, vecs, tstop = corner.line_deck(c, [(REF_BAND, f"{v0:.6g}"), (REF_BAND, step)], REF_CYCLES,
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


def _edge_pwl(times, vdd: str = "{vdd}") -> str:
    """A pwl source that rises at each (time, half period) pair's time (50% point; DET_EDGE from 0 to
    100%) and falls half a period later."""
    pts = ["0", "0"]
    h = DET_EDGE / 2
    for t, half in times:
        pts += [f"{t - h:.6g}", "0", f"{t + h:.6g}", vdd, f"{t + half - h:.6g}", vdd,
                f"{t + half + h:.6g}", "0"]
    return f"pwl({' '.join(pts)})"


def detector_deck(c, vhold: float, band: int, skews=DET_SKEWS_PS) -> tuple[str, dict]:
    """The detector deck: ref and fb each from an ideal source through two of the line's stages (the
    first stands for the stage before, so that the second's node edge is the line's; a third stage loads
    that node as the next stage does) and a tap buffer onto a tap that carries the product's load on P0
    (ref) and P8 (fb), read from the levels (pohtap.corner.tap_loads; the detector itself is this deck's
    own). The stages and the pump take their bias from one bias cell at vctrl = vhold (held by a source
    whose current is the pump's). fb's source leads by 50 ps for DET_LEAD edges, then follows each skew
    for DET_HOLD edges. Returns the body and the timing (source edges, arm time, tstop, the loads)."""
    T = c.T
    seq = [-50.0] * DET_LEAD + [s for s in skews for _ in range(DET_HOLD)]
    t_src = [200e-12 + n * T for n in range(len(seq))]
    chain = 2 * T / 8 + 20e-12          # two stages at the lock point (D = T over eight) and a tap buffer
    t_arm = t_src[1] + chain + T / 2     # between the taps' edges 1 and 2
    tstop = t_src[-1] + chain + 0.65 * T
    loads = corner.tap_loads({"p0": "tref", "p8": "tfb"}, skip=("xline", "xpfd"), vddr="vdd", prefix="ld")
    bn = corner.band_nodes(band)
    side = []
    for s, src, tap in (("r", "sr", "tref"), ("f", "sf", "tfb")):
        side += [f"xa{s} {src} a{s} vbn vbp {bn} vdd 0 vcdl_stage",
                 f"xn{s} a{s} n{s} vbn vbp {bn} vdd 0 vcdl_stage",
                 f"xl{s} n{s} l{s} vbn vbp {bn} vdd 0 vcdl_stage",
                 f"xt{s} n{s} {tap} vdd 0 tapbuf",
                 f"Cw_a{s} a{s} 0 {{cwire}}", f"Cw_n{s} n{s} 0 {{cwire}}", f"Cw_l{s} l{s} 0 {{cwire}}",
                 f"Cw_{src} {src} 0 {{cwire}}"]
    half = T / 2
    body = f"""* detector and pump through loaded taps: net charge a cycle against the skew of fb after ref
{corner.load_includes()}Vdd vdd 0 {{vdd}}
Vsr sr 0 {_edge_pwl([(t, half) for t in t_src])}
Vsf sf 0 {_edge_pwl([(t + s * 1e-12, half) for t, s in zip(t_src, seq)])}
Varm arm 0 pwl(0 0 {t_arm - 10e-12:.6g} 0 {t_arm + 10e-12:.6g} {{vdd}})
xb vh ibn vbn vbp vdd 0 bias
Vh vh 0 {vhold:.6g}
* the line's stages in band {band} and the tap buffers, as spice/vcdl.spice joins them
{chr(10).join(side)}
* the product's load on P0 (tref) and P8 (tfb), the rotator's on this deck's supply
{chr(10).join(loads.lines)}
xd tref tfb arm up upb dn dnb vdd 0 pfd
xp up upb dn dnb vdd 0 0 0 0 ibn vh vlo vhi vdd 0 cp
Cw_ibn ibn 0 {{cwire}}
Cw_vbn vbn 0 {{cwire}}
Cw_vbp vbp 0 {{cwire}}
Cw_up up 0 {{cwire}}
Cw_upb upb 0 {{cwire}}
Cw_dn dn 0 {{cwire}}
Cw_dnb dnb 0 {{cwire}}
.option method=trap rshunt=1e10
.tran {DET_STEP:.4g} {tstop:.6g} 0 {DET_STEP:.4g}
"""
    return body, {"seq": seq, "t_src": t_src, "t_arm": t_arm, "tstop": tstop, "loads": loads}


def charge_cycles(t, i, t_ref, t_fb, T: float) -> tuple[np.ndarray, np.ndarray]:
    """Net charge (C) into the holding source in each cycle around ref's edges (from 0.4 T before each
    to 0.6 T after it: the detector's pulses and the pump's come within tens of ps of the edge) and the
    skew t_fb - t_ref of that cycle's edges; NaN for a cycle the run does not cover. ValueError when fb's
    edges do not pair with ref's (counts differ, or an edge more than T/2 from its partner)."""
    t, i = np.asarray(t, dtype=float), np.asarray(i, dtype=float)
    t_ref, t_fb = np.asarray(t_ref, dtype=float), np.asarray(t_fb, dtype=float)
    n = min(t_ref.size, t_fb.size)
    if n == 0 or abs(t_ref.size - t_fb.size) > 1:
        raise ValueError(f"detector deck: {t_ref.size} ref edges against {t_fb.size} fb edges")
    skew = t_fb[:n] - t_ref[:n]
    if np.any(np.abs(skew) > T / 2):
        raise ValueError(f"detector deck: fb's edges do not pair with ref's (skews "
                         f"{np.round(skew * 1e12, 1).tolist()} ps)")
    q = np.full(n, np.nan)
    for k in range(n):
        ta, tb = t_ref[k] - 0.4 * T, t_ref[k] + 0.6 * T
        if ta >= t[0] and tb <= t[-1]:
            m = (t >= ta) & (t <= tb)
            q[k] = np.trapezoid(i[m], t[m])
    return skew, q


def read_skews(skew, q, seq, lead: int = DET_LEAD, hold: int = DET_HOLD) -> tuple[np.ndarray, np.ndarray]:
    """The charge and the tap skew of the last cycle at each nominal skew of the sequence seq (DET_LEAD
    lead edges, then each skew for `hold` edges). FitError if a read cycle is missing."""
    nominal = seq[lead::hold]
    idx = [lead + hold * j + hold - 1 for j in range(len(nominal))]
    if idx[-1] >= len(q) or not np.all(np.isfinite(np.asarray(q)[idx])):
        raise FitError(f"detector deck: {len(q)} cycles read, {idx[-1] + 1} needed")
    return np.asarray(skew)[idx], np.asarray(q)[idx]


def sim_detector(c, vhold: float, band: int, name: str = "fit_detector") -> dict:
    """Net charge a cycle into vctrl (held at vhold) from the detector and pump at each skew of
    DET_SKEWS_PS (detector_deck), the skew read at the taps. Returns the skews (s), the charge a cycle
    at each (C), and the loads put on the taps."""
    body, info = detector_deck(c, vhold, band)
    vecs = ["i(vh)", "v(tref)", "v(tfb)"]
    r = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=info["tstop"])
    t = r["time"]
    half = c.vdd / 2
    t_ref = edges.crossings(t, r["v(tref)"], half)
    t_fb = edges.crossings(t, r["v(tfb)"], half)
    if t_ref.size < 3 or not t_ref[1] < info["t_arm"] < t_ref[2]:
        raise FitError(f"detector deck: arm at {info['t_arm'] * 1e12:.1f} ps is not between ref's tap edges "
                       f"1 and 2 ({np.round(t_ref[:3] * 1e12, 1).tolist()} ps)")
    try:
        skew, q = charge_cycles(t, r["i(vh)"], t_ref, t_fb, c.T)
    except ValueError as exc:
        raise FitError(str(exc)) from None
    sk, qq = read_skews(skew, q, info["seq"])
    return {"skew": sk, "q": qq, "loads": info["loads"]}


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


RULES = ("logic", "loop")


def fit_lines(c, log=print, fins=None, rule: str = "logic", workers: int = WORKERS) -> dict:
    """The pump, the forced points and the line: the first part of the fit. The bands run are those the
    logic's bisection visits at this corner's fin and at each of `fins`, and the neighbours of the band it
    keeps at this corner's fin; the band kept there (the logic's, or by `rule` "loop" the loop bench's:
    loop_band) gets its four-point cubic. Returns the model's parameters so far; p["band"] is the band
    kept, p["ends"] the forced ends (ps) of the bands run."""
    if rule not in RULES:
        raise ValueError(f"rule {rule!r}: one of {RULES}")
    clock = corner.CpuClock()
    tps = c.T * 1e12
    targets = sorted({tps} | {1e12 / f for f in (fins or ())})
    p: dict = {"corner": c.name, "fin": c.fin, "tper": c.T, "vdd": c.vdd}
    p["cloop"] = cell_cap("cp", "Cloop") * header_param("cscale")
    pump, force = parallel([(sim_pump, (c,)), (sim_force, (c,))], workers)
    vcl, vch = compliance(pump["v"], pump["iup"], pump["idn"])
    p.update(vcl=vcl, vch=vch, vfast=force["vf"], vslow=force["vs"], vifast=force["vif"],
             vislow=force["vis"], vtrip_lo=pump["vtrip_lo"], vtrip_hi=pump["vtrip_hi"],
             rsw=force["tau_force"] / p["cloop"])
    # the inner forced points' places between V_fast (0) and V_slow (1), for the logic's band search
    inner = tuple((force["vf"] - force[k]) / (force["vf"] - force["vs"]) for k in ("vif", "vis"))
    inside = (pump["v"] >= vcl) & (pump["v"] <= vch)
    mism = 200 * np.abs(pump["iup"] - pump["idn"]) / (pump["iup"] + pump["idn"])
    p["pump_v"], p["pump_iup"], p["pump_idn"] = pump["v"], pump["iup"], pump["idn"]
    log(fitline(f"forced points V_fast = {p['vfast']:.4f} V, V_slow = {p['vslow']:.4f} V, inner points "
                f"V_ifast = {p['vifast']:.4f} V, V_islow = {p['vislow']:.4f} V; comparators trip at "
                f"{p['vtrip_lo']:.4f} V (vlo) and {p['vtrip_hi']:.4f} V (vhi)"))
    log(fitline(f"force "
                f"switches r_sw = {p['rsw']:.0f} ohm (settling {force['tau_force'] * 1e9:.3f} ns)"))
    log(fitline(f"pump compliance {vcl:.4f} .. {vch:.4f} V; Icp at {VMID} V: up "
                f"{np.interp(VMID, pump['v'], pump['iup']) * 1e6:.2f} uA, down "
                f"{np.interp(VMID, pump['v'], pump['idn']) * 1e6:.2f} uA; mismatch over compliance at "
                f"most {np.max(mism[inside]):.2f} %"))
    vf, vs = p["vfast"], p["vslow"]
    # the reference (start-up ratio, bias pole) beside the bisection's first band
    vref = 0.5 * (vf + vs)
    ref, first = parallel([(sim_reference, (c, vref)),
                           (sim_line_band, (c, FIRST_BAND, [vf, vs], f"fit_line{FIRST_BAND}"))], workers)
    p["tau_b"] = ref["tau_b"]
    log(fitline(f"line start-up settles by {ref['ratio']:.3f} a cycle (reference band {REF_BAND} at "
                f"{vref:.4f} V: D {ref['d_still'] * 1e12:.2f} ps); bias pole tau_b = "
                f"{ref['tau_b'] * 1e9:.3f} ns ({REF_STEP_V * 1e3:.0f} mV step: "
                f"{ref['kd_ref'] * 1e12 * 1e-3:.1f} ps/mV)"))
    runs = {FIRST_BAND: first}
    ends: dict[int, tuple[float, float]] = {}

    def read(b):
        ends[b] = tuple(line_delay(n, d, ref["ratio"]) * 1e12 for n, d in runs[b])

    read(FIRST_BAND)
    while True:
        need = set()
        for target in targets:
            found, missing, _ = logic_search(ends, target, inner=inner)
            if missing is not None:
                need.add(missing)
            elif target == tps and found is not None:
                # the kept band's neighbours: the loop bench's rule compares them, and the bands not run
                # are filled from the nearest ones run
                need |= {b for b in (found - 1, found + 1) if 0 <= b <= 7 and b not in ends}
        if not need:
            break
        got = parallel([(sim_line_band, (c, b, [vf, vs], f"fit_line{b}")) for b in sorted(need)], workers)
        for b, r in zip(sorted(need), got):
            runs[b] = r
            read(b)
    run_bands = sorted(ends)
    for target in targets:
        found, _, seen = logic_search(ends, target, inner=inner)
        log(fitline(f"band search at T = {target:.2f} ps (rtl/seq.sv's bisection from band {FIRST_BAND} on "
                    f"the forced ends): bands {', '.join(map(str, seen))}, "
                    f"{'band ' + str(found) + ' kept' if found is not None else 'no band kept'}"))
    kept = logic_search(ends, tps, inner=inner)[0]
    band = loop_band(ends, tps, vf, vs, inner)[0] if rule == "loop" else kept
    p["logic_band"] = kept
    if band is None:
        # no band brackets T: the logic's search retries and never arms. The detector and the DTC
        # are still fitted, in the band run nearest to bracketing T, so that the run shows the retries.
        gap = {b: np.nanmax([ends[b][0] - tps, tps - ends[b][1], 0.0]) for b in run_bands}
        band = min(run_bands, key=lambda b: gap[b])
        log(fitline(f"NO band brackets T = {tps:.2f} ps between the forced points (D at V_fast "
                    f"{', '.join(f'{b}: {ends[b][0]:.2f}' for b in run_bands)} ps): the logic's band "
                    f"search finds none; band {band} is nearest ({gap[band]:.2f} ps short) and is used "
                    f"for the detector and the DTC"))
    elif rule == "loop":
        log(fitline(f"the loop bench's band (the logic's band {kept}, or a neighbour that also brackets T "
                    f"with its lock point nearer mid-range): band {band}"))
    # the kept band's two inner points, if it can hold T
    vin = [round(vs + k * (vf - vs) / 3, 4) for k in (1, 2)]
    cubic = ends[band][0] - LINE_MARGIN_PS < tps < ends[band][1] + LINE_MARGIN_PS
    extra = sim_line_band(c, band, vin, f"fit_line{band}x") if cubic else None
    vm = 0.5 * (vcl + vch)
    p.update(line_vm=vm, line_vlo=vcl, line_vhi=vch)
    raw = np.full((8, 2), np.nan)
    for b in run_bands:
        raw[b] = [x * 1e-12 for x in ends[b]]
    fe, filled = fill_bands(raw)
    coef, dinf, vpts = {}, {}, {}
    for b in range(8):
        pts = [(vf, fe[b, 0]), (vs, fe[b, 1])]
        if b == band and extra is not None:
            pts += [(vin[0], line_delay(*extra[0], ref["ratio"])), (vin[1], line_delay(*extra[1], ref["ratio"]))]
        pts.sort(key=lambda x: x[0])
        vpts[b] = np.array([v for v, _ in pts])
        dinf[b] = np.array([x for _, x in pts])
        coef[b] = line_poly(vpts[b], dinf[b] * 1e12, vm)
        shown = ", ".join("unreadable" if not np.isfinite(x) else f"{x * 1e12:.2f}" for x in dinf[b])
        note = ("" if b in runs else " (not run: the band searches do not visit it; its forced ends from "
                "the bands run beside it)")
        note += "".join(f" (at {'V_fast' if j == 0 else 'V_slow'} the line loses its pulses: D from the "
                        f"bands beside it)" for bb, j in filled if bb == b and b in runs)
        log(fitline(f"band {b}: D = {shown} ps at vctrl = {', '.join(f'{v:.4f}' for v in vpts[b])} V{note}; "
                    f"{'cubic' if len(pts) == 4 else 'line'} a0..a3 = {', '.join(f'{a:.5g}' for a in coef[b])} "
                    f"(ps, ps/V, ps/V^2, ps/V^3) about {vm:.4f} V"))
    p["line_coef"], p["line_d"], p["line_vpts"] = coef, dinf, vpts
    p["band"], p["ends"], p["bands_run"] = band, ends, run_bands
    p["time_lines"] = clock.read()
    log(fitline(f"lines: {len(run_bands)} bands run ({', '.join(map(str, run_bands))}) and "
                f"{'the inner points of band ' + str(band) if cubic else 'no inner points'}; "
                f"{clock.text()}"))
    return p


def fit_blocks(c, p: dict, log=print, workers: int = WORKERS) -> dict:
    """The rest of the fit, at the lock point of p["band"] (fit_lines): the detector and pump through
    loaded taps, the DTC, the sampler; the loop gain. Adds to p and returns it. NoBalance where the
    detector and pump's charge keeps one sign."""
    clock = corner.CpuClock()
    band, tps = p["band"], c.T * 1e12
    coef, vm = p["line_coef"], p["line_vm"]
    vf, vs, vcl, vch = p["vfast"], p["vslow"], p["vcl"], p["vch"]
    vlock = lock_point(coef[band], vm, tps, vs, vf)
    if vlock is None:
        vlock = lock_point(coef[band], vm, tps, vcl, vch)
    if vlock is None:
        vlock = vf if p["ends"][band][0] > tps else vs
        log(fitline(f"band {band} does not reach D = T inside the compliance range: the detector and "
                    f"the DTC are fitted at {vlock:.4f} V"))
    kd = -poly_slope(coef[band], vlock, vm) * 1e-12          # s/V
    det, dtc, smp = parallel([(sim_detector, (c, vlock, band)), (sim_dtc, (c, band, vlock)),
                              (sim_sampler, (c,))], workers)
    order = np.argsort(det["skew"])
    skew, qdet = det["skew"][order], det["q"][order]
    pv, iup, idn = p["pump_v"], p["pump_iup"], p["pump_idn"]
    icp_lock = 0.5 * (np.interp(vlock, pv, iup) + np.interp(vlock, pv, idn))
    loads = det["loads"]
    log(fitline(f"detector's taps: ref carries P0's product load, fb P8's: "
                + "; ".join(f"{tap}: {loads.passed[tap]} selector input(s) passed, {loads.idle[tap]} idle, "
                            f"{', '.join(loads.cells.get(tap, [])) or 'no DLL-level cell'}"
                            for tap in ("p0", "p8"))))
    log(fitline(f"detector and pump (at {vlock:.4f} V, Icp {icp_lock * 1e6:.2f} uA): charge a cycle "
                f"{', '.join(f'{x * 1e18:.1f}' for x in qdet)} aC at skews "
                f"{', '.join(f'{x * 1e12:.3f}' for x in skew)} ps (read at the taps)"))
    law = charge_law(skew, qdet, icp_lock)
    p.update(kpd=law["kpd"], kpdn=law["kpdn"], eknee=law["eknee"], eoff=law["eoff"])
    p["det_skew"], p["det_q"] = skew, qdet
    log(fitline(f"detector and pump: zero net charge at skew e_off = {law['eoff'] * 1e12:+.3f} ps; "
                f"near-lock gain kpdn = {law['kpdn']:.4f} within the knee eknee = "
                f"{law['eknee'] * 1e12:.2f} ps, gain beyond it kpd = {law['kpd']:.4f}; rms misfit "
                f"{law['rms'] * 1e18:.2f} aC"))
    p["tsoff"] = -0.5 * (smp["rise"] + smp["fall"])
    log(fitline(f"sampler: q flips with data {smp['rise'] * 1e12:+.2f} ps (rising) and "
                f"{smp['fall'] * 1e12:+.2f} ps (falling) before its clock edge: sampling instant "
                f"tsoff = {p['tsoff'] * 1e12:+.2f} ps after the clock"))
    g = p["kpdn"] * icp_lock * kd / p["cloop"]
    p.update(vlock=vlock, kd=kd, icp_lock=icp_lock, g=g)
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
                f"32 LSB = {shown} ps at trims {', '.join(map(str, DTC_TRIMS))}; gap T/8 = "
                f"{gap * 1e12:.2f} ps {'within' if reach else 'OUT OF'} the trim's reach; "
                f"1/FS = {', '.join(f'{x:.5g}' for x in p['dtc_coef'])} (1/ps, per code, per code^2)"))
    p["time_blocks"] = clock.read()
    log(fitline(f"detector, DTC and sampler: {clock.text()}"))
    return p


def fit_time(p: dict) -> str:
    """The fit's time from its parts' clocks (fit_lines, fit_blocks), for the log."""
    parts = [p[k] for k in ("time_lines", "time_blocks") if k in p]
    wall, sim, own = (sum(x[k] for x in parts) for k in ("wall", "sim", "own"))
    return (f"the fit took {wall / 60:.2f} minutes wall, {sim / 60:.2f} CPU-minutes of simulators "
            f"and {own / 60:.2f} of the bench's own Python")


def fit_corner(c, log=print, fins=None) -> dict:
    """Every fit of this corner and fin, from the decks above (fit_lines, then fit_blocks), in the band
    the logic keeps; `fins`: further fins whose band searches the model must follow (the logic bench's).
    Returns the model's parameters (SI units, D polynomials in ps); logs each fit and the fit's time."""
    p = fit_lines(c, log, fins)
    fit_blocks(c, p, log)
    log(fitline(fit_time(p)))
    return p
