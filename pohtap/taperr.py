"""The deterministic tap error of the line: where each tap's edge lies against its ideal place.

    e_k = t(Pk) - t(P0) - k T/8,  k = 1..7;   peak = max_k |e_k|

(specification, "How each row is measured", row tap_error; design review F8). P0..P8 are the buffered
taps, P8 the last; in lock t(P8) - t(P0) = T. Each P0 edge is followed through the taps: a tap's edge is
the first edge of that tap after the previous tap's edge, and a hop of T/2 or more (a lost pulse, a runt,
taps given out of order) ends the edge there, so it is left out. Times read as the line settles from a
static start move with the bias's start-up (a geometric decay, edge by edge): each tap's offset from P0 is
taken at its settled value, the final value of d(n) = d_inf + a r^n with the ratio r fitted on the
line's whole delay (pohtap.fit.settle_ratio, settle_fit) and shared by every tap. The edges that show
it must be consecutive, and the last of them within SETTLED_PS of the final value.

The delay-line bench reads it without mismatch; the taps bench reads it for every mismatch seed. Times in
seconds in, seconds out, unless a name says ps.
"""
from __future__ import annotations

import numpy as np

from . import fit

__all__ = ["TapError", "NTAPS", "SETTLED_PS", "follow_taps", "settled_offsets", "offsets_against", "tap_errors",
           "peak"]

NTAPS = 9                # P0..P8
SETTLED_PS = 0.3         # the last edge read lies within this of the settled value
FIRST_EDGE = 2           # edges before this one are not used: the line's first edges start static
MIN_EDGES = 5            # consecutive edges a settling fit needs (fit.settle_ratio)
AGAINST_PS = 0.1         # a run read against its reference: its last difference lies within this of the final
MAX_EDGES = 6            # the latest this many are fitted: the start-up has a faster part that the first
                         # edges still carry (tt, 2.5 GHz, 0.198 V, band 1: D by edge 434.55, 437.93,
                         # 438.75, 439.15, 439.31, 439.41, 439.43 ps from edge 2; one ratio through all
                         # seven reads 439.37 ps, below the last edge, and through the last six 439.45)


class TapError(ValueError):
    """Tap edges from which no tap error can be read (missing, garbled, unsettled)."""


def _tap(x, k: int) -> np.ndarray:
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise TapError(f"tap P{k}: edge times must be a 1-D array (got shape {x.shape})")
    if x.size and not np.all(np.isfinite(x)):
        raise TapError(f"tap P{k}: an edge time is not finite")
    if np.any(np.diff(x) <= 0):
        raise TapError(f"tap P{k}: edge times are not strictly increasing")
    return x


def follow_taps(taps, T: float) -> tuple[np.ndarray, np.ndarray]:
    """Every P0 edge that reaches P8, followed tap by tap. taps: nine arrays of rising-edge times, P0
    first. Returns (index of the P0 edge, times[n, 9]). TapError for a wrong tap count, garbled times,
    a period that is not positive, or no edge that reaches P8."""
    if not np.isfinite(T) or T <= 0:
        raise TapError(f"period T must be finite and positive (got {T})")
    if len(taps) != NTAPS:
        raise TapError(f"{len(taps)} taps given, {NTAPS} needed (P0..P8)")
    taps = [_tap(x, k) for k, x in enumerate(taps)]
    if taps[0].size == 0:
        raise TapError("tap P0 has no edge")
    cur = taps[0].copy()
    times = [cur]
    alive = np.ones(cur.size, dtype=bool)
    for k in range(1, NTAPS):
        x = taps[k]
        j = np.searchsorted(x, cur, side="right")        # the first edge of Pk after P(k-1)'s
        nxt = np.full(cur.size, np.nan)
        has = j < x.size
        nxt[has] = x[j[has]]
        alive &= has & (nxt - cur < T / 2)
        cur = np.where(alive, nxt, cur)
        times.append(cur.copy())
    idx = np.nonzero(alive)[0]
    if idx.size == 0:
        raise TapError("no P0 edge reaches P8 with every hop shorter than T/2 (lost pulses, taps out of "
                       "order, or a run too short)")
    return idx, np.stack(times, axis=1)[idx]


def settled_offsets(idx, times, first: int = FIRST_EDGE, settled: float = SETTLED_PS * 1e-12,
                    info: dict | None = None) -> np.ndarray:
    """Settled offsets t(Pk) - t(P0), k = 0..8, from followed edges (follow_taps): the consecutive
    edges from `first` on, the latest MAX_EDGES of them, the ratio fitted on t(P8) - t(P0), each
    tap's final value with that ratio.
    Where an edge was lost (a pulse eaten near D = 2 T, or at the static start), the edge after it,
    whose line held another history, and those before it are left out. TapError when fewer than
    MIN_EDGES are left or the last one is more than `settled` from the final delay. info gets the
    ratio, the edges used, their delays and the last edge's distance from the final delay."""
    idx = np.asarray(idx, dtype=int)
    times = np.asarray(times, dtype=float)
    if times.ndim != 2 or times.shape[1] != NTAPS or times.shape[0] != idx.size:
        raise TapError(f"times must be (edges, {NTAPS}) with one index an edge (got {times.shape}, "
                       f"{idx.size} indices)")
    off = times - times[:, :1]
    start = first
    gaps = np.nonzero(np.diff(idx) != 1)[0]
    if gaps.size:
        start = max(first, int(idx[gaps[-1] + 1]) + 1)
    elif idx.size and idx[0] > 0:            # edges lost before the first that made it
        start = max(first, int(idx[0]) + 1)
    use = idx >= max(start, int(idx[-1]) - MAX_EDGES + 1)
    n = idx[use]
    if n.size < MIN_EDGES:
        raise TapError(f"{n.size} consecutive edges followed through the line from edge {start} on (edges "
                       f"{idx.tolist()} reached P8), {MIN_EDGES} needed to show it settled")
    d = off[use, NTAPS - 1]
    try:
        r, dinf = fit.settle_ratio(d)
        out = np.array([fit.settle_fit(off[use, k], r) for k in range(NTAPS)])
    except fit.FitError as exc:
        raise TapError(str(exc)) from exc
    gap = float(d[-1] - dinf)
    if info is not None:
        info.update(ratio=r, edges=n, last_gap=gap, delays=d)
    if abs(gap) > settled:
        raise TapError(f"the line has not settled: its last edge is {gap * 1e12:+.3f} ps from its final "
                       f"delay ({settled * 1e12:.2f} ps allowed)")
    return out


def offsets_against(idx, times, ref_idx, ref_times, ref_off, ratio: float, first: int = FIRST_EDGE,
                    settled: float = AGAINST_PS * 1e-12, info: dict | None = None) -> np.ndarray:
    """Settled offsets of a short run read against a reference run of the same deck at a nearby control
    voltage, both started alike from their operating points (follow_taps' edges of each; the reference's
    settled offsets ref_off and its settling ratio, from settled_offsets). Their start-up tails nearly
    cancel edge by edge, so the difference of the two runs' offsets, tap by tap over the consecutive edges
    both carried from `first` on, settles with the reference's ratio to its final value (fit.settle_fit);
    the offsets are ref_off plus it. TapError for garbled input, fewer than two common edges, or a last
    difference more than `settled` from its final value (the tails did not cancel). info gets the edges
    used and the differences of t(P8) - t(P0) edge by edge."""
    idx, ref_idx = np.asarray(idx, dtype=int), np.asarray(ref_idx, dtype=int)
    times, ref_times = np.asarray(times, dtype=float), np.asarray(ref_times, dtype=float)
    for name, (i, t) in (("run", (idx, times)), ("reference", (ref_idx, ref_times))):
        if t.ndim != 2 or t.shape[1] != NTAPS or t.shape[0] != i.size:
            raise TapError(f"{name}: times must be (edges, {NTAPS}) with one index an edge (got {t.shape}, "
                           f"{i.size} indices)")
    ref_off = np.asarray(ref_off, dtype=float)
    if ref_off.shape != (NTAPS,) or not np.all(np.isfinite(ref_off)):
        raise TapError(f"the reference's settled offsets must be {NTAPS} finite values")
    if not np.isfinite(ratio) or not 0 < ratio < 1:
        raise TapError(f"the settling ratio must lie in (0, 1) (got {ratio})")
    both = np.intersect1d(idx[idx >= first], ref_idx)
    if both.size:                       # the consecutive run of common edges that ends at the latest
        gaps = np.nonzero(np.diff(both) != 1)[0]
        both = both[gaps[-1] + 1:] if gaps.size else both
    if both.size < 2:
        raise TapError(f"{both.size} edge(s) from edge {first} on carried by both runs (run {idx.tolist()}, "
                       f"reference {ref_idx.tolist()}), two needed")
    off = times[np.isin(idx, both)] - times[np.isin(idx, both)][:, :1]
    roff = ref_times[np.isin(ref_idx, both)] - ref_times[np.isin(ref_idx, both)][:, :1]
    diff = off - roff
    fin = np.array([fit.settle_fit(diff[:, k], ratio, both) for k in range(NTAPS)])
    gap = float(diff[-1, -1] - fin[-1])
    if info is not None:
        info.update(edges=both, delay_diffs=diff[:, -1], last_gap=gap)
    if abs(gap) > settled:
        raise TapError(f"the run's start-up did not follow its reference's: its last difference in delay is "
                       f"{gap * 1e12:+.3f} ps from its final value ({settled * 1e12:.2f} ps allowed)")
    return ref_off + fin


def tap_errors(offsets, T: float) -> np.ndarray:
    """e_k = t(Pk) - t(P0) - k T/8 for k = 1..7 (seven values, e[0] is e_1)."""
    off = np.asarray(offsets, dtype=float)
    if off.shape != (NTAPS,):
        raise TapError(f"offsets must hold {NTAPS} values, P0..P8 (got shape {off.shape})")
    if not np.all(np.isfinite(off)):
        raise TapError("an offset is not finite")
    if not np.isfinite(T) or T <= 0:
        raise TapError(f"period T must be finite and positive (got {T})")
    if off[0] != 0:
        raise TapError(f"offsets are taken from P0, whose own must be 0 (got {off[0]})")
    if np.any(np.diff(off) <= 0):
        raise TapError("tap offsets do not grow from P0 to P8 (taps out of order)")
    k = np.arange(1, NTAPS - 1)
    return off[1:NTAPS - 1] - k * T / 8


def peak(e) -> tuple[float, int]:
    """(max_k |e_k|, its k), k counted from 1; the first such k where two are equal."""
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or e.size == 0 or not np.all(np.isfinite(e)):
        raise TapError("tap errors must be a non-empty 1-D array of finite values")
    k = int(np.argmax(np.abs(e)))
    return float(abs(e[k])), k + 1
