"""The model's fits (pohtap.fit) on synthetic data with known answers."""
import numpy as np
import pytest

from pohtap import fit


def test_compliance_ends_interpolated():
    v = np.arange(0.0, 0.701, 0.01)
    iup = 40e-6 * (1 - ((v - 0.35) / 0.25) ** 2 * 0.1 / 0.64 * 0.64)     # 10% down at 0.10 and 0.60
    idn = 40e-6 * np.ones_like(v)
    lo, hi = fit.compliance(v, iup, idn, vmid=0.35)
    assert lo == pytest.approx(0.10, abs=2e-4)
    assert hi == pytest.approx(0.60, abs=2e-4)


def test_compliance_takes_the_worse_current():
    v = np.arange(0.0, 0.701, 0.01)
    iup = 40e-6 * np.ones_like(v)
    idn = 40e-6 * (1 - np.clip(0.2 - v, 0, None) * 2)     # 10% down at 0.15 V
    idn = np.where(v > 0.55, 40e-6 * (1 - (v - 0.55) * 4), idn)   # 10% down at 0.575 V
    lo, hi = fit.compliance(v, iup, idn, vmid=0.35)
    assert lo == pytest.approx(0.15, abs=1e-3)
    assert hi == pytest.approx(0.575, abs=1e-3)


def test_compliance_refuses_a_sweep_that_never_leaves_the_band():
    v = np.linspace(0.1, 0.6, 51)
    with pytest.raises(fit.FitError):
        fit.compliance(v, 40e-6 * np.ones_like(v), 40e-6 * np.ones_like(v))


def test_compliance_refuses_mid_range_outside_the_sweep():
    v = np.linspace(0.4, 0.6, 21)
    with pytest.raises(fit.FitError):
        fit.compliance(v, np.ones_like(v), np.ones_like(v), vmid=0.35)


def test_settle_fit_finds_the_final_value():
    n = np.arange(2, 7)
    d = 425.0 - 9.0 * 0.72 ** n
    assert fit.settle_fit(d, 0.72, n) == pytest.approx(425.0, abs=1e-9)
    assert fit.settle_fit(d[:2], 0.72, n[:2]) == pytest.approx(425.0, abs=1e-9)


def test_settle_fit_refuses_one_point_and_a_bad_ratio():
    with pytest.raises(fit.FitError):
        fit.settle_fit([1.0], 0.5)
    with pytest.raises(fit.FitError):
        fit.settle_fit([1.0, 2.0], 1.2)


def test_settle_ratio_recovers_ratio_and_final_value():
    n = np.arange(12)
    r, dinf = fit.settle_ratio(753.0 - 20.0 * 0.73 ** n)
    assert r == pytest.approx(0.73, abs=1e-3)
    assert dinf == pytest.approx(753.0, abs=0.05)
    with pytest.raises(fit.FitError):
        fit.settle_ratio([1.0, 2.0, 3.0])


def test_line_poly_exact_cubic_and_unreadable_points():
    a = np.array([400.0, -550.0, 300.0, -100.0])
    v = np.array([0.19, 0.26, 0.44, 0.55])
    d = fit.poly_eval(a, v, 0.37)
    assert np.allclose(fit.line_poly(v, d, 0.37), a)
    d2 = d.copy()
    d2[0] = np.nan                                  # an unreadable point: a quadratic through three
    c = fit.line_poly(v, d2, 0.37)
    assert c[3] == 0 and np.allclose(fit.poly_eval(c, v[1:], 0.37), d[1:])
    with pytest.raises(fit.FitError):
        fit.line_poly(v, [np.nan, np.nan, np.nan, 300.0], 0.37)


def test_poly_slope_is_the_derivative():
    a = np.array([400.0, -550.0, 300.0, -100.0])
    h = 1e-6
    for v in (0.2, 0.37, 0.5):
        num = (fit.poly_eval(a, v + h, 0.37) - fit.poly_eval(a, v - h, 0.37)) / (2 * h)
        assert fit.poly_slope(a, v, 0.37) == pytest.approx(num, rel=1e-6)


def test_pole_fit_recovers_tau():
    t = np.linspace(0.1e-9, 5e-9, 15)
    y = -6e-12 * (1 - np.exp(-t / 1.1e-9))
    yinf, tau = fit.pole_fit(t, y)
    assert tau == pytest.approx(1.1e-9, rel=1e-3)
    assert yinf == pytest.approx(-6e-12, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.pole_fit(t, np.zeros_like(t))


def test_zero_charge_offset_and_gain():
    skew = np.array([-8, -4, 0, 4, 8]) * 1e-12
    q = 42e-6 * (skew - 1.6e-12)
    eoff, g = fit.zero_charge(skew, q)
    assert eoff == pytest.approx(1.6e-12, abs=1e-16)
    assert g == pytest.approx(42e-6, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.zero_charge(skew, -q)


SKEWS = np.array(fit.DET_SKEWS_PS) * 1e-12


def law_q(skew, eoff, kpdn, kpd, eknee, icp=40e-6):
    return icp * fit.charge_h(skew - eoff, kpdn, kpd, eknee)


def test_charge_h_is_continuous_with_two_slopes():
    x = np.array([-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    h = fit.charge_h(x, 1.3, 1.0, 2.0)
    assert np.allclose(h, [-3.6, -2.6, -1.3, 0.0, 1.3, 2.6, 3.6])
    assert np.allclose(fit.charge_h(x, 1.1, 1.1, 2.0), 1.1 * x)


def test_charge_law_recovers_a_known_two_slope_law():
    # near lock 1.3 Icp per ps within 2 ps of e_off = +0.4 ps, 1.0 beyond: the fit's own skews
    q = law_q(SKEWS, 0.4e-12, 1.3, 1.0, 2.0e-12)
    law = fit.charge_law(SKEWS, q, 40e-6)
    assert law["eoff"] == pytest.approx(0.4e-12, abs=1e-16)
    assert law["kpdn"] == pytest.approx(1.3, rel=1e-9)
    assert law["kpd"] == pytest.approx(1.0, rel=1e-9)
    assert law["eknee"] == pytest.approx(2.0e-12, abs=1e-15)
    assert law["rms"] < 1e-24
    # the kick of the input step (-20 ps) sees the charge the law gives there, not 1.3 x 20 ps
    kick = q[np.isclose(SKEWS, -20e-12)][0]
    assert kick == pytest.approx(-40e-6 * (20.4 + 0.3 * 2.0) * 1e-12, rel=1e-9)


def test_charge_law_one_slope_and_unordered_skews():
    order = np.random.default_rng(1).permutation(SKEWS.size)
    q = law_q(SKEWS, -0.3e-12, 1.09, 1.09, 0.0)
    law = fit.charge_law(SKEWS[order], q[order], 40e-6)
    assert law["eoff"] == pytest.approx(-0.3e-12, abs=1e-16)
    assert law["kpdn"] == pytest.approx(1.09, rel=1e-9)
    assert law["kpd"] == pytest.approx(1.09, rel=1e-9)


def test_charge_law_refuses_what_it_cannot_fit():
    q = law_q(SKEWS, 0.4e-12, 1.3, 1.0, 2.0e-12)
    with pytest.raises(fit.FitError):
        fit.charge_law(SKEWS, -q, 40e-6)                       # falls with skew
    bumpy = q.copy()
    bumpy[-1] = -1e-16                                          # crosses zero twice
    with pytest.raises(fit.FitError):
        fit.charge_law(SKEWS, bumpy, 40e-6)
    near = np.abs(SKEWS) <= 3e-12
    with pytest.raises(fit.FitError):
        fit.charge_law(SKEWS[near], q[near], 40e-6)            # no large skew: kpd not measured
    sparse = np.array([-20e-12, -6e-12, 6e-12, 20e-12])
    with pytest.raises(fit.FitError):
        fit.charge_law(sparse, law_q(sparse, 0.0, 1.0, 1.0, 0.0), 40e-6)   # nothing near lock


def test_charge_law_no_balance_names_the_side_of_the_zero():
    # charge positive at every skew (a weak sink): the balance lies below the least skew, -20 ps
    q = law_q(SKEWS, -30e-12, 1.0, 1.0, 0.0)
    with pytest.raises(fit.NoBalance) as info:
        fit.charge_law(SKEWS, q, 40e-6)
    assert info.value.sign == "positive"
    assert info.value.beyond == pytest.approx(20e-12)
    # negative at every skew: above the greatest
    q = law_q(SKEWS, 30e-12, 1.0, 1.0, 0.0)
    with pytest.raises(fit.NoBalance) as info:
        fit.charge_law(SKEWS, q, 40e-6)
    assert info.value.sign == "negative"
    assert info.value.beyond == pytest.approx(np.max(SKEWS))
    # a charge that crosses zero is no NoBalance, even where the fit refuses it
    bumpy = law_q(SKEWS, 0.4e-12, 1.3, 1.0, 2.0e-12)
    bumpy[-1] = -1e-16
    with pytest.raises(fit.FitError) as info:
        fit.charge_law(SKEWS, bumpy, 40e-6)
    assert not isinstance(info.value, fit.NoBalance)


def test_trim_fit_through_three_points():
    trims = np.array([0.0, 32.0, 63.0])
    fs = 1.0 / (0.0097 + 5e-5 * trims + 1.5e-7 * trims ** 2)
    assert np.allclose(fit.trim_fit(trims, fs), [0.0097, 5e-5, 1.5e-7])
    with pytest.raises(fit.FitError):
        fit.trim_fit([0.0], [100.0])


def test_flip_skew_midway_and_garbled():
    skew = np.arange(-10, 11, 2.5)
    q = (skew > -3).astype(int)
    assert fit.flip_skew(skew, q) == pytest.approx(-3.75)
    with pytest.raises(fit.FitError):
        fit.flip_skew(skew, np.ones_like(q))            # never 0
    with pytest.raises(fit.FitError):
        fit.flip_skew(skew, (np.sin(skew) > 0).astype(int))   # flips more than once


def test_lock_point():
    coef = {b: np.array([330.0 + 50 * b, -560.0, 0, 0]) for b in range(8)}
    v = fit.lock_point(coef[2], 0.35, 400.0, 0.26, 0.44)
    assert fit.poly_eval(coef[2], v, 0.35) == pytest.approx(400.0, abs=1e-9)
    assert fit.lock_point(coef[0], 0.35, 600.0, 0.26, 0.44) is None


def test_logic_band_follows_the_bisection():
    # D at V_fast and V_slow of bands 0..7, 50 ps apart, each band 100 ps wide: T = 385 ps is
    # bracketed by bands 0 and 1; the bisection tries 4 and 2 (too slow at V_fast), then 1 (kept):
    # band 0 is never tried
    dfast = 300.0 + 50 * np.arange(8)
    dslow = dfast + 100.0
    assert fit.logic_band(dfast, dslow, 385.0) == 1
    # T between bands 5 and 6 only: 4 too fast at V_slow, then 6 (lo 5, hi 7) too slow, then 5
    dfast = 200.0 + 40 * np.arange(8)
    dslow = dfast + 30.0
    assert fit.logic_band(dfast, dslow, 425.0) == 5
    # band 0 too slow at V_fast: no band (the logic retries)
    assert fit.logic_band(dfast, dslow, 150.0) is None
    # band 7 too fast at V_slow: no band
    assert fit.logic_band(dfast, dslow, 600.0) is None
    # a gap between bands (band 3 ends at 350, band 4 starts at 360): none
    dfast = np.array([200, 250, 300, 320, 360, 400, 450, 500.0])
    dslow = np.array([240, 290, 330, 350, 390, 440, 490, 540.0])
    assert fit.logic_band(dfast, dslow, 355.0) is None
    # an unreadable point reads as the search's "too slow" at V_fast
    dfast[4] = np.nan
    assert fit.logic_band(dfast, dslow, 380.0) is None
    assert fit.logic_band(dfast, dslow, 340.0) == 3


def test_logic_search_names_the_band_it_needs_next():
    dfast = 300.0 + 50 * np.arange(8)
    dslow = dfast + 100.0
    ends = {b: (dfast[b], dslow[b]) for b in range(8)}
    # T = 385 ps: 4 and 2 too slow at V_fast, then 1 kept; told one band at a time
    known = {}
    asked = []
    while True:
        band, missing, seen = fit.logic_search(known, 385.0)
        if missing is None:
            break
        asked.append(missing)
        known[missing] = ends[missing]
    assert asked == [4, 2, 1] and band == 1 and seen == [4, 2, 1]
    assert fit.logic_search(ends, 385.0) == (1, None, [4, 2, 1])
    # no band: the bands visited are still listed
    band, missing, seen = fit.logic_search(ends, 250.0)
    assert band is None and missing is None and seen == [4, 2, 1, 0]


def test_logic_search_with_inner_points_keeps_the_band_that_brackets_there():
    # second review of the plan, case 6: T = 395 ps, band 4 spans 390..450 ps, band 3 360..420 ps over the
    # forced ends; the inner points a third and two thirds of the way from V_fast to V_slow
    inner = (1 / 3, 2 / 3)
    ends = {4: (390.0, 450.0), 3: (360.0, 420.0), 2: (330.0, 390.0)}
    # band 4 brackets T at the forced ends but reads 410 ps >= T at V_ifast: its faster neighbour, 3,
    # brackets T at all four points (380 and 400 ps inside) and is kept
    assert fit.logic_search(ends, 395.0, inner=inner) == (3, None, [4, 3])
    # without the inner points the search keeps band 4
    assert fit.logic_search(ends, 395.0) == (4, None, [4])
    # the neighbour does not bracket T at its inner points: the first band is kept
    ends2 = {4: (390.0, 450.0), 3: (385.0, 396.0)}
    assert fit.logic_search(ends2, 395.0, inner=inner) == (4, None, [4, 3])
    # the slower neighbour, asked for by name when its ends are not known
    ends3 = {4: (330.0, 398.0)}
    assert fit.logic_search(ends3, 395.0, inner=inner) == (None, 5, [4])
    ends3[5] = (360.0, 420.0)
    assert fit.logic_search(ends3, 395.0, inner=inner) == (5, None, [4, 5])


def test_loop_band_asks_for_the_neighbours_then_takes_the_one_nearer_mid():
    vf, vs = 0.53, 0.26                              # mid-range 0.395 V
    # bands 1, 2 and 3 all bracket T = 400 ps; the logic keeps 2 (4 too slow at V_fast, then 2)
    ends = {4: (450.0, 600.0), 2: (340.0, 480.0)}
    band, need = fit.loop_band(ends, 400.0, vf, vs)
    assert band is None and need == [1, 3]
    ends[1] = (300.0, 402.0)                         # lock point near V_slow
    ends[3] = (380.0, 520.0)                         # lock point (400 - 380) / 140 of the way: 0.4914 V
    assert fit.loop_band(ends, 400.0, vf, vs) == (2, [])    # band 2: 0.4143 V, nearer 0.395 V
    ends[3] = (395.0, 420.0)                         # lock point at 0.476 V: still farther than band 2's
    assert fit.loop_band(ends, 400.0, vf, vs)[0] == 2
    ends[2] = (399.0, 480.0)                         # band 2's lock point at 0.5267 V: band 3's is nearer
    assert fit.loop_band(ends, 400.0, vf, vs)[0] == 3
    # a neighbour with an unreadable end is no candidate; no band kept: none
    ends[2] = (340.0, 480.0)
    ends[3] = (395.0, np.nan)
    assert fit.loop_band(ends, 400.0, vf, vs)[0] == 2
    assert fit.loop_band({4: (500.0, 600.0), 2: (450.0, 500.0), 1: (420.0, 450.0), 0: (410.0, 440.0)},
                         400.0, vf, vs) == (None, [])


# ---------------------------------------------------------------- the detector deck's reading

def _pulses(t, times, q, width=20e-12):
    """Current pulses of charge q[k] (triangles of `width`) centred on times[k]."""
    i = np.zeros_like(t)
    for tk, qk in zip(times, q):
        i += np.clip(1 - np.abs(t - tk) / (width / 2), 0, None) * qk / (width / 2)
    return i


def test_charge_cycles_reads_each_cycle_and_its_skew():
    T = 400e-12
    t = np.linspace(0, 12 * T, 120001)
    t_ref = 300e-12 + np.arange(11) * T
    skew = np.array([-50, -50, -50, -2, -2, 0.5, 0.5, 3, 3, -20, -20]) * 1e-12
    q = np.array([0, 0, 0, -130, -128, 4, 4.5, 150, 151, -1100, -1098]) * 1e-18
    i = _pulses(t, t_ref + 0.5 * skew, q)
    sk, qq = fit.charge_cycles(t, i, t_ref, t_ref + skew, T)
    assert np.allclose(sk, skew)
    assert np.allclose(qq[:10], q[:10], atol=1e-21)
    assert np.isnan(qq[10]) or abs(qq[10] - q[10]) < 1e-21
    # read the last cycle of each nominal skew
    seq = [-50.0] * 3 + [-2.0, -2.0, 0.5, 0.5, 3.0, 3.0, -20.0, -20.0]
    sk2, q2 = fit.read_skews(sk, np.nan_to_num(qq, nan=q[10]), seq, lead=3, hold=2)
    assert np.allclose(sk2 * 1e12, [-2, 0.5, 3, -20])
    assert np.allclose(q2, q[[4, 6, 8, 10]], atol=1e-21)


def test_charge_cycles_and_read_skews_refuse_garbled_input():
    T = 400e-12
    t = np.linspace(0, 6 * T, 6001)
    t_ref = 300e-12 + np.arange(5) * T
    with pytest.raises(ValueError, match="pair"):
        fit.charge_cycles(t, np.zeros_like(t), t_ref, t_ref + 0.6 * T, T)   # fb nearer the next ref
    with pytest.raises(ValueError, match="edges"):
        fit.charge_cycles(t, np.zeros_like(t), t_ref, t_ref[:2], T)          # fb lost its edges
    with pytest.raises(fit.FitError, match="cycles read"):
        fit.read_skews(np.zeros(5), np.zeros(5), [-50.0] * 3 + [0.0, 0.0, 1.0, 1.0], lead=3, hold=2)
    with pytest.raises(fit.FitError, match="cycles read"):
        fit.read_skews(np.zeros(7), np.r_[np.zeros(6), np.nan], [-50.0] * 3 + [0.0, 0.0, 1.0, 1.0])


def test_detector_sequence_holds_each_skew_and_reads_the_near_ones_first():
    seq = [-50.0] * fit.DET_LEAD + [s for s in fit.DET_SKEWS_PS for _ in range(fit.DET_HOLD)]
    near = [s for s in fit.DET_SKEWS_PS if abs(s) <= 3]
    assert list(fit.DET_SKEWS_PS[:len(near)]) == sorted(near)          # the tail's skews first, rising
    assert -20.0 in fit.DET_SKEWS_PS                                     # the input step's kick
    # the charge law finds three skews within DET_NEAR_PS of any e_off from -0.5 to +1.5 ps
    for e0 in np.arange(-0.5, 1.51, 0.1):
        assert np.sum(np.abs(np.array(near) - e0) <= fit.DET_NEAR_PS) >= 3
    assert len(seq) == fit.DET_LEAD + fit.DET_HOLD * len(fit.DET_SKEWS_PS)


def test_line_delay_extrapolates_and_falls_back():
    r = 0.4
    n = np.arange(5)
    d = 450.0 - 12.0 * r ** n
    d[0] = 520.0                                     # the first edge starts static: never used
    assert fit.line_delay(n, d, r) == pytest.approx(450.0, abs=1e-9)
    # edges 3 and 4 lost at the run's end: edges 1 and 2
    assert fit.line_delay(n[:3], d[:3], r) == pytest.approx(450.0, abs=1e-9)
    assert np.isnan(fit.line_delay(n[:2], d[:2], r))


def test_edge_delays_skips_an_edge_that_is_not_followed():
    T = 400e-12
    launch = 0.2e-9 + np.arange(6) * T
    taps = [launch + k * 50e-12 for k in range(9)]
    taps[7] = np.delete(taps[7], 0)                 # the first edge dies before P7
    n, t0, d = fit.edge_delays(None, taps, T)
    assert list(n) == [1, 2, 3, 4, 5]
    assert np.allclose(d, 400e-12)


def test_header_param(tmp_path):
    h = tmp_path / "hdr.sp"
    h.write_text("* tt\n.param vdd=0.7\n.param cscale=1.15\n")
    assert fit.header_param("cscale", str(h)) == pytest.approx(1.15)
    with pytest.raises(fit.FitError):
        fit.header_param("rscale", str(h))


def test_fitline_never_reads_as_a_figure():
    assert " = " not in fit.fitline("g = 0.05")


def test_fill_bands_from_the_bands_beside():
    d = np.array([[300.0 + 50 * b, 400.0 + 60 * b] for b in range(8)])
    d[7, 1] = np.nan                                # the slowest band loses its pulses at V_slow
    d[6, 1] = np.nan
    out, filled = fit.fill_bands(d)
    assert out[7, 1] == pytest.approx(820.0) and out[6, 1] == pytest.approx(760.0)
    assert sorted(filled) == [(6, 1), (7, 1)]
    # one band readable at V_slow: the others from their V_fast scaled as in band 0
    d[1:, 1] = np.nan
    out, filled = fit.fill_bands(d)
    assert out[3, 1] == pytest.approx(450.0 * 400.0 / 300.0)
    assert len(filled) == 7
    d[:, 1] = np.nan
    with pytest.raises(fit.FitError):
        fit.fill_bands(d)


def test_force_tau_single_pole_and_unsettled():
    tau = 1.2e-9
    t = np.linspace(0, 10e-9, 5001)
    v = 0.52 - 0.27 * np.exp(-t / tau)
    assert fit.force_tau(t, v, 0.0, 0.52) == pytest.approx(tau, rel=2e-3)
    # a slewed start reaches the point later, so its single-pole equivalent is slower
    v_slew = np.where(t < 1e-9, 0.25 + 0.1 * t / 1e-9, v)
    assert fit.force_tau(t, v_slew, 0.0, 0.52) >= tau
    with pytest.raises(fit.FitError, match="not at V_fast"):
        fit.force_tau(t, v, 0.0, 0.60)
    with pytest.raises(fit.FitError, match="too small"):
        fit.force_tau(t, np.full_like(t, 0.52), 0.0, 0.52)
