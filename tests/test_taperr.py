"""The tap-error measurement (pohtap.taperr) on synthetic edges with known answers."""
import numpy as np
import pytest

from pohtap import taperr

T = 400e-12


def line_edges(n=10, offsets=None, t_first=200e-12, settle=None, r=0.4, T=T):
    """Nine taps of a line whose edge n leaves P0 at t_first + n T and reaches Pk at offsets[k]
    later; with settle (s), every offset starts that much short, scaled by k/8, and settles by r an edge."""
    offsets = np.arange(9) * T / 8 if offsets is None else np.asarray(offsets, dtype=float)
    t0 = t_first + np.arange(n) * T
    taps = []
    for k in range(9):
        lag = 0.0 if settle is None else -settle * (k / 8) * r ** np.arange(n)
        taps.append(t0 + offsets[k] + lag)
    return taps


def test_follow_reads_every_edge_of_an_ideal_line():
    idx, times = taperr.follow_taps(line_edges(6), T)
    assert idx.tolist() == list(range(6))
    assert times.shape == (6, 9)
    assert np.allclose(times[:, 8] - times[:, 0], T)


def test_known_offset_is_read_at_its_tap():
    off = np.arange(9) * T / 8
    off[3] += 1.5e-12
    idx, times = taperr.follow_taps(line_edges(10, off), T)
    e = taperr.tap_errors(taperr.settled_offsets(idx, times), T)
    assert e[2] == pytest.approx(1.5e-12, abs=1e-16)
    assert np.allclose(np.delete(e, 2), 0, atol=1e-16)


def test_nonlinear_taps_give_each_error():
    # a bowed line: stage delays that grow along it, D = T still
    w = 1 + 0.02 * (np.arange(8) - 3.5)
    off = np.concatenate([[0], np.cumsum(w / w.sum() * T)])
    idx, times = taperr.follow_taps(line_edges(10, off), T)
    e = taperr.tap_errors(taperr.settled_offsets(idx, times), T)
    want = off[1:8] - np.arange(1, 8) * T / 8
    assert np.allclose(e, want, atol=1e-16)
    value, k = taperr.peak(e)
    assert value == pytest.approx(np.max(np.abs(want)))
    assert k == int(np.argmax(np.abs(want))) + 1


def test_settling_from_a_static_start_is_extrapolated():
    off = np.arange(9) * T / 8
    off[5] -= 0.8e-12
    taps = line_edges(9, off, settle=6e-12, r=0.4)
    idx, times = taperr.follow_taps(taps, T)
    info = {}
    got = taperr.settled_offsets(idx, times, info=info)
    assert got == pytest.approx(off, abs=2e-15)
    assert info["ratio"] == pytest.approx(0.4, abs=0.01)
    assert taperr.tap_errors(got, T)[4] == pytest.approx(-0.8e-12, abs=2e-15)


def test_unsettled_line_is_refused():
    taps = line_edges(10, settle=20e-12, r=0.9)
    idx, times = taperr.follow_taps(taps, T)
    with pytest.raises(taperr.TapError, match="not settled"):
        taperr.settled_offsets(idx, times)


def test_peak_picks_the_worst_in_both_orders():
    a = np.array([0.1, -0.5, 0.3, 0, 0, 0, 0.2]) * 1e-12
    assert taperr.peak(a) == (pytest.approx(0.5e-12), 2)
    b = a[::-1]
    assert taperr.peak(b) == (pytest.approx(0.5e-12), 6)
    c = np.array([0.4, 0, 0, 0, 0, 0, -0.45]) * 1e-12
    assert taperr.peak(c)[1] == 7
    assert taperr.peak(c[::-1])[1] == 1


def test_taps_out_of_order_are_refused():
    taps = line_edges(8)
    taps[2], taps[6] = taps[6], taps[2]
    with pytest.raises(taperr.TapError):
        taperr.follow_taps(taps, T)
    off = np.arange(9) * T / 8
    off[[2, 3]] = off[[3, 2]]
    with pytest.raises(taperr.TapError, match="order"):
        taperr.tap_errors(off, T)


def test_lost_pulse_drops_that_edge_only():
    taps = line_edges(10)
    taps[4] = np.delete(taps[4], 5)          # edge 5 dies at P4
    idx, _ = taperr.follow_taps(taps, T)
    assert 5 not in idx.tolist()
    assert 6 in idx.tolist()
    with pytest.raises(taperr.TapError, match="consecutive"):
        taperr.settled_offsets(*taperr.follow_taps(taps, T))


@pytest.mark.parametrize("bad, match", [
    (lambda t: t[:8], "8 taps given, 9 needed"),                                  # a tap missing
    (lambda t: t + [t[8]], "10 taps given, 9 needed"),                            # one too many
    (lambda t: [t[0]] + [np.array([])] * 8, "no P0 edge reaches P8"),             # the line passes nothing
    (lambda t: t[:8] + [np.array([])], "no P0 edge reaches P8"),                  # P8 never switches
    (lambda t: [np.array([])] + t[1:], "tap P0 has no edge"),                     # P0 never switches
    (lambda t: [t[0], t[1][::-1]] + t[2:], "tap P1: .*not strictly increasing"),  # times backwards
    (lambda t: t[:4] + [np.repeat(t[4], 2)] + t[5:], "tap P4: .*not strictly"),   # an edge twice
    (lambda t: [t[0], np.where(np.arange(t[1].size) == 3, np.nan, t[1])] + t[2:],
     "tap P1: .*not finite"),                                                     # not a number
    (lambda t: t[:7] + [np.where(np.arange(t[7].size) == 0, np.inf, t[7])] + t[8:],
     "tap P7: .*not finite"),
    (lambda t: [t[0].reshape(2, -1)] + t[1:], "tap P0: .*1-D"),                   # not 1-D
])
def test_garbled_input_fails_clearly(bad, match):
    with pytest.raises(taperr.TapError, match=match):
        taperr.follow_taps(bad(line_edges(10)), T)


def test_a_stray_early_edge_on_a_tap_is_passed_over():
    # ordering: a tap's edge is the first of that tap after the previous tap's edge, so an edge of P5 that
    # comes before P4's (a glitch at the static start) is not taken for P5's
    off = np.arange(9) * T / 8
    taps = line_edges(10, off)
    taps[5] = np.sort(np.append(taps[5], taps[4][6] - 5e-12))
    idx, times = taperr.follow_taps(taps, T)
    assert idx.tolist() == list(range(10))
    assert np.allclose(times[:, 5] - times[:, 0], off[5])


@pytest.mark.parametrize("k, value", [(1, +0.9e-12), (1, -0.9e-12), (7, +1.1e-12), (7, -1.1e-12)])
def test_known_offset_at_either_end_of_the_line(k, value):
    off = np.arange(9) * T / 8
    off[k] += value
    idx, times = taperr.follow_taps(line_edges(9, off, settle=4e-12, r=0.35), T)
    e = taperr.tap_errors(taperr.settled_offsets(idx, times), T)
    assert e[k - 1] == pytest.approx(value, abs=2e-15)
    assert np.allclose(np.delete(e, k - 1), 0, atol=2e-15)
    assert taperr.peak(e) == (pytest.approx(abs(value), abs=2e-15), k)


def test_settled_delay_names_the_run_that_could_not_be_read():
    from pohtap import delay_line
    taps = line_edges(10, settle=20e-12, r=0.9)
    idx, times = taperr.follow_taps(taps, T)
    with pytest.raises(delay_line.NotMeasured, match="band 3 at 0.412 V: the line has not settled"):
        delay_line.settled_delay({"idx": idx, "times": times}, "band 3 at 0.412 V")
    idx, times = taperr.follow_taps(line_edges(10), T)
    d, off = delay_line.settled_delay({"idx": idx, "times": times}, "ideal")
    assert d == pytest.approx(T) and off == pytest.approx(np.arange(9) * T / 8)


def test_too_few_edges_fail():
    idx, times = taperr.follow_taps(line_edges(4), T)
    with pytest.raises(taperr.TapError, match="needed"):
        taperr.settled_offsets(idx, times)


def test_bad_period_and_shapes_fail():
    with pytest.raises(taperr.TapError):
        taperr.follow_taps(line_edges(6), 0.0)
    with pytest.raises(taperr.TapError):
        taperr.tap_errors(np.zeros(8), T)
    with pytest.raises(taperr.TapError):
        taperr.tap_errors(np.arange(9) * T / 8 + 1e-12, T)      # not taken from P0
    with pytest.raises(taperr.TapError):
        taperr.peak([])
    with pytest.raises(taperr.TapError):
        taperr.peak([0.1, np.nan])


# ------------------------------------------------------------------------------------------------
# a short run read against a reference run (offsets_against)

def started_alike(n, offsets, settle, r=0.4, k_scale=1.0):
    return taperr.follow_taps(line_edges(n, offsets, settle=settle * k_scale, r=r), T)


def test_a_short_run_reads_its_own_offsets_through_its_reference():
    ref_off = np.arange(9) * T / 8
    ref_off[5] -= 0.7e-12
    idx_r, t_r = started_alike(8, ref_off, 3e-12)
    info = {}
    settled = taperr.settled_offsets(idx_r, t_r, info=info)
    assert settled == pytest.approx(ref_off, abs=1e-16)
    # the short run: every offset 1.3 ps longer in proportion (another control voltage), P3 0.2 ps on,
    # the same start-up tail
    off = ref_off * (1 + 1.3e-12 / T)
    off[3] += 0.2e-12
    idx, t = started_alike(5, off, 3e-12)
    got = taperr.offsets_against(idx, t, idx_r, t_r, settled, info["ratio"], info=(i2 := {}))
    assert got == pytest.approx(off, abs=1e-16)
    assert i2["edges"].tolist() == [2, 3, 4]
    assert i2["delay_diffs"] == pytest.approx(np.full(3, 1.3e-12))


def test_a_tail_that_differs_with_the_same_ratio_is_fitted_out():
    ref_off = np.arange(9) * T / 8
    idx_r, t_r = started_alike(8, ref_off, 3e-12)
    idx, t = started_alike(5, ref_off + 1e-12 * np.arange(9) / 8, 3e-12, k_scale=1.05)
    got = taperr.offsets_against(idx, t, idx_r, t_r, ref_off, 0.4)
    assert got[-1] == pytest.approx(T + 1e-12, abs=1e-16)


def test_tails_that_do_not_cancel_are_refused():
    ref_off = np.arange(9) * T / 8
    idx_r, t_r = started_alike(8, ref_off, 3e-12)
    idx, t = started_alike(5, ref_off, 3e-12, k_scale=4.0)    # a start-up four times as deep
    with pytest.raises(taperr.TapError, match="did not follow"):
        taperr.offsets_against(idx, t, idx_r, t_r, ref_off, 0.4)


def test_against_needs_two_common_edges_and_sane_input():
    ref_off = np.arange(9) * T / 8
    idx_r, t_r = started_alike(8, ref_off, 3e-12)
    idx, t = started_alike(3, ref_off, 3e-12)                # edges 0..2: one from edge 2 on
    with pytest.raises(taperr.TapError, match="two needed"):
        taperr.offsets_against(idx, t, idx_r, t_r, ref_off, 0.4)
    idx, t = started_alike(5, ref_off, 3e-12)
    with pytest.raises(taperr.TapError, match="ratio"):
        taperr.offsets_against(idx, t, idx_r, t_r, ref_off, 1.2)
    with pytest.raises(taperr.TapError, match="finite"):
        taperr.offsets_against(idx, t, idx_r, t_r, ref_off[:8], 0.4)
    with pytest.raises(taperr.TapError, match="reference"):
        taperr.offsets_against(idx, t, idx_r, t_r[:, :8], ref_off, 0.4)
    bad = ref_off.copy()
    bad[2] = np.nan
    with pytest.raises(taperr.TapError, match="finite"):
        taperr.offsets_against(idx, t, idx_r, t_r, bad, 0.4)
