"""The loop's figures from edge times (specification, "How each row is measured").

Times in seconds in; figures in ps or mW out.  T = 1/fin.

    e(n)   = t(P8, n) - t(P0, n+1)        static phase error: |mean e| over the lock window
    dj(n)  = t(P8, n) - t_in(n)           deterministic jitter: max dj - min dj over the window
    P      = vdd * sum_s -mean(i_s)       power over the window's span, every supply source s

Lock window: the last 128 paired cycles, shown when |e| <= 4 ps on every one of them and the
window has settled: the means of e over its first and over its last 32 cycles differ by at most
0.25 ps (a window that still holds the acquisition's tail would read that tail as jitter).
Step response (row model_agreement): in lock the input's edges move 20 ps later from one edge on; the
loop's response r(n) is e(n) for the P8 edges launched after the step (the cycle before carries the step
itself, -20 ps, and is no response), less the steady eight-cycle pattern of e before the step, for 100
cycles.  peak = largest |r|; tau = time for |r| to fall from its peak to peak/e; the loop gain g is fitted
to the tail, |r(n)| ~ (1 - g)^n.  The agreement figure is 100 max(|peak_m/peak_t - 1|, |tau_m/tau_t - 1|).

A figure that cannot be measured raises (NotLocked, ValueError); nothing returns 0 for it.
"""

from __future__ import annotations

from collections.abc import Mapping

import numpy as np

from .edges import as_series

__all__ = ["NotLocked", "loop_errors", "lock_window", "window_means", "lock_span",
           "static_phase_error_ps", "dj_pp_ps", "power_mw", "LOCK_CYCLES", "LOCK_LIMIT",
           "SETTLE_CYCLES", "SETTLE_LIMIT", "step_response", "step_figures", "step_error_pct",
           "STEP_CYCLES", "STEP_PS", "PATTERN_CYCLES"]

LOCK_CYCLES = 128     # cycles in the lock window (specification)
LOCK_LIMIT = 4e-12    # |e| bound that shows lock, s (specification)
SETTLE_CYCLES = 32    # cycles at each end of the window whose means are compared (specification)
SETTLE_LIMIT = 0.25e-12   # largest difference of those two means in a settled window, s
STEP_PS = 20e-12      # input phase step of the model_agreement row, s
STEP_CYCLES = 100     # cycles of the loop's response read after the step
PATTERN_CYCLES = 32   # cycles before the step over which the steady eight-cycle pattern is averaged


class NotLocked(Exception):
    """The run never shows lock: no figure may be printed."""


def _edges(x, what: str) -> np.ndarray:
    """Edge times: 1-D, not empty, finite, strictly increasing."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{what}: edge times must be a 1-D array (got shape {x.shape})")
    if x.size == 0:
        raise ValueError(f"{what}: no edges (empty array; did the signal never cross?)")
    bad = np.nonzero(~np.isfinite(x))[0]
    if bad.size:
        raise ValueError(f"{what}: edge {int(bad[0])} is not finite ({x[bad[0]]})")
    back = np.nonzero(np.diff(x) <= 0)[0]
    if back.size:
        i = int(back[0])
        raise ValueError(f"{what}: edge times not strictly increasing at edge {i + 1} "
                         f"({x[i]!r} then {x[i + 1]!r})")
    return x


def _period(fin) -> float:
    fin = float(fin)
    if not np.isfinite(fin) or fin <= 0:
        raise ValueError(f"input frequency fin must be finite and positive (got {fin})")
    return 1.0 / fin


def _pairs(t_p8, t_p0, fin) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """(t_p8 paired, e, index of each pair's P0 edge, the P0 edges): see loop_errors."""
    T = _period(fin)
    t8 = _edges(t_p8, "P8")
    t0 = _edges(t_p0, "P0")
    k = np.searchsorted(t0, t8)                      # t0[k-1] < t8 <= t0[k]
    lo = np.clip(k - 1, 0, t0.size - 1)
    hi = np.clip(k, 0, t0.size - 1)
    near = np.where(np.abs(t8 - t0[lo]) <= np.abs(t0[hi] - t8), lo, hi)
    e = t8 - t0[near]
    keep = np.abs(e) < T / 2
    used = near[keep]
    twice = np.nonzero(np.diff(used) == 0)[0]
    if twice.size:
        j = int(used[twice[0]])
        raise ValueError(f"P8 has two edges within T/2 of the P0 edge at {t0[j]:.6e} s: "
                         "an extra edge (glitch) on P8")
    return t8[keep], e[keep], used, t0


def loop_errors(t_p8, t_p0, fin) -> tuple[np.ndarray, np.ndarray]:
    """Pair each P8 edge with its P0 edge; return (t_p8_paired, e), e = t(P8, n) - t(P0, n+1).

    In lock the line's delay D is near T, so the P0 edge that follows the one that
    launched P8(n) is the P0 edge nearest to P8(n).  A P8 edge whose nearest P0 edge is
    not strictly within T/2 of it has no pair and is dropped (a P8 edge exactly midway
    between two P0 edges has no defined pair).  Two P8 edges paired with one P0 edge
    mean an extra edge on P8 (a glitch): ValueError.
    """
    t8, e, _, _ = _pairs(t_p8, t_p0, fin)
    return t8, e


def _window(e, n: int) -> tuple[np.ndarray, slice]:
    """The errors as a checked 1-D array and the slice of their last n cycles."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise ValueError(f"loop errors must be a 1-D array (got shape {e.shape})")
    if int(n) != n or n < 1:
        raise ValueError(f"lock window length must be a positive integer (got {n})")
    n = int(n)
    if e.size < n:
        raise ValueError(f"only {e.size} paired P8/P0 cycles; the lock window needs {n}")
    bad = np.nonzero(~np.isfinite(e))[0]
    if bad.size:
        raise ValueError(f"loop error {int(bad[0])} is not finite ({e[bad[0]]})")
    return e, slice(e.size - n, e.size)


def window_means(e, n: int = LOCK_CYCLES, m: int = SETTLE_CYCLES) -> tuple[float, float]:
    """Means of e over the first and over the last m cycles of the last n cycles, in s."""
    e, w = _window(e, n)
    if int(m) != m or m < 1 or 2 * m > w.stop - w.start:
        raise ValueError(f"settling span must be a positive integer of at most half the window "
                         f"(got {m} of {w.stop - w.start})")
    m = int(m)
    tail = e[w]
    return float(np.mean(tail[:m])), float(np.mean(tail[-m:]))


def lock_window(e, n: int = LOCK_CYCLES, limit: float = LOCK_LIMIT,
                m: int = SETTLE_CYCLES, settle: float = SETTLE_LIMIT) -> slice | None:
    """The last n paired cycles, if |e| <= limit on every one of them and the window has
    settled (the means of its first and last m cycles differ by at most settle); else None.

    Fewer than n paired cycles is a run too short for the window: ValueError.
    """
    e, w = _window(e, n)
    for name, x in (("lock limit", limit), ("settling limit", settle)):
        x = float(x)
        if not np.isfinite(x) or x <= 0:
            raise ValueError(f"{name} must be finite and positive (got {x})")
    first, last = window_means(e, n, m)
    if np.all(np.abs(e[w]) <= limit) and abs(last - first) <= settle:
        return w
    return None


def _locked(t_p8, t_p0, fin) -> tuple[np.ndarray, np.ndarray]:
    """(t_p8, e) over the lock window; NotLocked if lock is not shown."""
    T = _period(fin)
    t8, e = loop_errors(t_p8, t_p0, fin)
    w = lock_window(e)
    if w is None:
        tail = e[-LOCK_CYCLES:]
        first, last = window_means(e)
        peak = np.max(np.abs(tail))
        if peak > LOCK_LIMIT:
            why = f"|e| reaches {peak * 1e12:.2f} ps (limit {LOCK_LIMIT * 1e12:g} ps)"
        else:
            why = "|e| stays inside the limit but has not settled"
        raise NotLocked(f"no lock: over the last {LOCK_CYCLES} paired cycles {why}; means of e "
                        f"over the first and last {SETTLE_CYCLES} cycles {first * 1e12:+.3f} and "
                        f"{last * 1e12:+.3f} ps (settled when within "
                        f"{SETTLE_LIMIT * 1e12:g} ps)")
    t8, e = t8[w], e[w]
    gaps = np.diff(t8)
    bad = np.nonzero((gaps < 0.5 * T) | (gaps > 1.5 * T))[0]
    if bad.size:
        i = int(bad[0])
        raise ValueError(f"lock window is not {LOCK_CYCLES} consecutive cycles: P8 edges at "
                         f"{t8[i]:.6e} s and {t8[i + 1]:.6e} s are {gaps[i] / T:.2f} T apart "
                         "(a missing or unpaired edge)")
    return t8, e


def lock_span(t_p8, t_p0, fin) -> tuple[float, float]:
    """[first, last] paired P8 edge of the lock window: the span power is averaged over."""
    t8, _ = _locked(t_p8, t_p0, fin)
    return float(t8[0]), float(t8[-1])


def static_phase_error_ps(t_p8, t_p0, fin) -> float:
    """|mean e| over the lock window, in ps.  NotLocked if lock is not shown."""
    _, e = _locked(t_p8, t_p0, fin)
    return abs(float(np.mean(e))) * 1e12


def dj_pp_ps(t_p8, t_in, t_p0, fin) -> float:
    """Peak to peak of t(P8, n) - t_in(n) over the lock window's P8 edges, in ps.

    t_in are the ideal input source's rising edges; each P8 edge is paired with the
    latest input edge at or before it.  With an ideal periodic input the index offset
    of that pairing is a constant and drops out of the peak to peak.  A spread over T/2
    means the pairing slipped by a cycle within the window (P8 sits on an input edge):
    ValueError.  NotLocked if lock is not shown.
    """
    T = _period(fin)
    t8, _ = _locked(t_p8, t_p0, fin)
    tin = _edges(t_in, "input")
    k = np.searchsorted(tin, t8, side="right") - 1
    if k[0] < 0:
        raise ValueError(f"no input edge at or before the lock window's first P8 edge "
                         f"({t8[0]:.6e} s; first input edge {tin[0]:.6e} s)")
    d = t8 - tin[k]
    pp = float(np.max(d) - np.min(d))
    if pp > T / 2:
        raise ValueError(f"P8 to input delay spans {pp * 1e12:.1f} ps (> T/2) in the lock "
                         "window: the pairing with input edges slipped a cycle")
    return pp * 1e12


def power_mw(t, currents: Mapping[str, np.ndarray], vdd, t0, t1) -> float:
    """vdd times the mean current drawn from every supply source over [t0, t1], in mW.

    ngspice reports a voltage source's current as flowing into its + terminal, so a
    supply that delivers power reads negative: the current drawn from it is minus the
    reported one.  The mean is the trapezoidal integral over [t0, t1] (ends interpolated)
    divided by t1 - t0; the window is the lock window's span (lock_span).  A total that
    is not positive means the sign or the sources are wrong: ValueError.
    """
    if not isinstance(currents, Mapping) or not currents:
        raise ValueError("no supply currents given (need e.g. {'i(vdd)': array})")
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise ValueError(f"vdd must be finite and positive (got {vdd})")
    t0, t1 = float(t0), float(t1)
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise ValueError(f"power window [{t0}, {t1}] is empty or not finite")
    total = 0.0
    for name, i in currents.items():
        tt, ii = as_series(t, i, f"supply current {name}")
        if t0 < tt[0] or t1 > tt[-1]:
            raise ValueError(f"power window [{t0:.6e}, {t1:.6e}] s lies outside the "
                             f"simulated time [{tt[0]:.6e}, {tt[-1]:.6e}] s")
        inside = (tt > t0) & (tt < t1)
        ts = np.concatenate(([t0], tt[inside], [t1]))
        js = np.concatenate(([np.interp(t0, tt, ii)], ii[inside], [np.interp(t1, tt, ii)]))
        total += -float(np.sum(0.5 * (js[1:] + js[:-1]) * np.diff(ts))) / (t1 - t0)
    p = vdd * total * 1e3
    if p <= 0:
        raise ValueError(f"supplies deliver {p:.4g} mW over the window: not a power "
                         "(check the sign convention and the source list)")
    return p


def step_response(t_p8, t_p0, fin, t_move, n: int = STEP_CYCLES,
                  before: int = PATTERN_CYCLES, info: dict | None = None) -> np.ndarray:
    """The loop's response r(n) to an input phase step, in s, for n cycles.

    t_move: the time of the first P0 edge that the step moved (any time after the last unmoved P0
    edge and at or before the first moved one).  Cycle n pairs P8(n) with P0(n+1); P8(n) was launched
    by P0(n).  n0 is the first cycle launched at or after t_move; cycle n0 - 1 pairs an unmoved P8
    edge with a moved P0 edge and carries the step itself (about -STEP_PS), which is checked and not
    returned.  r(n) = e(n) - p(n mod 8) for n = n0 .. n0 + n - 1, p the mean of e over the `before`
    cycles ending at n0 - 2, taken cycle by cycle over the divided clock's eight-cycle pattern.
    ValueError when the cycles around the step are not all there (a missing or unpaired edge), when
    fewer cycles than asked follow it, or when cycle n0 - 1 does not carry the step.
    info, if given, receives the means of e over the two halves of the pattern's span (whether the
    loop had settled before the step) and the step's own cycle, less the pattern.
    """
    _period(fin)
    if int(before) != before or before < 8 or before % 8:
        raise ValueError(f"the pattern span must be a positive multiple of 8 cycles (got {before})")
    if int(n) != n or n < 2:
        raise ValueError(f"the response needs at least 2 cycles (got {n})")
    n, before = int(n), int(before)
    t8, e, near, t0 = _pairs(t_p8, t_p0, fin)
    launch = near - 1                                # P0 edge that launched each paired P8 edge
    ok = launch >= 0
    after = np.nonzero(ok & (t0[np.clip(launch, 0, None)] >= float(t_move)))[0]
    if after.size == 0:
        raise ValueError(f"no P8 edge was launched after the step (t_move = {float(t_move):.6e} s)")
    i0 = int(after[0])
    lo, hi = i0 - 1 - before, i0 + n
    if lo < 0 or hi > e.size:
        raise ValueError(f"the step's response needs {before} paired cycles before it and {n} after "
                         f"it; the run has {i0 - 1} before and {e.size - i0} after")
    span = near[lo:hi]
    if np.any(np.diff(span) != 1):
        j = lo + int(np.nonzero(np.diff(span) != 1)[0][0])
        raise ValueError(f"paired cycles around the step are not consecutive at P8 edge {t8[j]:.6e} s "
                         "(a missing or unpaired edge)")
    pat_e = e[lo:i0 - 1]
    phase = np.arange(lo, i0 - 1) % 8
    pattern = np.array([np.mean(pat_e[phase == j]) for j in range(8)])
    kick = e[i0 - 1] - pattern[(i0 - 1) % 8]
    if info is not None:
        h = before // 2
        info.update(pre_means=(float(np.mean(pat_e[:h])), float(np.mean(pat_e[h:]))), kick=float(kick))
    if abs(kick + STEP_PS) > 0.25 * STEP_PS:
        raise ValueError(f"the cycle before the response moved by {kick * 1e12:+.2f} ps, not by "
                         f"{-STEP_PS * 1e12:+.0f} ps: the step is not where t_move says")
    idx = np.arange(i0, hi)
    return e[i0:hi] - pattern[idx % 8]


def step_figures(r, T: float) -> dict[str, float]:
    """peak (largest |r|, s), its cycle, tau (s: from the peak until |r| first falls to peak/e,
    interpolated between cycles) and the loop gain g fitted to the tail (least squares of ln|r| over
    the cycles from the peak while |r| stays above peak/5: |r(n)| ~ (1 - g)^n).
    ValueError when r never falls to peak/e, or when the tail is too short to fit."""
    r = np.asarray(r, dtype=float)
    if r.ndim != 1 or r.size < 3:
        raise ValueError(f"a step response needs a 1-D series of at least 3 cycles (got shape {r.shape})")
    if not np.all(np.isfinite(r)):
        raise ValueError("the step response holds a value that is not finite")
    T = float(T)
    a = np.abs(r)
    k = int(np.argmax(a))
    peak = float(a[k])
    if peak <= 0:
        raise ValueError("the step response is zero throughout: no response to measure")
    lim = peak / np.e
    below = np.nonzero(a[k:] <= lim)[0]
    if below.size == 0:
        raise ValueError(f"|r| never falls to peak/e ({lim * 1e12:.3f} ps) in {r.size} cycles")
    j = k + int(below[0])
    x = (a[j - 1] - lim) / (a[j - 1] - a[j]) if a[j - 1] != a[j] else 0.0
    tau_cycles = (j - 1 - k) + x
    tail = []
    for i in range(k, r.size):
        if a[i] < peak / 5:
            break
        tail.append(i)
    if len(tail) < 3:
        raise ValueError(f"the response falls below peak/5 within {len(tail)} cycles of its peak: "
                         "too short a tail to fit g")
    nn = np.array(tail, dtype=float)
    slope = np.polyfit(nn, np.log(a[tail]), 1)[0]
    return {"peak": peak, "peak_cycle": float(k), "tau": tau_cycles * T, "g": float(1 - np.exp(slope))}


def step_error_pct(r_t, r_m, T: float) -> float:
    """100 max(|peak_m/peak_t - 1|, |tau_m/tau_t - 1|): model (m) against transistors (t)."""
    ft, fm = step_figures(r_t, T), step_figures(r_m, T)
    return 100 * max(abs(fm["peak"] / ft["peak"] - 1), abs(fm["tau"] / ft["tau"] - 1))
