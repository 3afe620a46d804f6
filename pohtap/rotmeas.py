"""The rotator's INL and DNL from edge times (specification, "How each row is measured", rows
rotator_inl and rotator_dnl).

Times in seconds in; figures in LSB out.  T = 1/fin.  Position p = 32 sel + code, p = 0..255.

    d_p(n) = (the lane's output edge after phase-0 edge n) - (phase-0 edge n): for the first named
             cycle the first output edge at or after it; for the others the same edge of the lane's
             clock a period on (the one nearest d_p(first) after their phase-0 edge)
    t_p    = mean of d_p(n) over the cycles the caller names (2 after settling in the bench), modulo
             T, then unwrapped over p: each t_p put within T/2 of t_(p-1) (one step is T/256)
    LSB    = (t_255 - t_0) / 255                   endpoint line through t_0 and t_255
    INL_p  = (t_p - t_0 - p LSB) / LSB             inl_lsb = max_p |INL_p|
    DNL_p  = (t_(p+1) - t_p) / LSB - 1             p = 0..255, with t_256 = t_0 + T
    dnl_boundary_lsb = max |DNL_p| over the eight phase boundaries 31->32 ... 223->224, 255->256
    dnl_lsb          = max |DNL_p| over all 256 steps

Each worst comes with the position or step that gave it, and its sign.  Input that can't give a
figure (a missing position, a missing or extra edge, an empty, garbled, unsorted or NaN edge list)
raises SweepError, a ValueError with a message naming what is wrong; nothing returns 0 for it.
"""

from __future__ import annotations

import numbers
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass

import numpy as np

__all__ = ["SweepError", "RotatorSweep", "position", "position_time", "sweep_times",
           "inl_dnl", "rotator_sweep", "POSITIONS", "CODES", "PHASES", "BOUNDARIES", "MEAN_CYCLES"]

CODES = 32            # DTC codes in one phase gap
PHASES = 8            # phases selected by sel
POSITIONS = CODES * PHASES            # 256 positions span the period
BOUNDARIES = tuple((CODES * k - 1, CODES * k) for k in range(1, PHASES + 1))   # (31, 32) ... (255, 256)
MEAN_CYCLES = 2       # cycles after settling whose edges are averaged (specification)


class SweepError(ValueError):
    """The sweep's edges can't give a figure: no INL or DNL may be printed."""


@dataclass(frozen=True)
class RotatorSweep:
    """The sweep's figures.  t, inl and dnl are arrays over p; the worsts are magnitudes with the
    position (inl_position) or step (dnl_step, dnl_boundary: (p, p + 1)) that gave them and their sign."""
    t: np.ndarray               # t_p, s, p = 0..255, unwrapped; t_0 in [0, T)
    period: float               # T, s
    lsb: float                  # (t_255 - t_0)/255, s
    inl: np.ndarray             # INL_p, LSB, signed, p = 0..255 (0 at both ends)
    dnl: np.ndarray             # DNL_p, LSB, signed, step p -> p + 1, p = 0..255
    inl_lsb: float
    inl_position: int
    inl_signed_lsb: float
    dnl_boundary_lsb: float
    dnl_boundary: tuple[int, int]
    dnl_boundary_signed_lsb: float
    dnl_lsb: float
    dnl_step: tuple[int, int]
    dnl_signed_lsb: float

    def figures(self) -> dict[str, float]:
        """The bench's printed figures (rotator.inl_lsb, dnl_boundary_lsb, dnl_lsb) and the LSB in ps."""
        return {"inl_lsb": self.inl_lsb, "dnl_boundary_lsb": self.dnl_boundary_lsb,
                "dnl_lsb": self.dnl_lsb, "lsb_ps": self.lsb * 1e12}


def _period(fin) -> float:
    try:
        fin = float(fin)
    except (TypeError, ValueError):
        raise SweepError(f"input frequency fin must be a number (got {fin!r})") from None
    if not np.isfinite(fin) or fin <= 0:
        raise SweepError(f"input frequency fin must be finite and positive (got {fin})")
    return 1.0 / fin


def _edges(x, what: str) -> np.ndarray:
    """Edge times: 1-D, not empty, finite, strictly increasing."""
    if x is None:
        raise SweepError(f"{what}: no edge list (None)")
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise SweepError(f"{what}: edge times are not numbers ({err})") from None
    if x.ndim != 1:
        raise SweepError(f"{what}: edge times must be a 1-D array (got shape {x.shape})")
    if x.size == 0:
        raise SweepError(f"{what}: no edges (empty array; did the signal never cross?)")
    bad = np.nonzero(~np.isfinite(x))[0]
    if bad.size:
        raise SweepError(f"{what}: edge {int(bad[0])} is not finite ({x[bad[0]]})")
    back = np.nonzero(np.diff(x) <= 0)[0]
    if back.size:
        i = int(back[0])
        raise SweepError(f"{what}: edge times not strictly increasing at edge {i + 1} "
                         f"({x[i]!r} then {x[i + 1]!r})")
    return x


def _index(x, what: str, top: int) -> int:
    """An integer in [0, top) (bool and non-integral values refused)."""
    if isinstance(x, (bool, np.bool_)) or not isinstance(x, numbers.Integral):
        raise SweepError(f"{what} must be an integer (got {x!r})")
    x = int(x)
    if not 0 <= x < top:
        raise SweepError(f"{what} must be in 0..{top - 1} (got {x})")
    return x


def position(sel, code) -> int:
    """p = 32 sel + code, sel 0..7, code 0..31."""
    return CODES * _index(sel, "sel", PHASES) + _index(code, "code", CODES)


def _cycles(cycles) -> list[int]:
    if cycles is None or isinstance(cycles, (str, bytes)) or not isinstance(cycles, Iterable):
        raise SweepError(f"cycles must be a sequence of phase-0 edge indices (got {cycles!r})")
    out = []
    for n in cycles:
        if isinstance(n, (bool, np.bool_)) or not isinstance(n, numbers.Integral):
            raise SweepError(f"cycle index must be an integer (got {n!r})")
        if n < 0:
            raise SweepError(f"cycle index must be 0 or more (got {int(n)})")
        out.append(int(n))
    if not out:
        raise SweepError("no cycles given: the mean needs at least one phase-0 edge")
    if len(set(out)) != len(out):
        raise SweepError(f"cycles given twice: {sorted(out)}")
    return sorted(out)


def position_time(t_ref, t_out, fin, cycles: Sequence[int], what: str = "position") -> float:
    """t_p modulo T, in [0, T): the lane's output edge after each named phase-0 edge, less that edge,
    averaged over the named cycles (indices into t_ref).

    The first named cycle n0 takes the first output edge at or after t_ref[n0], which must come within
    1.5 T (else an edge is missing): its delay d0.  Every named cycle n then takes the output edge
    nearest to t_ref[n] + d0, which must lie within T/2 of it (else an edge is missing), so that a
    lane edge a hair before its phase-0 edge in one cycle and after it in the next reads as that
    (mean near 0 or T), not as one edge read twice.  Output edges next to a used one must lie T/2 to
    1.5 T away (else an extra edge, a glitch, or a missing one); so must the phase-0 edges next to a
    named one.
    """
    T = _period(fin)
    ref = _edges(t_ref, f"{what}: phase-0 edges")
    out = _edges(t_out, f"{what}: output edges")
    cyc = _cycles(cycles)
    for n in cyc:
        if n >= ref.size:
            raise SweepError(f"{what}: phase-0 edge {n} asked for, only {ref.size} recorded")
        for j in (n - 1, n + 1):
            if 0 <= j < ref.size:
                gap = abs(ref[j] - ref[n])
                if not 0.5 * T <= gap <= 1.5 * T:
                    raise SweepError(f"{what}: phase-0 edges {min(j, n)} and {max(j, n)} are "
                                     f"{gap / T:.3f} T apart (a missing or extra reference edge)")
    n0 = cyc[0]
    k = int(np.searchsorted(out, ref[n0], side="left"))
    if k >= out.size:
        raise SweepError(f"{what}: no output edge after phase-0 edge {n0} (at {ref[n0]:.6e} s): "
                         "a missing edge")
    d0 = out[k] - ref[n0]
    if d0 >= 1.5 * T:
        raise SweepError(f"{what}: the first output edge after phase-0 edge {n0} comes "
                         f"{d0 / T:.3f} T after it: a missing edge")
    ds = []
    for n in cyc:
        want = ref[n] + d0
        k = int(np.argmin(np.abs(out - want)))
        a = out[k]
        if abs(a - want) >= 0.5 * T:
            raise SweepError(f"{what}: no output edge within T/2 of {want:.6e} s (cycle {n}, "
                             f"{d0 * 1e12:.2f} ps after phase-0 edge {n}): a missing edge")
        for j in (k - 1, k + 1):
            if 0 <= j < out.size:
                gap = abs(out[j] - a)
                if gap < 0.5 * T:
                    raise SweepError(f"{what}: output edges at {min(a, out[j]):.6e} s and "
                                     f"{max(a, out[j]):.6e} s are {gap * 1e12:.2f} ps apart, "
                                     f"under T/2 (an extra edge, a glitch), at cycle {n}")
                if gap > 1.5 * T:
                    raise SweepError(f"{what}: output edges at {min(a, out[j]):.6e} s and "
                                     f"{max(a, out[j]):.6e} s are {gap / T:.3f} T apart "
                                     f"(a missing edge), at cycle {n}")
        ds.append(a - ref[n])
    return float(np.mod(np.mean(ds), T))


def _positions(edges) -> list[tuple[int, object]]:
    """[(p, (t_ref, t_out))] from a mapping p -> (t_ref, t_out) or an iterable of (p, t_ref, t_out),
    in any order; every position 0..255 exactly once."""
    if isinstance(edges, Mapping):
        items = list(edges.items())
    elif edges is None or isinstance(edges, (str, bytes)) or not isinstance(edges, Iterable):
        raise SweepError(f"edges must map each position to (phase-0 edges, output edges) "
                         f"(got {type(edges).__name__})")
    else:
        items = []
        for row in edges:
            if not isinstance(row, (tuple, list)) or len(row) != 3:
                raise SweepError(f"each sweep row must be (position, phase-0 edges, output edges) "
                                 f"(got {row!r:.80})")
            items.append((row[0], (row[1], row[2])))
    seen: dict[int, object] = {}
    for p, pair in items:
        p = _index(p, "position", POSITIONS)
        if p in seen:
            raise SweepError(f"position {p} given twice")
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise SweepError(f"position {p}: expected (phase-0 edges, output edges), got {pair!r:.80}")
        seen[p] = pair
    missing = [p for p in range(POSITIONS) if p not in seen]
    if missing:
        show = ", ".join(str(p) for p in missing[:8]) + (", ..." if len(missing) > 8 else "")
        raise SweepError(f"{len(missing)} of {POSITIONS} positions missing: {show}")
    return sorted(seen.items())


def sweep_times(edges, fin, cycles: Sequence[int]) -> np.ndarray:
    """t_p for p = 0..255, s, unwrapped over the sweep (t_0 in [0, T)).

    edges: a mapping p -> (phase-0 edges, output edges), or an iterable of (p, phase-0 edges, output
    edges), in any order, every position once; cycles: the phase-0 edge indices to average (the same
    for every position).
    """
    T = _period(fin)
    d = np.array([position_time(ref, out, fin, cycles, what=f"position {p}")
                  for p, (ref, out) in _positions(edges)])
    step = np.diff(d)
    step -= T * np.round(step / T)
    return d[0] + np.concatenate(([0.0], np.cumsum(step)))


def _worst(x: np.ndarray) -> int:
    """Index of the largest |x| (the first of equal ones)."""
    return int(np.argmax(np.abs(x)))


def inl_dnl(t, fin) -> RotatorSweep:
    """The figures from t_p (s, p = 0..255, already unwrapped: see sweep_times).  t_p is known modulo
    T only (a latency of a period more or less is the same edge train); the figures do not depend on it."""
    T = _period(fin)
    if t is None:
        raise SweepError("no position times (None)")
    try:
        t = np.asarray(t, dtype=float)
    except (TypeError, ValueError) as err:
        raise SweepError(f"position times are not numbers ({err})") from None
    if t.ndim != 1 or t.size != POSITIONS:
        raise SweepError(f"position times must be a 1-D array of {POSITIONS} (got shape {t.shape})")
    bad = np.nonzero(~np.isfinite(t))[0]
    if bad.size:
        raise SweepError(f"position {int(bad[0])}: time is not finite ({t[bad[0]]})")
    jump = np.nonzero(np.abs(np.diff(t)) > T / 2)[0]
    if jump.size:
        j = int(jump[0])
        raise SweepError(f"position times jump by {(t[j + 1] - t[j]) / T:+.3f} T from {j} to {j + 1}: "
                         "not unwrapped over the period (a step is T/256)")
    fs = t[-1] - t[0]
    if not fs > 0:
        raise SweepError(f"full scale t_255 - t_0 = {fs * 1e12:.3f} ps is not positive: "
                         "no LSB (the sweep does not advance)")
    lsb = fs / (POSITIONS - 1)
    p = np.arange(POSITIONS)
    inl = (t - t[0] - p * lsb) / lsb
    dnl = np.diff(np.append(t, t[0] + T)) / lsb - 1
    i = _worst(inl)
    s = _worst(dnl)
    ends = np.array([a for a, _ in BOUNDARIES])
    b = int(ends[_worst(dnl[ends])])
    return RotatorSweep(t=t, period=T, lsb=float(lsb), inl=inl, dnl=dnl,
                        inl_lsb=float(abs(inl[i])), inl_position=i, inl_signed_lsb=float(inl[i]),
                        dnl_boundary_lsb=float(abs(dnl[b])), dnl_boundary=(b, b + 1),
                        dnl_boundary_signed_lsb=float(dnl[b]),
                        dnl_lsb=float(abs(dnl[s])), dnl_step=(s, s + 1), dnl_signed_lsb=float(dnl[s]))


def rotator_sweep(edges, fin, cycles: Sequence[int]) -> RotatorSweep:
    """INL and DNL of a sweep of all 256 positions from its edge times (see sweep_times, inl_dnl)."""
    return inl_dnl(sweep_times(edges, fin, cycles), fin)
