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


# ---- one forced point at a time; vlo / vhi clear the lock (second review of the plan, cases 1 and 6)

def test_one_forced_point_passes_and_two_together_fail():
    f = np.zeros((4, 12), int)
    f[0, :3] = 1            # ffast
    f[2, 4:6] = 1           # fifast
    f[3, 7:9] = 1           # fislow
    ok, seen = logic.check_one_forced(*f)
    assert ok and "4 samples at an inner point" in seen
    f[1, 5] = 1             # fslow with fifast
    ok, seen = logic.check_one_forced(*f)
    assert not ok and "fslow and fifast" in seen


def test_one_forced_point_garbled_raises():
    with pytest.raises(TraceError):
        logic.check_one_forced(np.zeros(4), np.zeros(3), np.zeros(4), np.zeros(4))


def flag_trace(clear_after, n=40, rise=20):
    """locked high from 5; the flag high from `rise`; locked low `clear_after` samples after it."""
    lk = np.zeros(n, int)
    lk[5:] = 1
    fl = np.zeros(n, int)
    fl[rise:] = 1
    if clear_after is not None:
        lk[rise + clear_after:] = 0
    return lk, fl


def test_flag_clears_lock_in_time_passes():
    lk, fl = flag_trace(logic.VOUT_LAG)
    ok, seen = logic.check_vout_clears(lk, fl, logic.VOUT_LAG)
    assert ok, seen
    assert f"{logic.VOUT_LAG} samples later" in seen


def test_flag_clearing_late_fails():
    lk, fl = flag_trace(logic.VOUT_LAG + 1)
    ok, _ = logic.check_vout_clears(lk, fl, logic.VOUT_LAG)
    assert not ok


def test_flag_ignored_fails():
    # the planted fault: the logic ignores vhi and keeps its lock
    lk, fl = flag_trace(None)
    ok, seen = logic.check_vout_clears(lk, fl, logic.VOUT_LAG)
    assert not ok and "flag high" in seen


def test_lock_declared_while_flag_persists_fails():
    lk, fl = flag_trace(2)
    lk[35:] = 1             # locked again with the flag still high
    ok, seen = logic.check_vout_clears(lk, fl, logic.VOUT_LAG)
    assert not ok and "locked high" in seen


def test_flag_never_rising_while_locked_fails():
    lk, fl = flag_trace(None)
    fl[:] = 0
    ok, seen = logic.check_vout_clears(lk, fl, logic.VOUT_LAG)
    assert not ok and "never rose" in seen


def test_flag_garbled_raises():
    with pytest.raises(TraceError):
        logic.check_vout_clears(np.zeros(5, int), np.zeros(4, int), 3)


def model_params():
    vf, vs, vch = 0.53, 0.26, 0.536
    return dict(vfast=vf, vslow=vs, line_vm=0.367, line_vhi=vch,
                line_coef={b: np.array([400.0, -600.0, 0, 0]) for b in range(8)})


def poly(a, v, vm):
    x = v - vm
    return a[0] + x * (a[1] + x * (a[2] + x * a[3]))


def test_set_lines_straight_and_flat():
    p = model_params()
    q = logic.set_lines(p, {3: (360.0, 420.0), 4: (360.0, 440.0, "flat")})
    a3, a4 = q["line_coef"][3], q["line_coef"][4]
    assert poly(a3, p["vfast"], p["line_vm"]) == pytest.approx(360.0)
    assert poly(a3, p["vslow"], p["line_vm"]) == pytest.approx(420.0)
    assert poly(a4, p["line_vhi"], p["line_vm"]) == pytest.approx(360.0)       # its minimum at the top end
    assert poly(a4, p["vslow"], p["line_vm"]) == pytest.approx(440.0)
    x = p["line_vhi"] - p["line_vm"]
    assert a4[1] + 2 * a4[2] * x == pytest.approx(0.0, abs=1e-9)                # flat there
    assert np.allclose(q["line_coef"][2], p["line_coef"][2])                     # the others as fitted
    assert np.allclose(p["line_coef"][3], [400.0, -600.0, 0, 0])                 # p itself untouched


def test_set_lines_garbled_raises():
    with pytest.raises(ValueError):
        logic.set_lines(model_params(), {3: (360.0,)})


def test_slow_source():
    assert logic.slow_source(None) == ""
    s = logic.slow_source((1e-6, 3e-8, 0.1))
    assert s.splitlines()[-1] == "Vks ks 0 pwl(0 0 1e-06 0 1.03e-06 0.1)"
