"""crossings(): interpolated level crossings, on known waveforms and on bad input."""

import numpy as np
import pytest

from pohtap.edges import crossings

VDD = 0.7
HALF = VDD / 2


def test_linear_ramp_is_exact():
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.2, 0.6, 0.7])
    # between 10 ps (0.2 V) and 20 ps (0.6 V): 0.35 V at 10 + 10 * 0.15 / 0.4 ps
    assert crossings(t, v, HALF) == pytest.approx([13.75e-12], abs=1e-20)
    assert crossings(t, v, HALF, rising=False).size == 0


def test_square_wave_rising_and_falling_counts():
    k = np.arange(4100)                   # 1 ps steps
    t = k * 1e-12
    v = np.where(((k + 200) % 400) < 200, VDD, 0.0)   # low for 200 ps, then high for 200 ps
    up = crossings(t, v, HALF)
    down = crossings(t, v, HALF, rising=False)
    assert up.size == 10 and down.size == 10
    assert up[0] == pytest.approx(199.5e-12, abs=1e-20)
    assert np.allclose(np.diff(up), 400e-12, rtol=0, atol=1e-18)
    assert np.allclose(down - up, 200e-12, rtol=0, atol=1e-18)


def tanh_edge(t, tc=200e-12, tau=15e-12):
    return HALF * (1 + np.tanh((t - tc) / tau))


@pytest.mark.parametrize("level", [0.2, HALF, 0.5])
def test_tanh_edge_coarse_within_interpolation_error(level):
    """A tanh edge sampled at 5 ps (coarse against its 15 ps time constant): the crossing
    lies within the linear-interpolation bound max|v''| h^2 / (8 min|v'|) of the exact one."""
    tc, tau, h = 200e-12, 15e-12, 5e-12
    t = np.arange(0.0, 400e-12 + h / 2, h) + 1.3e-12        # grid not aligned with the edge
    v = tanh_edge(t, tc, tau)
    exact = tc + tau * np.arctanh(level / HALF - 1)
    got = crossings(t, v, level)
    assert got.size == 1
    i = np.searchsorted(t, exact) - 1
    s = np.linspace(t[i], t[i + 1], 201)
    x = (s - tc) / tau
    d1 = HALF / tau / np.cosh(x) ** 2                          # v'
    d2 = -2 * HALF / tau**2 * np.tanh(x) / np.cosh(x) ** 2     # v''
    bound = np.max(np.abs(d2)) * h**2 / (8 * np.min(np.abs(d1)))
    err = abs(got[0] - exact)
    assert err <= bound
    if level != HALF:                       # off the inflection point the error is real ...
        assert err > 1e-3 * bound
    # ... and falls as h^2 when the step halves
    t2 = np.arange(0.0, 400e-12 + h / 4, h / 2) + 1.3e-12
    err2 = abs(crossings(t2, tanh_edge(t2, tc, tau), level)[0] - exact)
    assert err2 <= bound / 4


def test_sine_coarse_off_centre_level_all_edges():
    """A 2.5 GHz sine at 20 points a cycle on a non-uniform grid, read at 0.45 V."""
    f, a, level = 2.5e9, 0.3, 0.45
    rng = np.random.default_rng(7)
    h = 1 / f / 20
    t = np.cumsum(rng.uniform(0.6 * h, 1.4 * h, 400))
    v = HALF + a * np.sin(2 * np.pi * f * t)
    ph = np.arcsin((level - HALF) / a)
    got = crossings(t, v, level)
    exact = (ph / (2 * np.pi) + np.arange(0, 30)) / f
    exact = exact[(exact > t[0]) & (exact < t[-1])]
    assert got.size == exact.size
    w = 2 * np.pi * f
    slope_min = a * w * np.cos(ph)                 # |v'| at the crossing (smallest near it
    curv_max = a * w**2                            # is close enough for a coarse bound)
    bound = curv_max * (1.4 * h) ** 2 / (8 * slope_min * 0.7)
    assert np.max(np.abs(got - exact)) <= bound
    falling = crossings(t, v, level, rising=False)
    assert falling.size in (exact.size, exact.size - 1, exact.size + 1)


def test_touching_the_level_counts_once_each_way():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, HALF, 0.0, 0.0])
    assert crossings(t, v, HALF).tolist() == [1.0]
    assert crossings(t, v, HALF, rising=False).tolist() == [1.0]


def test_never_crosses_gives_empty():
    t = np.linspace(0, 1e-9, 50)
    out = crossings(t, np.full(50, 0.1), HALF)
    assert isinstance(out, np.ndarray) and out.size == 0
    assert crossings(t, np.full(50, 0.69), HALF, rising=False).size == 0


@pytest.mark.parametrize("t, v, msg", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], "time has 3 points, value has 2"),
    ([0.0], [0.0], "at least 2 points"),
    ([], [], "at least 2 points"),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], "time is not finite"),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 0.0], "value is not finite"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "not strictly increasing"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], "not strictly increasing"),
    ([[0.0, 1.0]], [[0.0, 1.0]], "1-D"),
])
def test_garbled_input_raises(t, v, msg):
    with pytest.raises(ValueError, match=msg):
        crossings(t, v, HALF)


def test_level_not_finite_raises():
    with pytest.raises(ValueError, match="level"):
        crossings([0.0, 1.0], [0.0, 1.0], float("nan"))
