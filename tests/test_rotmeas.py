"""The rotator's INL and DNL on synthetic edges: known offset, bow and boundary steps, ordering,
unwrapping over the period, the worst of unequal errors in either order, missing or garbled input."""

import numpy as np
import pytest

from pohtap.edges import crossings
from pohtap.rotmeas import (BOUNDARIES, POSITIONS, SweepError, inl_dnl, position, position_time,
                            rotator_sweep, sweep_times)

FIN = 2.5e9
T = 1 / FIN
PS = 1e-12
LSB = T / POSITIONS       # 1.5625 ps
T_LAT = 70 * PS           # phase-0 edge to the lane's edge at position 0
CYCLES = (3, 4)           # two cycles after settling
N_REF = 7                 # phase-0 edges recorded for each position
T_START = 2e-9


def ideal(t_lat=T_LAT, lsb=LSB):
    """t_p of a rotator with a constant latency and a linear transfer."""
    return t_lat + lsb * np.arange(POSITIONS)


def from_inl(inl, t_lat=T_LAT):
    """t_p with a given INL (LSB), zero at both ends, so the endpoint LSB stays T/256."""
    inl = np.asarray(inl, dtype=float)
    assert inl[0] == 0 and inl[-1] == 0
    return ideal(t_lat) + inl * LSB


def from_dnl(dnl, comp=range(2, 30), t_lat=T_LAT):
    """t_p with given DNL (LSB) on steps p -> p + 1 (dict), the sum taken back evenly over the
    steps in comp (none of them a boundary), so the endpoint LSB stays T/256 and 255 -> 256 is 1 LSB."""
    steps = np.ones(POSITIONS - 1)
    for p, x in dnl.items():
        steps[p] += x
    comp = [c for c in comp if c not in dnl]
    steps[comp] -= sum(dnl.values()) / len(comp)
    return t_lat + LSB * np.concatenate(([0.0], np.cumsum(steps)))


def edges_of(t, jitter=None, n_ref=N_REF, t_start=T_START):
    """{p: (phase-0 edges, output edges)}: the reference at t_start + n T, the lane's clock running
    on at t_start + t_p + k T around it (so t_p may exceed T).  jitter[p] adds to each output edge."""
    ref = t_start + T * np.arange(n_ref)
    out = {}
    for p in range(POSITIONS):
        k = np.arange(-2, n_ref + 2)
        o = t_start + t[p] + k * T
        if jitter is not None:
            o = o + jitter[p]
        out[p] = (ref, o[(o > t_start - 1.2 * T) & (o < ref[-1] + 1.2 * T)])
    return out


def figures(t, **kw):
    return rotator_sweep(edges_of(t, **kw), FIN, CYCLES)


# ---------------------------------------------------------------- known offset, bow, boundary step

@pytest.mark.parametrize("t_lat_ps", [70.0, 0.0, 250.0, 399.0, 470.0, 1000.0])
def test_known_offset_is_zero_inl(t_lat_ps):
    """A constant latency (also one that wraps over T within the sweep, or exceeds T) is no error."""
    r = figures(ideal(t_lat_ps * PS))
    assert r.lsb == pytest.approx(LSB, rel=1e-9)
    assert r.inl_lsb == pytest.approx(0, abs=1e-6)
    assert r.dnl_lsb == pytest.approx(0, abs=1e-6)
    assert r.dnl_boundary_lsb == pytest.approx(0, abs=1e-6)
    assert r.t[0] == pytest.approx(np.mod(t_lat_ps * PS, T), abs=1e-18)
    assert np.all(np.diff(r.t) > 0)                   # unwrapped: no jump back by T
    assert r.t[-1] - r.t[0] == pytest.approx(255 * LSB, rel=1e-9)


def test_known_bow():
    """A bow zero at both ends, largest (0.8 LSB) at p = 85: INL 0.8 there, DNL its slope."""
    x = np.arange(POSITIONS) / 255
    bow = 0.8 * (x * (1 - x) ** 2) / (4 / 27)         # max of x(1-x)^2 is 4/27 at x = 1/3
    r = figures(from_inl(bow))
    assert r.lsb == pytest.approx(LSB, rel=1e-9)
    assert r.inl == pytest.approx(bow, abs=1e-6)
    assert r.inl_lsb == pytest.approx(0.8, abs=1e-6)
    assert r.inl_position == 85 and r.inl_signed_lsb > 0
    slope = np.append(np.diff(bow), 0.0)              # 255 -> 256: t_0 + T, 1 LSB
    assert r.dnl == pytest.approx(slope, abs=1e-6)
    assert r.dnl_lsb == pytest.approx(np.max(np.abs(slope)), abs=1e-6)


def test_known_boundary_step():
    """Phase 3's edges (positions 96..127) 0.3 LSB late with a skew growing 0.001 LSB a code:
    +0.3 LSB at 95 -> 96, -0.331 LSB at 127 -> 128, INL 0.331 at 127."""
    inl = np.zeros(POSITIONS)
    inl[96:128] = 0.3 + 0.001 * np.arange(32)
    r = figures(from_inl(inl))
    assert r.dnl[95] == pytest.approx(0.3, abs=1e-6)
    assert r.dnl_boundary == (127, 128)
    assert r.dnl_boundary_lsb == pytest.approx(0.331, abs=1e-6)
    assert r.dnl_boundary_signed_lsb == pytest.approx(-0.331, abs=1e-6)
    assert r.dnl_step == (127, 128)
    assert r.inl_position == 127 and r.inl_lsb == pytest.approx(0.331, abs=1e-6)


def test_wrap_boundary_reads_gain_error():
    """Full scale 0.2% short of T: the step 255 -> 256 (t_256 = t_0 + T) carries it all."""
    lsb = LSB * (1 - 0.002)
    r = figures(ideal(lsb=lsb))
    want = 256 / (1 - 0.002) - 256
    assert r.lsb == pytest.approx(lsb, rel=1e-9)
    assert r.inl_lsb == pytest.approx(0, abs=1e-6)
    assert r.dnl_boundary == (255, 256)
    assert r.dnl_boundary_lsb == pytest.approx(want, abs=1e-6)
    assert r.dnl_step == (255, 256) and r.dnl_lsb == pytest.approx(want, abs=1e-6)


def test_boundaries_are_the_eight_phase_edges():
    assert BOUNDARIES == ((31, 32), (63, 64), (95, 96), (127, 128), (159, 160), (191, 192),
                          (223, 224), (255, 256))


def test_inside_step_is_not_a_boundary():
    """0.45 LSB on step 40 -> 41 reaches dnl_lsb, not dnl_boundary_lsb."""
    r = figures(from_dnl({40: 0.45}))
    assert r.dnl_lsb == pytest.approx(0.45, abs=1e-6) and r.dnl_step == (40, 41)
    assert r.dnl_boundary_lsb == pytest.approx(0, abs=1e-6)


def test_figures_names():
    f = figures(from_dnl({63: 0.2})).figures()
    assert set(f) == {"inl_lsb", "dnl_boundary_lsb", "dnl_lsb", "lsb_ps"}
    assert f["dnl_boundary_lsb"] == pytest.approx(0.2, abs=1e-6)
    assert f["lsb_ps"] == pytest.approx(1.5625, abs=1e-9)


def square(t, rise, vdd=0.7, edge=20 * PS):
    """A 50% clock of period T with linear 20 ps edges, its rising edge crossing vdd/2 at rise + k T."""
    ph = np.mod(t - rise + edge / 2, T)
    up = np.clip(ph / edge, 0, 1)
    down = np.clip((ph - T / 2) / edge, 0, 1)
    return vdd * (up - down)


def test_edges_read_from_waveforms():
    """The phase-0 clock and the lane's clock as sampled waveforms, edges read at vdd/2 (the bench's
    way): a bow of 0.6 LSB at p = 85 with a 0.3 LSB boundary step at 159 -> 160 comes back."""
    x = np.arange(POSITIONS) / 255
    inl = 0.6 * (x * (1 - x) ** 2) / (4 / 27)
    inl[160:] += 0.3 * (1 - x[160:]) / (1 - x[160])   # a step at 159 -> 160 fading to 0 at 255
    t_p = from_inl(inl, t_lat=330 * PS)
    t = np.arange(0, 7 * T, 0.5 * PS)
    ref = crossings(t, square(t, T_START - 1e-9), 0.35)
    e = {p: (ref, crossings(t, square(t, T_START - 1e-9 + t_p[p]), 0.35)) for p in range(POSITIONS)}
    r = rotator_sweep(e, FIN, CYCLES)
    assert r.inl == pytest.approx(inl, abs=1e-5)
    assert r.inl_position == int(np.argmax(np.abs(inl)))
    assert r.inl_lsb == pytest.approx(np.max(np.abs(inl)), abs=1e-5)
    assert r.dnl_boundary == (159, 160)
    assert r.dnl_boundary_lsb == pytest.approx(inl[160] - inl[159], abs=1e-5)


# ---------------------------------------------------------------- the worst of unequal errors

WORSTS = [((40, 0.9), (200, -0.6)), ((40, 0.6), (200, -0.9)),      # larger first / second
          ((40, -0.9), (200, 0.6)), ((40, -0.6), (200, 0.9))]


@pytest.mark.parametrize("a, b", WORSTS)
def test_inl_worst_in_either_order(a, b):
    inl = np.zeros(POSITIONS)
    inl[a[0]], inl[b[0]] = a[1], b[1]
    r = figures(from_inl(inl))
    big = max((a, b), key=lambda x: abs(x[1]))
    assert r.inl_position == big[0]
    assert r.inl_lsb == pytest.approx(abs(big[1]), abs=1e-6)
    assert r.inl_signed_lsb == pytest.approx(big[1], abs=1e-6)


@pytest.mark.parametrize("a, b", [((63, 0.4), (191, -0.3)), ((63, 0.3), (191, -0.4)),
                                  ((63, -0.4), (191, 0.3)), ((63, -0.3), (191, 0.4))])
def test_boundary_dnl_worst_in_either_order(a, b):
    r = figures(from_dnl({a[0]: a[1], b[0]: b[1]}))
    big = max((a, b), key=lambda x: abs(x[1]))
    assert r.dnl_boundary == (big[0], big[0] + 1)
    assert r.dnl_boundary_lsb == pytest.approx(abs(big[1]), abs=1e-6)
    assert r.dnl_boundary_signed_lsb == pytest.approx(big[1], abs=1e-6)


@pytest.mark.parametrize("a, b", [((50, 0.7), (150, -0.5)), ((50, 0.5), (150, -0.7)),
                                  ((50, -0.7), (150, 0.5)), ((50, -0.5), (150, 0.7))])
def test_all_steps_dnl_worst_in_either_order(a, b):
    r = figures(from_dnl({a[0]: a[1], b[0]: b[1]}))
    big = max((a, b), key=lambda x: abs(x[1]))
    assert r.dnl_step == (big[0], big[0] + 1)
    assert r.dnl_lsb == pytest.approx(abs(big[1]), abs=1e-6)
    assert r.dnl_signed_lsb == pytest.approx(big[1], abs=1e-6)


@pytest.mark.parametrize("wrap_larger", [True, False])
def test_wrap_boundary_against_an_inner_one(wrap_larger):
    """The wrap boundary (full scale long by g: about -256 g) against 31 -> 32, each the larger once."""
    g, inner = (0.5 / 256, 0.3) if wrap_larger else (0.2 / 256, 0.45)
    t = from_dnl({31: inner})
    r = figures(t[0] + (t - t[0]) * (1 + g))
    wrap = (256 - 255 * (1 + g)) / (1 + g) - 1       # step T/256 against LSB (1 + g) T/256
    assert r.dnl[31] == pytest.approx(inner, abs=1e-6)
    assert r.dnl[255] == pytest.approx(wrap, abs=1e-6)
    if wrap_larger:
        assert r.dnl_boundary == (255, 256)
        assert r.dnl_boundary_signed_lsb == pytest.approx(wrap, abs=1e-6) and wrap < -0.45
    else:
        assert r.dnl_boundary == (31, 32)
        assert r.dnl_boundary_signed_lsb == pytest.approx(inner, abs=1e-6) and abs(wrap) < 0.25


# ---------------------------------------------------------------- ordering and unwrapping

def test_positions_out_of_order():
    t = from_dnl({95: 0.25, 150: -0.4})
    e = edges_of(t)
    want = rotator_sweep(e, FIN, CYCLES)
    order = np.random.default_rng(7).permutation(POSITIONS)
    shuffled = {int(p): e[int(p)] for p in order}
    triples = [(p, e[p][0], e[p][1]) for p in reversed(range(POSITIONS))]
    for given in (shuffled, triples):
        r = rotator_sweep(given, FIN, CYCLES)
        assert r.t == pytest.approx(want.t, abs=1e-18)
        assert (r.dnl_boundary, r.dnl_step, r.inl_position) == \
            (want.dnl_boundary, want.dnl_step, want.inl_position)
        assert r.dnl_lsb == pytest.approx(0.4, abs=1e-6)


def test_cycles_given_out_of_order():
    e = edges_of(ideal())
    assert np.array_equal(sweep_times(e, FIN, (4, 3)), sweep_times(e, FIN, (3, 4)))


def test_unwrap_across_period_mid_sweep():
    """Latency 300 ps: the lane's edge passes the next phase-0 edge at p = 64."""
    t = from_dnl({63: 0.3, 64: -0.2}, t_lat=300 * PS)
    r = figures(t)
    assert r.t[0] == pytest.approx(300 * PS, abs=1e-18)
    assert r.t[255] == pytest.approx(300 * PS + 255 * LSB, abs=1e-18)
    assert r.dnl_boundary == (63, 64) and r.dnl_boundary_lsb == pytest.approx(0.3, abs=1e-6)


def test_position_time_mean_of_cycles():
    """Two cycles 0.2 ps apart read their mean; the cycles not named do not count."""
    ref = T_START + T * np.arange(N_REF)
    d = 90 * PS + np.array([30, -9, 5, 0.1, -0.1, 40, 50]) * PS
    out = ref + d
    assert position_time(ref, out, FIN, (3, 4)) == pytest.approx(90 * PS, abs=1e-18)
    assert position_time(ref, out, FIN, (0,)) == pytest.approx(120 * PS, abs=1e-18)


def test_position_time_cycles_straddling_the_phase0_edge():
    """The lane's edge 0.01 ps before the phase-0 edge in one cycle and after it in the next: the
    mean is at the phase-0 edge (0 or T), neither T/2 nor one edge read for both cycles."""
    ref = T_START + T * np.arange(N_REF)
    for sign in (1, -1):
        out = ref + sign * np.where(np.arange(N_REF) % 2 == 0, 0.01 * PS, -0.01 * PS)
        d = position_time(ref, out, FIN, (3, 4))
        assert min(d, T - d) == pytest.approx(0, abs=1e-18)
        d = position_time(ref, out, FIN, (3,))
        assert min(d, T - d) == pytest.approx(0.01 * PS, abs=1e-18)


def test_sweep_straddling_the_phase0_edge_unwraps():
    """Position 0 a hair after the phase-0 edge in one cycle and before it in the other: t_0 sits
    at the phase-0 edge (0 or T) and the sweep stays linear."""
    e = edges_of(ideal(t_lat=0.0))
    ref, out = e[0]
    out = np.sort(np.concatenate((ref[::2] + 0.02 * PS, ref[1::2] - 0.02 * PS)))
    e[0] = (ref, out)
    r = rotator_sweep(e, FIN, CYCLES)
    assert r.inl_lsb == pytest.approx(0, abs=1e-4)
    assert r.lsb == pytest.approx(LSB, rel=1e-4)


# ---------------------------------------------------------------- missing and garbled input

def test_sweep_error_is_a_value_error():
    assert issubclass(SweepError, ValueError)


@pytest.mark.parametrize("gone, msg", [([37], "1 of 256 positions missing: 37$"),
                                        ([0], "positions missing: 0"),
                                        ([255], "positions missing: 255"),
                                        (list(range(100, 120)), "20 of 256 positions missing: 100, 101, "
                                                                "102, 103, 104, 105, 106, 107, ...")])
def test_missing_positions_raise(gone, msg):
    e = edges_of(ideal())
    for p in gone:
        del e[p]
    with pytest.raises(SweepError, match=msg):
        rotator_sweep(e, FIN, CYCLES)


def test_empty_sweep_raises():
    with pytest.raises(SweepError, match="256 of 256 positions missing"):
        rotator_sweep({}, FIN, CYCLES)
    with pytest.raises(SweepError, match="edges must map"):
        rotator_sweep(None, FIN, CYCLES)


@pytest.mark.parametrize("key, gone, msg", [(256, 7, "position must be in 0..255"),
                                            (-1, 7, "in 0..255"), (7.0, 7, "position must be an integer"),
                                            (True, 1, "an integer"), ("7", 7, "an integer")])
def test_bad_position_raises(key, gone, msg):
    e = edges_of(ideal())
    e[key] = e.pop(gone)
    with pytest.raises(SweepError, match=msg):
        rotator_sweep(e, FIN, CYCLES)


def test_position_twice_raises():
    e = edges_of(ideal())
    rows = [(p, a, b) for p, (a, b) in e.items()] + [(12, e[12][0], e[12][1])]
    with pytest.raises(SweepError, match="position 12 given twice"):
        rotator_sweep(rows, FIN, CYCLES)
    with pytest.raises(SweepError, match=r"\(position, phase-0 edges, output edges\)"):
        rotator_sweep([(p, a) for p, (a, b) in e.items()], FIN, CYCLES)


@pytest.mark.parametrize("which, value, msg", [
    ("out", [], "position 12: output edges: no edges"),
    ("ref", [], "position 12: phase-0 edges: no edges"),
    ("out", None, "position 12: output edges: no edge list"),
    ("out", ["a", "b"], "position 12: output edges: edge times are not numbers"),
    ("ref", np.zeros((2, 3)), "position 12: phase-0 edges: edge times must be a 1-D array"),
])
def test_missing_or_garbled_edge_list_raises(which, value, msg):
    e = edges_of(ideal())
    ref, out = e[12]
    e[12] = (value, out) if which == "ref" else (ref, value)
    with pytest.raises(SweepError, match=msg):
        rotator_sweep(e, FIN, CYCLES)


def test_position_without_a_pair_raises():
    e = edges_of(ideal())
    e[12] = (e[12][0],)
    with pytest.raises(SweepError, match=r"position 12: expected \(phase-0 edges, output edges\)"):
        rotator_sweep(e, FIN, CYCLES)


@pytest.mark.parametrize("which", ["ref", "out"])
def test_nan_edge_raises(which):
    e = edges_of(ideal())
    ref, out = (x.copy() for x in e[200])
    (ref if which == "ref" else out)[4] = np.nan
    e[200] = (ref, out)
    with pytest.raises(SweepError, match="position 200: .*edge 4 is not finite"):
        rotator_sweep(e, FIN, CYCLES)


@pytest.mark.parametrize("which", ["ref", "out"])
def test_non_monotonic_edges_raise(which):
    e = edges_of(ideal())
    ref, out = (x.copy() for x in e[77])
    x = ref if which == "ref" else out
    x[[3, 4]] = x[[4, 3]]
    e[77] = (ref, out)
    with pytest.raises(SweepError, match="position 77: .*not strictly increasing at edge 4"):
        rotator_sweep(e, FIN, CYCLES)


def test_missing_output_edge_at_a_named_cycle_raises():
    e = edges_of(ideal())
    ref, out = e[150]
    k = int(np.searchsorted(out, ref[3]))
    e[150] = (ref, np.delete(out, k))
    with pytest.raises(SweepError, match="position 150: .*missing edge"):
        rotator_sweep(e, FIN, CYCLES)


def test_output_record_ending_early_raises():
    e = edges_of(ideal())
    ref, out = e[150]
    e[150] = (ref, out[out < ref[4]])
    with pytest.raises(SweepError, match="position 150: no output edge within T/2 .*cycle 4"):
        rotator_sweep(e, FIN, CYCLES)
    e[150] = (ref, out[out < ref[3]])
    with pytest.raises(SweepError, match="position 150: no output edge after phase-0 edge 3"):
        rotator_sweep(e, FIN, CYCLES)


def test_output_record_starting_late_raises():
    """The lane's first recorded edge 1.6 T after the first named phase-0 edge: a missing edge."""
    ref = T_START + T * np.arange(N_REF)
    out = ref[1:] + 0.6 * T
    with pytest.raises(SweepError, match="position: the first output edge after phase-0 edge 0 "
                                         "comes 1.600 T after it"):
        position_time(ref, out, FIN, (0, 1))


def test_missing_output_edge_next_to_a_cycle_raises():
    """The edge of the cycle before a named one is gone: caught by the spacing, whichever the delay."""
    e = edges_of(ideal(t_lat=100 * PS))
    ref, out = e[0]
    k = int(np.searchsorted(out, ref[3]))
    e[0] = (ref, np.delete(out, k - 1))
    with pytest.raises(SweepError, match="position 0: .*T apart \\(a missing edge\\)"):
        rotator_sweep(e, FIN, CYCLES)


def test_extra_output_edge_raises():
    e = edges_of(ideal())
    ref, out = e[31]
    k = int(np.searchsorted(out, ref[4]))
    e[31] = (ref, np.sort(np.append(out, out[k] + 35 * PS)))
    with pytest.raises(SweepError, match="position 31: .*35.00 ps apart, under T/2 \\(an extra edge"):
        rotator_sweep(e, FIN, CYCLES)


def test_missing_reference_edge_raises():
    e = edges_of(ideal())
    ref, out = e[9]
    e[9] = (np.delete(ref, 4), out)
    with pytest.raises(SweepError, match="position 9: phase-0 edges 3 and 4 are 2.000 T apart"):
        rotator_sweep(e, FIN, CYCLES)


@pytest.mark.parametrize("cycles, msg", [((3, 9), "phase-0 edge 9 asked for, only 7 recorded"),
                                          ((), "no cycles given"),
                                          ((3, 3), "cycles given twice"),
                                          ((-1, 3), "0 or more"),
                                          ((2.5,), "cycle index must be an integer"),
                                          (None, "cycles must be a sequence"),
                                          (3, "cycles must be a sequence")])
def test_bad_cycles_raise(cycles, msg):
    with pytest.raises(SweepError, match=msg):
        rotator_sweep(edges_of(ideal()), FIN, cycles)


@pytest.mark.parametrize("fin", [0.0, -2.5e9, float("nan"), float("inf"), None, "fast"])
def test_bad_frequency_raises(fin):
    with pytest.raises(SweepError, match="fin"):
        rotator_sweep(edges_of(ideal()), fin, CYCLES)


@pytest.mark.parametrize("t, msg", [(np.full(POSITIONS, 50 * PS), "not positive"),
                                    (ideal()[::-1], "not positive"),
                                    (ideal()[:200], "array of 256"),
                                    (None, "no position times"),
                                    (["x"] * POSITIONS, "not numbers")])
def test_inl_dnl_bad_times_raise(t, msg):
    with pytest.raises(SweepError, match=msg):
        inl_dnl(t, FIN)


def test_inl_dnl_from_times():
    """Times given directly, with a latency of more than a period: the same figures."""
    inl = np.zeros(POSITIONS)
    inl[70] = -0.35
    for t_lat in (T_LAT, T_LAT + T, T_LAT + 3 * T):
        r = inl_dnl(from_inl(inl, t_lat=t_lat), FIN)
        assert r.inl_position == 70 and r.inl_signed_lsb == pytest.approx(-0.35, abs=1e-6)
        assert r.dnl_boundary_lsb == pytest.approx(0, abs=1e-6)


def test_inl_dnl_times_not_unwrapped_raise():
    t = np.mod(ideal(t_lat=300 * PS), T)
    with pytest.raises(SweepError, match="jump by -0.996 T from 63 to 64: not unwrapped"):
        inl_dnl(t, FIN)


def test_inl_dnl_nan_time_raises():
    t = ideal()
    t[130] = np.nan
    with pytest.raises(SweepError, match="position 130: time is not finite"):
        inl_dnl(t, FIN)


def test_non_monotonic_transfer_is_a_figure_not_an_error():
    """A step back by 0.3 LSB (DNL -1.3) is a failing figure, read as such."""
    r = figures(from_dnl({100: -1.3}))
    assert r.dnl_step == (100, 101) and r.dnl_signed_lsb == pytest.approx(-1.3, abs=1e-6)


# ---------------------------------------------------------------- position

def test_position():
    assert position(0, 0) == 0 and position(1, 0) == 32 and position(7, 31) == 255
    assert position(np.int64(3), np.uint8(5)) == 101
    for sel, code, msg in ((8, 0, "sel"), (0, 32, "code"), (-1, 0, "sel"), (0, 1.0, "code")):
        with pytest.raises(SweepError, match=msg):
            position(sel, code)
