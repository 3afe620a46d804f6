"""Edge times of a sampled waveform.

The specification reads every time at a vdd/2 crossing, on rising edges, interpolated
between time points. A sample counts as high when v >= level, low when v < level; an edge
is a change of that state between two neighbouring points, placed by linear
interpolation inside the interval:

    t_x = t_i + (level - v_i) * (t_{i+1} - t_i) / (v_{i+1} - v_i)

On a smooth edge sampled at step h the error of t_x is about v'' h^2 / (8 v'), so the
benches keep at least 200 steps a cycle where sub-picosecond timing is read.
"""

from __future__ import annotations

import numpy as np

__all__ = ["crossings", "as_series"]


def as_series(t, v, what: str = "signal") -> tuple[np.ndarray, np.ndarray]:
    """Validate a sampled waveform; return (t, v) as float arrays.

    Raises ValueError unless t and v are 1-D, of the same length, with at least two
    points, finite, and t strictly increasing.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{what}: time and value must be 1-D arrays "
                         f"(got shapes {t.shape} and {v.shape})")
    if t.size != v.size:
        raise ValueError(f"{what}: time has {t.size} points, value has {v.size}")
    if t.size < 2:
        raise ValueError(f"{what}: needs at least 2 points, got {t.size}")
    for name, arr in (("time", t), ("value", v)):
        bad = np.nonzero(~np.isfinite(arr))[0]
        if bad.size:
            raise ValueError(f"{what}: {name} is not finite at point {int(bad[0])} "
                             f"({arr[bad[0]]}); {bad.size} such points")
    step = np.diff(t)
    bad = np.nonzero(step <= 0)[0]
    if bad.size:
        i = int(bad[0])
        raise ValueError(f"{what}: time not strictly increasing at point {i + 1} "
                         f"({t[i]!r} then {t[i + 1]!r})")
    return t, v


def crossings(t, v, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level (rising or falling), linearly interpolated.

    A signal that never crosses gives an empty array; what that means is for the
    measurement to say.
    """
    t, v = as_series(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"crossing level is not finite ({level})")
    high = v >= level
    if rising:
        idx = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        idx = np.nonzero(high[:-1] & ~high[1:])[0]
    t0, t1 = t[idx], t[idx + 1]
    v0, v1 = v[idx], v[idx + 1]
    # v0 != v1 on every such interval: one side is >= level, the other < level.
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def follow(taps, t0: float, T: float) -> float | None:
    """The delay from the P0 edge at t0 to its edge at the last tap, followed tap by tap: a stage is
    far shorter than T/2, so each tap's edge is the first edge of the next tap after it. None if the
    edge does not make it (no later edge, or a hop not shorter than T/2: a pulse lost or a runt)."""
    t_k = t0
    for nxt in taps[1:]:
        later = nxt[nxt > t_k]
        if len(later) == 0 or later[0] - t_k >= T / 2:
            return None
        t_k = later[0]
    return float(t_k - t0)
