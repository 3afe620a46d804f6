"""The delay-line bench's pure functions (pohtap.delay_line) on synthetic data with known answers."""
import numpy as np
import pytest

from pohtap import delay_line as dl

NAN = float("nan")


def test_fast_end_is_read_from_the_line():
    assert dl.fast_end({0: (400e-12, 300e-12), 1: (500e-12, 380e-12)}) == "hi"
    assert dl.fast_end({0: (300e-12, 400e-12), 3: (380e-12, 500e-12)}) == "lo"


def test_fast_end_skips_unread_bands_and_refuses_disagreement():
    assert dl.fast_end({0: (400e-12, 300e-12), 7: (NAN, 700e-12)}) == "hi"
    with pytest.raises(dl.NotMeasured, match="disagree"):
        dl.fast_end({0: (400e-12, 300e-12), 1: (380e-12, 500e-12)})
    with pytest.raises(dl.NotMeasured):
        dl.fast_end({0: (NAN, 300e-12)})


def test_overlap_known_values():
    dfast = [300, 360, 430]
    dslow = [400, 470, 560]
    least, i, pct = dl.overlaps(dfast, dslow)
    assert pct == pytest.approx([100 * 40 / 360, 100 * 40 / 430])
    assert i == 1 and least == pytest.approx(100 * 40 / 430)


def test_overlap_least_in_both_orders_and_a_gap_is_negative():
    # the worst pair first, then last
    least, i, _ = dl.overlaps([300, 420, 440], [400, 520, 600])
    assert i == 0 and least == pytest.approx(100 * (400 - 420) / 420)
    least, i, _ = dl.overlaps([300, 350, 560], [400, 520, 600])
    assert i == 1 and least == pytest.approx(100 * (520 - 560) / 560)


def test_overlap_needs_the_ends_each_pair_uses():
    # band 0's fast end and the last band's slow end are not used
    least, _, _ = dl.overlaps([NAN, 360, 430], [400, 470, NAN])
    assert np.isfinite(least)
    with pytest.raises(dl.NotMeasured, match="bands 0 and 1"):
        dl.overlaps([300, NAN, 430], [400, 470, 560])
    with pytest.raises(dl.NotMeasured):
        dl.overlaps([300], [400])


def test_holding_band_prefers_the_lock_point_nearer_mid_range():
    T = 400e-12
    vfast, vslow = 0.5, 0.2
    # band 1 holds T near its fast end, band 2 near mid-range
    dfast = np.array([300, 390, 350, 450]) * 1e-12
    dslow = np.array([380, 600, 450, 700]) * 1e-12
    b, v = dl.holding_band(dfast, dslow, T, vfast, vslow)
    assert b == 2
    assert v == pytest.approx(0.5 + 0.5 * (0.2 - 0.5))
    # the same bands listed the other way round pick the same band
    b2, _ = dl.holding_band(dfast[::-1], dslow[::-1], T, vfast, vslow)
    assert b2 == 1


def test_holding_band_none():
    with pytest.raises(dl.NotMeasured):
        dl.holding_band(np.array([410e-12, NAN]), np.array([600e-12, 700e-12]), 400e-12, 0.5, 0.2)


def test_kd_from_two_runs_alike():
    n = np.arange(6)
    tail = 5e-12 * 0.4 ** n
    kd = 600e-12                      # s/V: D falls 600 ps a volt
    dv = 0.015
    lo = (n, 400e-12 + kd * dv - tail)
    hi = (n, 400e-12 - kd * dv - tail * 1.01)
    got, per_edge = dl.kd_pair(lo, hi, dv)
    assert got == pytest.approx(kd, rel=1e-3)
    assert per_edge.size == 5          # edge 0 is not used


def test_kd_refuses_unsettled_or_too_few_edges():
    n = np.arange(4)
    with pytest.raises(dl.NotMeasured, match="settled"):
        dl.kd_pair((n, 400e-12 + np.array([0, 1, 4, 9]) * 1e-12), (n, np.full(4, 390e-12)), 0.015)
    with pytest.raises(dl.NotMeasured, match="edge"):
        dl.kd_pair((np.array([0, 1]), np.array([1, 2]) * 1e-12), (np.array([0, 2]), np.array([1, 2]) * 1e-12),
                   0.015)
    with pytest.raises(dl.NotMeasured, match="differ"):
        dl.kd_pair((n, np.full(4, 4e-10)), (n, np.full(4, 4e-10)), 0.015)


def test_next_vctrl_secant_and_newton():
    target = 400e-12
    # D = 400 ps + 600 ps/V (0.35 - v): the lock point is 0.35 V
    d = lambda v: 400e-12 + 600e-12 * (0.35 - v)
    assert dl.next_vctrl([(0.30, d(0.30))], target, 600e-12) == pytest.approx(0.35)
    assert dl.next_vctrl([(0.30, d(0.30)), (0.32, d(0.32))], target, 1.0) == pytest.approx(0.35)
    # the two nearest the target in D are used, in either order
    pts = [(0.10, 999e-12), (0.36, d(0.36)), (0.33, d(0.33))]
    assert dl.next_vctrl(pts, target, 1.0) == pytest.approx(0.35)
    assert dl.next_vctrl(pts[::-1], target, 1.0) == pytest.approx(0.35)
    with pytest.raises(ValueError):
        dl.next_vctrl([], target, 1.0)


def test_start_point_from_the_cubic():
    d = lambda v: (400 + 600 * (0.35 - v) + 800 * (0.35 - v) ** 2) * 1e-12
    vm = 0.36
    kdlo = (np.arange(4), np.full(4, d(vm - dl.KD_DV)))
    kdhi = (np.arange(4), np.full(4, d(vm + dl.KD_DV)))
    v = dl.start_point(2, 0.3, 0.53, d(0.53), 0.19, d(0.19), kdlo, kdhi, vm, 400e-12)
    assert v == pytest.approx(0.35, abs=1e-6)
    assert dl.start_point(2, 0.3, 0.53, d(0.53), 0.19, d(0.19), dl.NotMeasured("x"), kdhi, vm, 400e-12) == 0.3


def test_open_deck_instantiates_the_product_level():
    class C:
        name, vdd, fin = "tt", 0.7, 2.5e9
        T = 1 / 2.5e9
        step = T / 200
    body, tstop = dl.open_deck(C(), 5, 0.31, 8)
    assert tstop == pytest.approx(8 * C.T)
    assert "pohtap.spice" in body and "\n+ vdd vddr 0 pohtap" in body
    assert "Vctrl vctrl 0 0.31" in body
    for off in ("Vcpen cp_en 0 0", "Vffast ffast 0 0", "Vfslow fslow 0 0"):
        assert off in body
    # the detector armed before P0's first edge (its inputs load P0 and P8 as in lock)
    assert "Varm arm 0 pwl(0 0 2e-11 0 4e-11 0.7)" in body
    assert "Vb0 b0 0 0.7" in body and "Vb1 b1 0 0\n" in body and "Vb2 b2 0 0.7" in body
    assert "\nC" not in body                 # no lumped load of its own


def test_overlap_bounds_a_slow_end_the_line_cannot_carry():
    # band 2's slow end unreadable: bounded by band 1's (450), overlap(2, 3) >= (450 - 410) / 410 = 9.8%,
    # above the least pair read, (0, 1) at 5.3%
    dfast = [300, 380, 400, 410]
    dslow = [400, 450, NAN, 600]
    least, i, pct = dl.overlaps(dfast, dslow)
    assert i == 0 and least == pytest.approx(100 * 20 / 380)
    assert np.isnan(pct[2]) and pct[1] == pytest.approx(12.5)
    # a bound below the least pair read leaves the least unknown
    with pytest.raises(dl.NotMeasured, match="bound"):
        dl.overlaps([300, 380, 400, 440], dslow)
    # no faster band to bound it
    with pytest.raises(dl.NotMeasured, match="no faster"):
        dl.overlaps([300, 340], [NAN, 450])


def test_overlap_refuses_ends_that_do_not_grow_with_the_band():
    with pytest.raises(dl.NotMeasured, match="grow"):
        dl.overlaps([300, 290, 380], [400, 450, 500])


def test_supply_power_over_the_last_whole_cycles():
    T = 400e-12
    t = np.linspace(0, 8 * T, 8001)
    # a source delivering 100 uA in its last four cycles (ngspice reads it negative), more before
    i = np.where(t > T / 4 + 3 * T, -100e-6, -300e-6)
    assert dl.supply_uw(t, i, 0.7, T, 8 * T) == pytest.approx(70.0, rel=1e-3)
    with pytest.raises(dl.NotMeasured, match="whole cycles"):
        dl.supply_uw(t[:2001], i[:2001], 0.7, T, 2 * T)
    with pytest.raises(dl.NotMeasured):                     # a source that delivers nothing
        dl.supply_uw(t, -i, 0.7, T, 8 * T)


def test_inner_points_lie_evenly_inside_the_range_in_either_order():
    assert dl.inner_points(0.5, 0.2) == pytest.approx([0.425, 0.35, 0.275])
    assert dl.inner_points(0.2, 0.5) == pytest.approx([0.275, 0.35, 0.425])
    assert dl.inner_points(0.5, 0.2, 1) == pytest.approx([0.35])
    with pytest.raises(ValueError):
        dl.inner_points(0.5, 0.2, 0)


def test_ends_at_one_end_start_long_after_a_band_ran_long(monkeypatch):
    # each band at one end in order; once a band had to run again long (or was not read), the bands after
    # it start at LONG_CYCLES, so no later point at that end runs twice
    from types import SimpleNamespace
    asked = []

    def fake_point(c, flat, band, v, name, ncyc):
        asked.append((band, ncyc))
        if band == 5:
            raise dl.NoEdge("eats the pulses")
        went_long = band == 3 and ncyc < dl.LONG_CYCLES
        return SimpleNamespace(d=100e-12 * band, ncyc=dl.LONG_CYCLES if went_long else ncyc)
    monkeypatch.setattr(dl, "_point", fake_point)
    out, last = dl._ends_at(None, None, 0.3, "lo", dl.SLOW_CYCLES, range(1, 7))
    assert last == dl.LONG_CYCLES
    assert asked == [(1, dl.SLOW_CYCLES), (2, dl.SLOW_CYCLES), (3, dl.SLOW_CYCLES), (4, dl.LONG_CYCLES),
                     (5, dl.LONG_CYCLES), (6, dl.LONG_CYCLES)]
    assert out[:4] == [100e-12, 200e-12, 300e-12, 400e-12] and isinstance(out[4], dl.NoEdge)
    assert out[5] == 600e-12
    # bands that all settle in their first run leave the next start as it was
    assert dl._ends_at(None, None, 0.3, "lo", dl.SLOW_CYCLES, range(1, 3))[1] == dl.SLOW_CYCLES
