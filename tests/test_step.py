"""The step comparison (row model_agreement) on synthetic edges of a loop with a known gain g."""

import numpy as np
import pytest

from pohtap.measure import STEP_PS, step_error_pct, step_figures, step_response

FIN = 2.5e9
T = 1 / FIN
PS = 1e-12


def dll_edges(g, n=300, n0=150, offset=1.5 * PS, ripple=0.1 * PS, step=STEP_PS, t_start=2e-9):
    """P0 and P8 edges of a sampled DLL with loop gain g: D(m+1) = D(m) - g e(m-1) (the error of
    cycle m-1, read at P0(m), moves the delay of the edge launched one cycle later), an
    eight-cycle ripple on the line's delay, and the input's edges moved by `step` from edge n0 on.
    Returns t_p8, t_p0 and t_move (the first moved P0 edge)."""
    t_p0 = t_start + T * np.arange(n + 1)
    t_p0[n0:] += step
    pat = ripple * np.tile([1, 1, 1, 1, -1, -1, -1, -1], n // 8 + 2)[:n]
    D = np.empty(n)
    e = np.empty(n)
    D[0] = T + offset
    for m in range(n):
        if m >= 1:
            D[m] = D[m - 1] - g * (e[m - 2] - offset if m >= 2 else 0.0)
        e[m] = t_p0[m] + D[m] + pat[m] - t_p0[m + 1]
    t_p8 = t_p0[:-1] + D + pat
    return t_p8, t_p0, t_p0[n0]


@pytest.mark.parametrize("g", [0.04, 0.063, 0.1])
def test_known_gain_is_fitted(g):
    t_p8, t_p0, t_move = dll_edges(g)
    r = step_response(t_p8, t_p0, FIN, t_move)
    f = step_figures(r, T)
    # x(m+1) = x(m) - g x(m-1) decays by its larger root z, z^2 - z + g = 0: 1 - z = g + g^2 + ...
    z = (1 + np.sqrt(1 - 4 * g)) / 2
    assert f["g"] == pytest.approx(1 - z, rel=0.04)
    assert f["peak"] == pytest.approx(g * STEP_PS, rel=0.03)
    # tau runs from the peak, where the smaller root's transient still adds (15% at g = 0.1)
    assert f["tau"] / T == pytest.approx(-1 / np.log(z), rel=0.15)


def test_the_pattern_before_the_step_is_removed():
    t_p8, t_p0, t_move = dll_edges(0.06, ripple=0.4 * PS)
    r = step_response(t_p8, t_p0, FIN, t_move)
    assert r[0] == pytest.approx(0.0, abs=1e-16)     # the first launched edge is not yet corrected


def test_doubled_gain_scores_above_twenty_percent():
    g = 0.06
    rt = step_response(*dll_edges(g)[:2], FIN, dll_edges(g)[2])
    rm = step_response(*dll_edges(2 * g)[:2], FIN, dll_edges(2 * g)[2])
    assert step_error_pct(rt, rm, T) > 20
    rh = step_response(*dll_edges(g / 2)[:2], FIN, dll_edges(g / 2)[2])
    assert step_error_pct(rt, rh, T) > 20


def test_equal_gain_scores_near_zero_in_both_orders():
    a = step_response(*dll_edges(0.06, ripple=0.1 * PS)[:2], FIN, dll_edges(0.06)[2])
    b = step_response(*dll_edges(0.063, ripple=0.2 * PS)[:2], FIN, dll_edges(0.063)[2])
    assert step_error_pct(a, b, T) < 10
    assert step_error_pct(b, a, T) < 10
    assert step_error_pct(a, b, T) != step_error_pct(b, a, T)


def test_stimulus_cycle_is_checked():
    t_p8, t_p0, t_move = dll_edges(0.06)
    with pytest.raises(ValueError, match="not where t_move says"):
        step_response(t_p8, t_p0, FIN, t_move + 5 * T)


def test_missing_edge_near_the_step_raises():
    t_p8, t_p0, t_move = dll_edges(0.06)
    k = int(np.searchsorted(t_p8, t_move)) + 10
    with pytest.raises(ValueError, match="not consecutive"):
        step_response(np.delete(t_p8, k), t_p0, FIN, t_move)


def test_too_short_a_run_raises():
    t_p8, t_p0, t_move = dll_edges(0.06, n=200, n0=150)
    with pytest.raises(ValueError, match="needs"):
        step_response(t_p8, t_p0, FIN, t_move)
    t_p8, t_p0, t_move = dll_edges(0.06, n0=20)
    with pytest.raises(ValueError, match="before"):
        step_response(t_p8, t_p0, FIN, t_move)


def test_response_that_never_decays_raises():
    with pytest.raises(ValueError, match="never falls"):
        step_figures(np.full(100, 1.0 * PS), T)
    with pytest.raises(ValueError, match="zero"):
        step_figures(np.zeros(100), T)
    with pytest.raises(ValueError, match="not finite"):
        step_figures(np.array([1.0, np.nan, 0.1]) * PS, T)


def test_info_reports_the_settling_before_the_step_and_the_kick():
    t_p8, t_p0, t_move = dll_edges(0.06, offset=1.5 * PS)
    info = {}
    step_response(t_p8, t_p0, FIN, t_move, info=info)
    assert info["pre_means"][0] == pytest.approx(1.5 * PS, abs=1e-15)
    assert info["pre_means"][1] == pytest.approx(1.5 * PS, abs=1e-15)
    assert info["kick"] == pytest.approx(-STEP_PS, abs=1e-15)
