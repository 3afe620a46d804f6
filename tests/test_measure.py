"""The loop's figures on synthetic edges: known offsets, patterns, ordering, no lock, bad input."""

import numpy as np
import pytest

from pohtap.edges import crossings
from pohtap.measure import (NotLocked, dj_pp_ps, lock_span, lock_window, loop_errors,
                            power_mw, static_phase_error_ps, window_means)

FIN = 2.5e9
T = 1 / FIN
PS = 1e-12
T_RX = 55 * PS          # input edge to P0 edge


def synth(e, t_start=2e-9, t_rx=T_RX):
    """Edges of a loop whose error is e(n) = t(P8, n) - t(P0, n+1), n = 0..len(e)-1.

    P0(n) = t_start + n T for n = 0..len(e); P8(n) = P0(n+1) + e(n); the ideal input
    leads P0 by t_rx and has one more edge before the first.
    """
    e = np.asarray(e, dtype=float)
    t_p0 = t_start + T * np.arange(e.size + 1)
    t_p8 = t_p0[1:] + e
    t_in = np.concatenate(([t_p0[0] - T], t_p0)) - t_rx
    return t_p8, t_p0, t_in


def pattern8(n, amp=0.5 * PS, offset=0.0):
    """An eight-cycle pattern (four cycles +amp, four -amp), as the divided clock leaves."""
    return offset + amp * np.tile([1, 1, 1, 1, -1, -1, -1, -1], n // 8 + 1)[:n]


# ---------------------------------------------------------------- known offset and pattern

@pytest.mark.parametrize("off_ps", [2.5, -2.5, 0.3])
def test_constant_offset(off_ps):
    t_p8, t_p0, t_in = synth(np.full(300, off_ps * PS))
    assert static_phase_error_ps(t_p8, t_p0, FIN) == pytest.approx(abs(off_ps), abs=1e-6)
    assert dj_pp_ps(t_p8, t_in, t_p0, FIN) == pytest.approx(0.0, abs=1e-6)


def test_loop_errors_values_and_pairing():
    e = np.linspace(-3, 3, 50) * PS
    t_p8, t_p0, _ = synth(e)
    tp, got = loop_errors(t_p8, t_p0, FIN)
    assert np.array_equal(tp, t_p8)
    assert got == pytest.approx(e, abs=1e-18)


def test_eight_cycle_pattern():
    e = pattern8(400, 0.5 * PS, offset=1.0 * PS)
    t_p8, t_p0, t_in = synth(e)
    assert static_phase_error_ps(t_p8, t_p0, FIN) == pytest.approx(1.0, abs=1e-6)
    assert dj_pp_ps(t_p8, t_in, t_p0, FIN) == pytest.approx(1.0, abs=1e-6)


def test_dj_reads_only_the_window():
    """A +-3 ps pattern before the window does not reach DJ; lock is read on the last 128."""
    e = np.concatenate((pattern8(200, 3 * PS), pattern8(200, 0.25 * PS)))
    t_p8, t_p0, t_in = synth(e)
    assert dj_pp_ps(t_p8, t_in, t_p0, FIN) == pytest.approx(0.5, abs=1e-6)


def test_dj_counts_input_jitter_not_p0():
    """DJ is against the ideal input: a wander of the P0 tap common to P8 still shows."""
    n = 300
    wander = 0.4 * PS * np.sin(2 * np.pi * np.arange(n + 1) / 16)
    t_p8, t_p0, t_in = synth(np.full(n, 1 * PS))
    t_p0 = t_p0 + wander
    t_p8 = t_p8 + wander[1:]                     # e unchanged
    assert static_phase_error_ps(t_p8, t_p0, FIN) == pytest.approx(1.0, abs=1e-6)
    w = wander[-128:]
    assert dj_pp_ps(t_p8, t_in, t_p0, FIN) == pytest.approx((w.max() - w.min()) / PS, abs=1e-6)


def test_lock_span_and_power_window():
    t_p8, t_p0, _ = synth(np.full(300, 1 * PS))
    t0, t1 = lock_span(t_p8, t_p0, FIN)
    assert t0 == t_p8[-128] and t1 == t_p8[-1]


# ---------------------------------------------------------------- ordering

def test_p8_edges_before_first_p0_edge():
    """The P0 record starts late: the first P8 edges have no P0 edge within T/2."""
    e = np.full(300, 2.5 * PS)
    t_p8, t_p0, _ = synth(e)
    tp, got = loop_errors(t_p8, t_p0[3:], FIN)
    assert tp[0] == t_p8[2] and got.size == 298       # P8(0), P8(1) dropped
    assert got == pytest.approx(e[2:], abs=1e-18)
    assert static_phase_error_ps(t_p8, t_p0[3:], FIN) == pytest.approx(2.5, abs=1e-6)


def test_p8_edge_before_first_p0_edge_pairs_when_near():
    """With a negative error a P8 edge may precede its own P0 edge, also the record's first."""
    e = np.full(300, -2.5 * PS)
    t_p8, t_p0, _ = synth(e)
    tp, got = loop_errors(t_p8, t_p0[3:], FIN)
    assert tp[0] == t_p8[2] and tp[0] < t_p0[3]
    assert got[0] == pytest.approx(-2.5 * PS, abs=1e-18)


def test_extra_p8_edges_without_pair_are_dropped():
    e = pattern8(300, 0.5 * PS, offset=2 * PS)
    t_p8, t_p0, t_in = synth(e)
    extra = np.concatenate(([t_p0[0] - 0.8 * T], t_p8, [t_p0[-1] + 0.7 * T]))
    tp, got = loop_errors(extra, t_p0, FIN)
    assert np.array_equal(tp, t_p8) and got.size == 300
    assert static_phase_error_ps(extra, t_p0, FIN) == pytest.approx(2.0, abs=1e-6)
    assert dj_pp_ps(extra, t_in, t_p0, FIN) == pytest.approx(1.0, abs=1e-6)


def test_midway_p8_edge_has_no_pair():
    t_p0 = np.array([0.0, 1.0, 2.0]) * T
    tp, got = loop_errors([0.5 * T, 1.0 * T + 1 * PS], t_p0, FIN)
    assert tp.tolist() == [1.0 * T + 1 * PS]


def test_glitch_on_p8_raises():
    t_p8, t_p0, _ = synth(np.full(300, 1 * PS))
    glitch = np.sort(np.append(t_p8, t_p8[250] + 100 * PS))
    with pytest.raises(ValueError, match="extra edge"):
        loop_errors(glitch, t_p0, FIN)


def test_missing_p8_edge_inside_window_raises():
    t_p8, t_p0, t_in = synth(np.full(300, 1 * PS))
    gap = np.delete(t_p8, 250)
    with pytest.raises(ValueError, match="consecutive"):
        static_phase_error_ps(gap, t_p0, FIN)
    with pytest.raises(ValueError, match="consecutive"):
        dj_pp_ps(gap, t_in, t_p0, FIN)


def test_unsorted_edges_raise():
    t_p8, t_p0, _ = synth(np.full(300, 1 * PS))
    shuffled = t_p8.copy()
    shuffled[[10, 11]] = shuffled[[11, 10]]
    with pytest.raises(ValueError, match="P8: edge times not strictly increasing at edge 11"):
        static_phase_error_ps(shuffled, t_p0, FIN)


# ---------------------------------------------------------------- lock

def test_lock_window_last_n():
    e = np.concatenate((np.full(100, 30 * PS), np.full(200, 1 * PS)))
    assert lock_window(e) == slice(172, 300)
    assert lock_window(e, n=16, m=4) == slice(284, 300)
    edge = np.full(200, 4 * PS)                       # at the limit is inside it
    assert lock_window(edge) == slice(72, 200)


def test_drifting_error_never_locks():
    e = np.linspace(-30, 30, 400) * PS
    t_p8, t_p0, t_in = synth(e)
    assert lock_window(loop_errors(t_p8, t_p0, FIN)[1]) is None
    with pytest.raises(NotLocked, match="no lock"):
        static_phase_error_ps(t_p8, t_p0, FIN)
    with pytest.raises(NotLocked):
        dj_pp_ps(t_p8, t_in, t_p0, FIN)
    with pytest.raises(NotLocked):
        lock_span(t_p8, t_p0, FIN)


def test_one_cycle_out_of_limit_in_window_is_not_lock():
    e = np.full(300, 1 * PS)
    e[250] = 4.5 * PS
    t_p8, t_p0, _ = synth(e)
    with pytest.raises(NotLocked, match="4.50 ps"):
        static_phase_error_ps(t_p8, t_p0, FIN)


def acquisition_tail(n=300, start_ps=-3.5, end_ps=3.0, tau=60.0):
    """A first-order approach from start_ps to end_ps with a time constant of tau cycles."""
    k = np.arange(n)
    return (end_ps + (start_ps - end_ps) * np.exp(-k / tau)) * PS


def test_window_holding_the_acquisition_tail_is_not_lock():
    """Inside 4 ps on all of the last 128 cycles, but still rising: no lock, no figure."""
    e = acquisition_tail(300, start_ps=-30, end_ps=3.0, tau=60.0)
    assert np.all(np.abs(e[-128:]) <= 4 * PS)
    first, last = window_means(e)
    assert last - first > 0.25 * PS
    t_p8, t_p0, t_in = synth(e)
    assert lock_window(loop_errors(t_p8, t_p0, FIN)[1]) is None
    with pytest.raises(NotLocked, match="has not settled"):
        static_phase_error_ps(t_p8, t_p0, FIN)
    with pytest.raises(NotLocked, match="first and last 32 cycles"):
        dj_pp_ps(t_p8, t_in, t_p0, FIN)
    with pytest.raises(NotLocked):
        lock_span(t_p8, t_p0, FIN)


def test_settled_tail_is_lock():
    """The same approach run on until its residue is far below 0.25 ps over the window."""
    e = acquisition_tail(700, start_ps=-30, end_ps=3.0, tau=60.0)
    first, last = window_means(e)
    assert abs(last - first) < 0.25 * PS
    t_p8, t_p0, _ = synth(e)
    assert static_phase_error_ps(t_p8, t_p0, FIN) == pytest.approx(3.0, abs=0.05)


def test_settled_test_at_its_limit():
    """Means 0.24 ps apart settle; 0.26 ps apart do not (a step at the window's middle)."""
    for step, locked in ((0.24, True), (0.26, False)):
        e = np.full(300, 1.0 * PS)
        e[-64:] += step * PS
        assert (lock_window(e) is not None) == locked


def test_window_means_reads_the_window_ends():
    e = np.concatenate((np.full(172, 9 * PS), np.full(32, -1 * PS), np.zeros(64), np.full(32, 2 * PS)))
    first, last = window_means(e)
    assert first == pytest.approx(-1 * PS)
    assert last == pytest.approx(2 * PS)
    with pytest.raises(ValueError, match="settling span"):
        window_means(e, m=65)
    with pytest.raises(ValueError, match="settling span"):
        window_means(e, m=0)


def test_not_locked_is_not_a_value_error():
    assert not issubclass(NotLocked, ValueError)


def test_too_few_cycles_for_the_window():
    t_p8, t_p0, t_in = synth(np.full(100, 1 * PS))
    with pytest.raises(ValueError, match="only 100 paired"):
        static_phase_error_ps(t_p8, t_p0, FIN)
    with pytest.raises(ValueError, match="only 100 paired"):
        dj_pp_ps(t_p8, t_in, t_p0, FIN)


@pytest.mark.parametrize("n, limit, msg", [(0, 4 * PS, "positive integer"),
                                           (12.5, 4 * PS, "positive integer"),
                                           (128, 0.0, "limit"),
                                           (128, float("nan"), "limit")])
def test_lock_window_bad_arguments(n, limit, msg):
    with pytest.raises(ValueError, match=msg):
        lock_window(np.zeros(200), n=n, limit=limit)


def test_lock_window_garbled():
    e = np.zeros(200)
    e[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        lock_window(e)
    with pytest.raises(ValueError, match="only 0 paired"):
        lock_window([])


# ---------------------------------------------------------------- missing and garbled edges

def test_empty_edges_raise():
    t_p8, t_p0, t_in = synth(np.full(300, 1 * PS))
    with pytest.raises(ValueError, match="P8: no edges"):
        static_phase_error_ps([], t_p0, FIN)
    with pytest.raises(ValueError, match="P0: no edges"):
        static_phase_error_ps(t_p8, np.array([]), FIN)
    with pytest.raises(ValueError, match="input: no edges"):
        dj_pp_ps(t_p8, [], t_p0, FIN)


def test_signal_that_never_crosses_gives_no_figure():
    t = np.linspace(0, 200e-9, 20001)
    stuck = np.full(t.size, 0.02)                     # P8 stuck low
    p0 = 0.35 + 0.35 * np.sin(2 * np.pi * FIN * t)
    t_p8 = crossings(t, stuck, 0.35)
    t_p0 = crossings(t, p0, 0.35)
    assert t_p8.size == 0
    with pytest.raises(ValueError, match="P8: no edges"):
        static_phase_error_ps(t_p8, t_p0, FIN)


@pytest.mark.parametrize("where", ["p8", "p0", "in"])
def test_nan_edge_raises(where):
    t_p8, t_p0, t_in = synth(np.full(300, 1 * PS))
    arrays = {"p8": t_p8, "p0": t_p0, "in": t_in}
    arrays[where] = arrays[where].copy()
    arrays[where][200] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        dj_pp_ps(arrays["p8"], arrays["in"], arrays["p0"], FIN)


def test_time_going_backwards_raises():
    t_p8, t_p0, t_in = synth(np.full(300, 1 * PS))
    back = t_p0.copy()
    back[150] = back[148]
    with pytest.raises(ValueError, match="P0: edge times not strictly increasing"):
        static_phase_error_ps(t_p8, back, FIN)
    with pytest.raises(ValueError, match="input: edge times not strictly increasing"):
        dj_pp_ps(t_p8, t_in[::-1], t_p0, FIN)


@pytest.mark.parametrize("fin", [0.0, -2.5e9, float("nan"), float("inf")])
def test_bad_frequency_raises(fin):
    t_p8, t_p0, _ = synth(np.full(300, 1 * PS))
    with pytest.raises(ValueError, match="fin"):
        static_phase_error_ps(t_p8, t_p0, fin)


def test_two_dimensional_edges_raise():
    t_p8, t_p0, _ = synth(np.full(300, 1 * PS))
    with pytest.raises(ValueError, match="1-D"):
        loop_errors(t_p8.reshape(2, -1), t_p0, FIN)


def test_dj_without_input_edge_before_window_raises():
    t_p8, t_p0, t_in = synth(np.full(300, 1 * PS))
    with pytest.raises(ValueError, match="no input edge at or before"):
        dj_pp_ps(t_p8, t_in[t_in > t_p8[-1] - 10 * T], t_p0, FIN)


def test_dj_pairing_slip_raises():
    """P8 sits on the input edge: the latest input edge at or before it flips between
    cycles, and the spread would read about T. That is an error, not a jitter figure."""
    t_p8, t_p0, t_in = synth(pattern8(300, 0.5 * PS), t_rx=0.0)
    with pytest.raises(ValueError, match="slipped"):
        dj_pp_ps(t_p8, t_in, t_p0, FIN)


# ---------------------------------------------------------------- power

def test_power_constant_current():
    t = np.linspace(0, 100e-9, 1001)
    # ngspice: current into the + terminal, so a supply delivering 1 mA reads -1 mA
    assert power_mw(t, {"i(vdd)": np.full(t.size, -1e-3)}, 0.7, 10e-9, 90e-9) == \
        pytest.approx(0.7, rel=1e-12)


def test_power_sums_every_source():
    t = np.linspace(0, 100e-9, 1001)
    cur = {"i(vdd_dll)": np.full(t.size, -1e-3), "i(vdd_rot)": np.full(t.size, -0.5e-3)}
    assert power_mw(t, cur, 0.7, 10e-9, 90e-9) == pytest.approx(1.05, rel=1e-12)


def test_power_window_ends_between_points():
    """A current rising linearly; the trapezoid is exact for it, ends interpolated."""
    t = np.linspace(0, 100e-9, 101)              # 1 ns points
    i = -(1e-3 + 1e4 * t)                        # -1 mA at 0, -2 mA at 100 ns
    t0, t1 = 12.3e-9, 77.7e-9
    mean = 1e-3 + 1e4 * (t0 + t1) / 2
    assert power_mw(t, {"i(vdd)": i}, 0.7, t0, t1) == pytest.approx(0.7 * mean * 1e3, rel=1e-12)


def test_power_ripple_averages_out_over_whole_periods():
    t = np.linspace(0, 40e-9, 40001)
    i = -1e-3 * (1 + 0.8 * np.sin(2 * np.pi * FIN * t))
    assert power_mw(t, {"i(vdd)": i}, 0.7, 4e-9, 4e-9 + 64 * T) == pytest.approx(0.7, rel=1e-5)


def test_power_over_lock_span():
    t_p8, t_p0, _ = synth(np.full(300, 1 * PS))
    t = np.linspace(0, t_p8[-1] + 1e-9, 100001)
    t0, t1 = lock_span(t_p8, t_p0, FIN)
    assert power_mw(t, {"i(vdd)": np.full(t.size, -2e-3)}, 0.7, t0, t1) == \
        pytest.approx(1.4, rel=1e-12)


@pytest.mark.parametrize("cur, vdd, t0, t1, msg", [
    ({}, 0.7, 10e-9, 90e-9, "no supply currents"),
    ({"i(vdd)": +1e-3}, 0.7, 10e-9, 90e-9, "sign convention"),      # sign forgotten
    ({"i(vdd)": -1e-3}, 0.7, 90e-9, 10e-9, "empty"),
    ({"i(vdd)": -1e-3}, 0.7, 10e-9, 10e-9, "empty"),
    ({"i(vdd)": -1e-3}, 0.7, 10e-9, 120e-9, "outside the simulated time"),
    ({"i(vdd)": -1e-3}, 0.0, 10e-9, 90e-9, "vdd"),
    ({"i(vdd)": -1e-3}, 0.7, float("nan"), 90e-9, "not finite"),
])
def test_power_bad_input_raises(cur, vdd, t0, t1, msg):
    t = np.linspace(0, 100e-9, 1001)
    cur = {k: np.full(t.size, v) for k, v in cur.items()}
    with pytest.raises(ValueError, match=msg):
        power_mw(t, cur, vdd, t0, t1)


def test_power_garbled_arrays_raise():
    t = np.linspace(0, 100e-9, 1001)
    i = np.full(t.size, -1e-3)
    with pytest.raises(ValueError, match="i\\(vdd\\): time has 1001 points, value has 1000"):
        power_mw(t, {"i(vdd)": i[:-1]}, 0.7, 10e-9, 90e-9)
    bad = i.copy()
    bad[500] = np.nan
    with pytest.raises(ValueError, match="value is not finite"):
        power_mw(t, {"i(vdd)": bad}, 0.7, 10e-9, 90e-9)
    back = t.copy()
    back[300] = back[299] - 1e-12
    with pytest.raises(ValueError, match="not strictly increasing"):
        power_mw(back, {"i(vdd)": i}, 0.7, 10e-9, 90e-9)
    with pytest.raises(ValueError, match="at least 2 points"):
        power_mw([], {"i(vdd)": []}, 0.7, 10e-9, 90e-9)
