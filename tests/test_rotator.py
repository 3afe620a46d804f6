"""The rotator bench's pure parts (pohtap.rotator): the trim's steps against rtl/trim.sv's, position to
bits, the schedule of positions against cycles, and the log lines it reads."""
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pohtap import rotator as rot
from pohtap import rotmeas

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------------------------
# position to bits

def test_gray_changes_one_bit_a_phase_step_and_wraps():
    for s in range(8):
        d = rot.gray(s) ^ rot.gray((s + 1) % 8)
        assert d and d & (d - 1) == 0
    assert [rot.gray(s) for s in range(8)] == [0, 1, 3, 2, 6, 7, 5, 4]


def test_position_bits_code_binary_phase_gray():
    assert rot.position_bits(0) == 0
    assert rot.position_bits(31) == 31
    assert rot.position_bits(32) == 1 << 5
    assert rot.position_bits(64) == 3 << 5            # sel 2 -> gray 3
    assert rot.position_bits(32 * 7 + 5) == (4 << 5) | 5
    # spice/rotator.spice: select code g passes tap ginv(g); the bits must pass phase sel
    ginv = {0: 0, 1: 1, 2: 3, 3: 2, 4: 7, 5: 6, 6: 4, 7: 5}     # its table: input g carries P(ginv(g))
    for p in range(256):
        b = rot.position_bits(p)
        assert b & 31 == p % 32 and ginv[b >> 5] == p // 32


@pytest.mark.parametrize("bad", [-1, 256, 3.0, True, "7", None])
def test_position_bits_refuses_what_is_not_a_position(bad):
    with pytest.raises(ValueError):
        rot.position_bits(bad)


def test_pwl_bits_changes_only_the_bits_that_move():
    text = rot.pwl_bits("pos", [1, 3, 3], [0.0, 1e-9, 2e-9], 2, 0.7, edge=20e-12)
    lines = text.strip().splitlines()
    assert lines[0] == "Vpos0 pos0 0 0.7"                  # bit 0 stays high
    assert lines[1].startswith("Vpos1 pos1 0 pwl(") and "9.9e-10 0 1.01e-09 0.7" in lines[1]


# ------------------------------------------------------------------------------------------------
# the schedule of positions against cycles

def test_schedule_reads_the_two_cycles_before_the_next_change_and_after_taking_effect():
    plan = rot.schedule(range(256))
    assert [x["p"] for x in plan] == list(range(256))
    for j, x in enumerate(plan):
        assert len(x["cycles"]) == rotmeas.MEAN_CYCLES
        if j:
            assert x["n_load"] == rot.START_CYCLES + rot.HOLD * (j - 1)
            assert x["cycles"][0] >= x["n_load"] + rot.TAKE_EFFECT
        # never the cycle in which the next position's bits change, nor one after
        assert x["cycles"][-1] < x["n_load"] + rot.HOLD if j else x["cycles"][-1] < rot.START_CYCLES
        assert x["cycles"] == [x["cycles"][0], x["cycles"][0] + 1]
    # the runs step every HOLD cycles: 256 positions read in 2 cycles each, 2 more a position to take effect
    assert plan[-1]["cycles"][-1] == rot.START_CYCLES + rot.HOLD * 254 + rot.HOLD - 1


def test_schedule_known_cycles():
    plan = rot.schedule([0, 100, 255], hold=4, start=6)
    assert plan[0]["n_load"] == 0 and plan[0]["cycles"] == [4, 5]
    assert plan[1]["n_load"] == 6 and plan[1]["cycles"] == [8, 9]
    assert plan[2]["n_load"] == 10 and plan[2]["cycles"] == [12, 13]
    cal = rot.schedule([0, 32, 64, 96], hold=rot.CAL_HOLD, start=rot.CAL_START, nread=rot.CAL_SAMPLES)
    assert [x["n_load"] for x in cal] == [0, 6, 12, 18]
    assert [x["cycles"] for x in cal] == [[2, 3, 4, 5], [8, 9, 10, 11], [14, 15, 16, 17], [20, 21, 22, 23]]


def test_schedule_with_a_hold_and_take_for_each_position():
    holds, takes = rot.sweep_holds([30, 31, 32, 33, 63, 64])
    # a step within a phase (31, 33, 63 after 30, 32, 33) is held CODE_TAKE + 2; a step of phase HOLD
    assert holds[1:] == [3, 4, 3, 3, 4] and takes[1:] == [1, 2, 1, 1, 2]
    plan = rot.schedule([30, 31, 32, 33, 63, 64], hold=holds, start=6, take=takes)
    assert [x["n_load"] for x in plan] == [0, 6, 9, 13, 16, 19]
    assert [x["cycles"] for x in plan] == [[4, 5], [7, 8], [11, 12], [14, 15], [17, 18], [21, 22]]
    # the whole sweep in one run: 248 steps of the code at 3 cycles, 7 of the phase at 4
    h, k = rot.sweep_holds(range(256))
    assert sum(x == 3 for x in h[1:]) == 248 and sum(x == 4 for x in h[1:]) == 7
    plan = rot.schedule(range(256), hold=h, take=k)
    assert all(x["cycles"][0] >= x["n_load"] + (k[j] if j else 2) for j, x in enumerate(plan))
    assert all(x["cycles"][-1] < y["n_load"] for x, y in zip(plan, plan[1:]))
    with pytest.raises(ValueError, match="one entry a position"):
        rot.schedule([0, 1, 2], hold=[4, 3])


def test_schedule_refuses_a_hold_too_short():
    with pytest.raises(ValueError, match="clean cycle"):
        rot.schedule([0, 40, 80], hold=3)
    with pytest.raises(ValueError, match="clean cycle"):
        rot.schedule([0, 40], hold=4, start=3)
    with pytest.raises(ValueError):
        rot.schedule([0, 256])


# ------------------------------------------------------------------------------------------------
# the trim's steps against rtl/trim.sv

def test_calq_n_is_read_from_trim_sv():
    assert rot.calq_n() == rot.CAL_SAMPLES
    with pytest.raises(ValueError):
        rot.calq_n("module trim; endmodule")


def test_cal_code_is_read_from_trim_sv_and_spans_the_gap_with_dcal():
    # the DTC's dcal is one unit (cells/dtc.sch): code 31 plus dcal is 32 units, one phase gap
    assert rot.cal_code() == rot.CAL_CODE == rotmeas.CODES - 1
    assert rot.cal_code("localparam logic [4:0] CAL_CODE = 5'd7;") == 7
    with pytest.raises(ValueError):
        rot.cal_code("module trim; endmodule")
    assert [rot.cal_position(k) for k in range(8)] == [32 * k + 31 for k in range(8)]
    with pytest.raises(ValueError):
        rot.cal_position(8)


def _table(flip, offset):
    """calq for (chop, trial, k): 1 (lower) when the trial is above pair k's flip, moved by the decision's
    offset, the other way in chop state 1."""
    def calq(chop, trial, k):
        return int(trial + (offset if chop == 0 else -offset) > flip[k])
    return calq


def _python_steps(calq, n=rot.CAL_SAMPLES):
    ts = rot.TrimSearch(n)
    steps = []
    while (req := ts.next_trial()) is not None:
        chop, trial = req
        samples = [[calq(chop, trial, k)] * n for k in range(8)]
        steps += [(chop, trial, k, rot.CAL_CODE, samples[k][0]) for k in range(8) for _ in range(n)]
        ts.feed(samples)
    return steps, ts


def _rtl_steps(tmp_path, calq):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.skip("Icarus Verilog is not on PATH")
    words = [calq(chop, trial, k) for chop in (0, 1) for trial in range(64) for k in range(8)]
    (tmp_path / "calq.hex").write_text("\n".join(str(w) for w in words) + "\n")
    subprocess.run([iverilog, "-g2012", "-o", "tb", "-s", "tb_trim_steps",
                    str(ROOT / "tests/rtl/tb_trim_steps.sv"), str(ROOT / "rtl/trim.sv")],
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run([vvp, "-n", "tb"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    return rot.read_step_log(out)


@pytest.mark.parametrize("flip,offset", [
    ([20] * 8, 0),                                     # every pair flips at 20
    ([33, 30, 31, 35, 29, 32, 34, 28], 2),             # pairs spread, an offset the chop cancels
    ([5, 6, 4, 7, 3, 5, 6, 4], 1),
    ([0] * 8, 0),                                      # the extra trial of code 0 (flip at 0)
    ([-1] * 8, 0),                                     # every code reads lower: no flip, cal_fail
    ([63] * 8, 0),                                     # every code reads raise: 63, cal_fail
    ([40, 10, 40, 10, 40, 10, 40, 10], 0),             # a tie of pairs goes lower
])
def test_trim_steps_match_rtl(tmp_path, flip, offset):
    calq = _table(flip, offset)
    py, ts = _python_steps(calq)
    rtl, (code0, code1, trim, fail) = _rtl_steps(tmp_path, calq)
    assert py == rtl
    assert (ts.code0, ts.fail) == (code0, bool(fail))
    if not fail:
        assert (ts.code1, ts.trim) == (code1, trim)
    else:
        assert ts.trim == rot.TrimSearch.TRIM_RESET


def test_trim_search_refuses_bad_decisions():
    ts = rot.TrimSearch(4)
    with pytest.raises(ValueError):
        ts.feed([[1, 1, 1, 1]] * 7)
    with pytest.raises(ValueError):
        ts.feed([[1, 1, 2, 1]] * 8)
    with pytest.raises(ValueError):
        ts.feed([[1, 1, 1]] * 8)


def test_trim_pair_vote_ties_go_lower():
    ts = rot.TrimSearch(4)
    assert ts.feed([[1, 1, 0, 0]] * 4 + [[0, 0, 0, 0]] * 4) is True      # 2 of 4 is a vote; 4 of 8 lower
    assert ts.log[0]["votes"] == [1, 1, 1, 1, 0, 0, 0, 0]
    ts = rot.TrimSearch(4)
    assert ts.feed([[1, 0, 0, 0]] * 8) is False


# ------------------------------------------------------------------------------------------------
# reading the arbiter's decisions and the log

def test_calq_decisions_read_after_both_edges():
    T = 400e-12
    t = np.linspace(0, 10 * T, 4001)
    lane = np.array([T * n + 150e-12 for n in range(10)])
    rdum = lane + 5e-12
    want = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1]
    v = np.zeros_like(t)
    for n, q in enumerate(want):
        v[(t > lane[n] + 30e-12) & (t <= lane[n] + T)] = 0.7 * q
    got = rot.calq_decisions(t, v, lane, rdum, list(range(10)), T, 0.7, p0=np.arange(10) * T)
    assert got == want


def test_calq_decisions_refuse_a_level_that_is_not_logic():
    T = 400e-12
    t = np.linspace(0, 4 * T, 1601)
    v = np.full_like(t, 0.35)
    lane = np.array([T * n + 150e-12 for n in range(4)])
    with pytest.raises(rot.NotMeasured, match="neither"):
        rot.calq_decisions(t, v, lane, lane, [1, 2], T, 0.7, p0=np.arange(4) * T)


def test_calq_decisions_refuse_a_missing_edge():
    T = 400e-12
    t = np.linspace(0, 4 * T, 1601)
    v = np.zeros_like(t)
    lane = np.array([150e-12, T + 150e-12])
    with pytest.raises(rot.NotMeasured, match="edge"):
        rot.calq_decisions(t, v, lane, lane, [3], T, 0.7, p0=np.arange(4) * T)


def test_step_log_reads_and_refuses_what_it_cannot_read():
    steps, end = rot.read_step_log("S 0 32 0 31 1\nS 0 32 1 31 0\n\nD 20 21 21 0\n")
    assert steps == [(0, 32, 0, 31, 1), (0, 32, 1, 31, 0)] and end == (20, 21, 21, 0)
    for bad, what in (("S 0 32 0 1\nD 1 1 1 0\n", "line 1"), ("S 0 x 0 31 1\nD 1 1 1 0\n", "line 1"),
                      ("S 0 32 0 31 1\nwarning: y\nD 1 1 1 0\n", "line 2"),
                      ("S 0 32 0 31 1\nD 1 1 1\n", "line 2"),
                      ("D 1 1 1 0\nS 0 32 0 31 1\n", "after the D line"), ("S 0 32 0 31 1\n", "no D line")):
        with pytest.raises(ValueError, match=what):
            rot.read_step_log(bad)


# ------------------------------------------------------------------------------------------------
# a run's edges to the sweep's figures

def _run_edges(plan, T, lat, bow=0.0, glitch=None):
    """Synthetic p0 and lane edges of a run stepping as `plan`: the lane edge of cycle n launched at
    n T + p T/256 + lat (+ a bow of INL), for the position loaded last; a torn edge 30 ps off in each
    load's own cycle; optionally an extra edge (glitch) at a given time."""
    t0 = rot.phase_t0(T)
    last = plan[-1]["cycles"][-1] + 2
    p0 = t0 + np.arange(last + 1) * T + 12e-12
    lane = []
    for n in range(1, last):
        cur = [x for x in plan if x["n_load"] <= n][-1]
        p = cur["p"]
        t = p0[n] + p * T / 256 + lat + bow * np.sin(np.pi * p / 255) * T / 256
        if n == cur["n_load"] and n:
            t += 30e-12
        lane.append(t)
    lane = sorted(lane + ([glitch] if glitch is not None else []))
    return {"p0": p0, "lane": np.array(lane)}


def test_position_edges_give_the_sweep_its_inl():
    T = 400e-12
    edges = {}
    for half in (range(0, 128), range(128, 256)):
        plan = rot.schedule(half)
        edges.update(rot.position_edges(_run_edges(plan, T, 83e-12, bow=0.4), plan, T))
    sw = rotmeas.rotator_sweep(edges, 1 / T, [1, 2])
    assert sw.inl_lsb == pytest.approx(0.4, abs=2e-3)
    assert sw.dnl_boundary_lsb < 0.02
    assert sw.lsb == pytest.approx(T / 256, rel=1e-3)


def test_sweep_plans_and_edges_give_the_sweep_its_inl():
    T = 400e-12
    plans = rot.sweep_plans()
    assert [x["p"] for plan in plans for x in rot.read_positions(plan)] == list(range(256))
    # every run but the first enters its first position from the one before it (an entry position, not read)
    assert [plan[0]["p"] for plan in plans] == [0, 63, 127, 191]
    assert [bool(plan[0].get("entry")) for plan in plans] == [False, True, True, True]
    runs = [_run_edges(plan, T, 83e-12, bow=-0.3) for plan in plans]
    sw = rotmeas.rotator_sweep(rot.sweep_edges(runs, T), 1 / T, [1, 2])
    assert sw.inl_lsb == pytest.approx(0.3, abs=2e-3) and sw.inl_signed_lsb < 0
    assert sw.dnl_boundary_lsb < 0.02
    with pytest.raises(rot.NotMeasured):
        rot.sweep_edges(runs[:1], T)


def test_position_edges_flag_an_edge_in_a_clean_window():
    T = 400e-12
    plan = rot.schedule(range(0, 8))
    x = plan[3]
    r = _run_edges(plan, T, 83e-12, glitch=rot.phase_t0(T) + x["cycles"][0] * T + 12e-12 + 200e-12)
    e = rot.position_edges(r, plan, T)
    ref, out = e[x["p"]]
    with pytest.raises(rotmeas.SweepError, match="extra edge"):
        rotmeas.position_time(ref, out, 1 / T, [1, 2])


def test_position_edges_refuse_a_run_cut_short():
    T = 400e-12
    plan = rot.schedule(range(0, 8))
    r = _run_edges(plan, T, 83e-12)
    r["p0"] = r["p0"][:plan[5]["cycles"][0]]
    with pytest.raises(rot.NotMeasured):
        rot.position_edges(r, plan, T)


def test_residue_from_the_code_steps_not_the_endpoint_line():
    T = 400e-12
    p = np.arange(256)
    # every code step 5% short of T/256, the phases where they belong: the boundaries take the rest
    t = (p // 32) * T / 8 + (p % 32) * 0.95 * T / 256
    assert rot.residue_pct(t, T) == pytest.approx(-5.0, abs=1e-9)
    assert rot.residue_pct(p * T / 256, T) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        rot.residue_pct(t[:255], T)


def test_residue_from_the_ends_of_each_phase_modulo_the_period():
    T = 400e-12
    k = np.arange(8)
    first = (k * T / 8 + 83e-12) % T
    last = first + 31 * 1.02 * T / 256            # every step 2% long
    assert rot.residue_from_ends(first, last % T, T) == pytest.approx(2.0, abs=1e-9)
    # wrapped in either order: code 31 read a period early or late changes nothing
    assert rot.residue_from_ends(first, last - T, T) == pytest.approx(2.0, abs=1e-9)
    assert rot.residue_from_ends(first + T, last, T) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(ValueError):
        rot.residue_from_ends(first[:7], last[:7], T)
    with pytest.raises(ValueError):
        rot.residue_from_ends(np.append(first[:7], np.nan), last, T)
    # the residue run's positions: codes 0 and 31 of each phase
    assert rot.RESIDUE_POSITIONS[:4] == [0, 31, 32, 63] and len(rot.RESIDUE_POSITIONS) == 16


def test_initial_conditions_hold_every_free_node():
    body = "Vdd vdd 0 0.7\nBph0 ph0 0 V=1\nxr p0 lane vdd 0 rotator\n"
    state = {"v(vdd)": 0.7, "v(ph0)": 0.1, "v(lane)": 0.0134, "v(xr.xdl.net38)": 0.406, "v(n.xr.n3#di)": 0.2,
             "i(vdd)": -1e-4, "time": 1e-8}
    lines = rot.initial_conditions(state, body)
    assert lines == ".ic v(lane)=0.0134 v(xr.xdl.net38)=0.406\n"
    many = {f"v(n{k})": 0.1 * k for k in range(10)}
    assert [ln.count("v(") for ln in rot.initial_conditions(many, body).splitlines()] == [8, 2]


def test_initial_conditions_refuse_an_empty_or_broken_state():
    with pytest.raises(ValueError, match="no node"):
        rot.initial_conditions({"v(vdd)": 0.7}, "Vdd vdd 0 0.7\n")
    with pytest.raises(ValueError, match="lane is nan"):
        rot.initial_conditions({"v(lane)": float("nan")}, "Vdd vdd 0 0.7\n")


def test_phase0_edges_start_at_edge_zero():
    # the run starts T/16 after phase 0's edge -1, whose buffered edge (at about 37 ps) is not cycle 0
    T = 400e-12
    p0 = np.array([36.9e-12, 436.9e-12, 836.9e-12, 1236.9e-12])
    assert np.allclose(rot.phase0_edges(p0, T), p0[1:])
    assert abs(rot.phase0_edges(p0, T)[0] - rot.phase_t0(T)) < T / 8
