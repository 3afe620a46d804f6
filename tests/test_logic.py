"""The logic bench's readers (pohtap/logic.py) on synthetic traces: the position walk's rules (a step
of 33, a step without ld, a select that is not Gray), the lock's rise (at 5 ps), the dwell before it,
the harmonic words, and traces that are garbled or lack a vector."""

import numpy as np
import pytest

from pohtap import logic
from pohtap.logic import TraceError, check_lock_rises, check_walk, gray_decode, position, sample

VDD = 0.7
T = 400e-12


def gray(b):
    return b ^ (b >> 1)


def sent(p):
    """pos as sent: phase in Gray code above the 5-bit code."""
    return (gray(p >> 5) << 5) | (p & 31)


def walk_trace(positions):
    """Per-cycle pos (as sent) and ld for a walk through `positions`, one step every third cycle."""
    pos, ld, cur, l = [], [], positions[0], 0
    pos += [sent(cur)] * 3
    ld += [l] * 3
    for p in positions[1:]:
        l ^= 1
        pos += [sent(p)] * 3
        ld += [l] * 3
    return np.array(pos), np.array(ld)


def test_gray_decode_round_trip():
    for b in range(8):
        assert gray_decode(gray(b)) == b
    for p in range(256):
        assert position(sent(p)) == p


def test_walk_in_steps_of_32_and_across_255_passes():
    pos, ld = walk_trace([20, 52, 84, 100, 68, 36, 4, 250, 5])
    ok, seen = check_walk(pos, ld)
    assert ok, seen
    assert "largest step 32" in seen


def test_walk_step_of_33_fails():
    pos, ld = walk_trace([20, 53])
    ok, seen = check_walk(pos, ld)
    assert not ok and "step of 33" in seen


def test_walk_step_without_ld_fails():
    pos, ld = walk_trace([20, 52, 84])
    ld[6:] = ld[5]            # the second step keeps ld
    ok, seen = check_walk(pos, ld)
    assert not ok and "without an ld toggle" in seen


def test_ld_toggle_without_new_position_fails():
    pos, ld = walk_trace([20, 52])
    ld[4:] ^= 1
    ok, seen = check_walk(pos, ld)
    assert not ok and "no new position" in seen


def test_non_gray_select_fails():
    # phase 3 -> 4 sent in binary (011 -> 100): three select bits change
    p = np.array([(3 << 5) | 31, (3 << 5) | 31, (4 << 5), (4 << 5)])
    ld = np.array([0, 0, 1, 1])
    ok, seen = check_walk(p, ld)
    assert not ok and "not a Gray step" in seen


def test_walk_shapes_garbled_raise():
    with pytest.raises(TraceError):
        check_walk(np.zeros(4, int), np.zeros(3, int))


def lock_trace(e_rise):
    t = np.arange(50) * 3.2e-9
    d = T + np.linspace(-40e-12, e_rise, 50)
    locked = np.zeros(50, int)
    locked[30:] = 1
    d[30:] = T + e_rise
    return t, d, np.full(50, 0.35), locked


def test_lock_rise_inside_4ps_passes():
    t, d, v, lk = lock_trace(3.9e-12)
    ok, seen = check_lock_rises(d, v, lk, T, 0.2, 0.53, t)
    assert ok, seen


def test_lock_rise_at_5ps_fails():
    t, d, v, lk = lock_trace(5e-12)
    ok, seen = check_lock_rises(d, v, lk, T, 0.2, 0.53, t)
    assert not ok and "5.00 ps" in seen


def test_lock_rise_outside_compliance_fails():
    t, d, v, lk = lock_trace(1e-12)
    v[:] = 0.19
    ok, seen = check_lock_rises(d, v, lk, T, 0.2, 0.53, t)
    assert not ok and "outside compliance" in seen


def test_lock_never_rising_fails():
    t, d, v, lk = lock_trace(1e-12)
    lk[:] = 0
    ok, _ = check_lock_rises(d, v, lk, T, 0.2, 0.53, t)
    assert not ok


def run_vectors(ncyc=20, steps=16):
    """A synthetic run: ckl at T*8, every output low, D at T."""
    ck = 8 * T
    t = np.arange(ncyc * steps + 1) * ck / steps
    v = {"time": t}
    for name in logic.VECTORS:
        v[name] = np.zeros_like(t)
    v["v(ckl)"] = VDD * ((t % ck) >= ck / 2)
    v["v(d)"] = np.full_like(t, T * 1e12)
    return v


def test_sample_reads_a_run():
    v = run_vectors()
    v["v(locked)"] = VDD * (v["time"] > 10.5 * 8 * T + 20e-12)     # just after a rising edge of ckl
    cy = sample(v, VDD)
    assert cy.t.size >= 18
    assert cy.bits["locked"][0] == 0 and cy.bits["locked"][-1] == 1
    assert np.allclose(cy.d, T)
    assert not any(np.any(x) for x in cy.x.values())


def test_undefined_output_is_seen():
    v = run_vectors()
    v["v(arm)"][:] = VDD / 2          # the bridge's level for an X
    cy = sample(v, VDD)
    rows = logic.common(cy)
    assert ("no_x", False) == rows[0][:2]


@pytest.mark.parametrize("garble", ["missing", "short", "nan", "time", "noclock"])
def test_garbled_or_missing_trace_raises(garble):
    v = run_vectors()
    if garble == "missing":
        del v["v(locked)"]
    elif garble == "short":
        v["v(pos3)"] = v["v(pos3)"][:-5]
    elif garble == "nan":
        v["v(d)"][7] = np.nan
    elif garble == "time":
        v["time"][5] = v["time"][4]
    elif garble == "noclock":
        v["v(ckl)"][:] = 0
    with pytest.raises(TraceError):
        sample(v, VDD)


IN = [0, 1, 1, 1, 1, 0, 0, 0]
SLOW = [0, 0, 1, 1, 1, 0, 0, 0]


def dwell_trace(out_at=None, rise=40):
    """Words in the window from cycle 5 on (one out at out_at), locked from `rise`."""
    tq = np.array([SLOW] * 5 + [IN] * 45)
    if out_at is not None:
        tq[out_at] = SLOW
    lk = np.zeros(50, int)
    lk[rise:] = 1
    return tq, lk


def test_dwell_kept_passes():
    tq, lk = dwell_trace(rise=5 + logic.DWELL + logic.LAG - 1)      # the earliest rise
    ok, seen = logic.check_dwell(tq, lk)
    assert ok, seen


def test_lock_one_cycle_early_fails():
    tq, lk = dwell_trace(rise=5 + logic.DWELL + logic.LAG - 2)
    ok, _ = logic.check_dwell(tq, lk)
    assert not ok


def test_lock_after_a_word_out_of_window_fails():
    tq, lk = dwell_trace(out_at=30, rise=40)
    ok, seen = logic.check_dwell(tq, lk)
    assert not ok and "not kept" in seen


def test_harmonic_words():
    assert logic.harmonic_word([1, 0, 0, 1, 1, 0, 0, 1])      # D = 2T
    assert logic.harmonic_word([0, 0, 0, 1, 1, 0, 0, 1])      # D = 1.85T
    assert not logic.harmonic_word(IN)
    assert not logic.harmonic_word([1, 1, 1, 1, 1, 0, 0, 0])   # too fast, one run
    assert not logic.harmonic_word([1, 0, 0, 0, 0, 0, 0, 1])   # one run round the ring
