"""The rotator bench: INL and DNL of one lane's rotator over its 256 positions after the gain trim.

    python3 -m pohtap.rotator               (signoff's `rotator` bench; every leaf in its `cell`)
    python3 -m pohtap.rotator --trim-only   (the same to the trim, then the residue run in place of the sweep)

Rows rotator_inl and rotator_dnl (specification, "How each row is measured"). Everything runs at this
corner in its own folder ($SIGNOFF_DIR), each ngspice run with one thread, one at a time but for the sweep's four
quarters, which run side by side (SWEEP_AT_ONCE). Only the first run starts from the operating point: it holds
the first trial's position SETTLE_FIRST cycles (the DTCs' 1 pF bias copies settle from there with a time
constant of about 16 cycles, 0.7 ps of the lane's edge at ss_cold), and every later run starts from a settled
state by .ic on every node (settle_run):
1. the line's lock point, for the ramp's bias: the loop bench's own steps (pohtap.loop: the pump's forced
   points, the band search on the transistor line, the preset where the open line's D = T + 0.7 ps, the
   delay at which the whole deck starts and within about 0.5 ps of where it settles); the bias cell at that
   vctrl gives vbn, loaded by the pump's reference mirror as in benches/dtc.sp.
2. the rotator level (spice/rotator.spice, as instantiated in the product: six selectors on one select
   decode, the lane DTC and its replica behind their enables (dtcgate) with their precharge timing, the
   position registers on P4, both output buffers, the lane load 20 fF x cscale and its dummy, the arbiter)
   driven by eight ideal phases k T/8 apart, each through a tap buffer (two real inverters,
   cells/tapbuf.sch). Positions load through the position registers on P4's rising edge (schedule says which
   cycles are clean). Calibration runs with dcal and cal_en high, as the logic drives them; the sweep in run
   mode, both low (the replica's DTC idles).
3. the gain trim as the logic sets it: rtl/trim.sv's steps, run in Python (TrimSearch) against the
   arbiter's decisions read from the deck: for each trial code one run of the eight pairs, the lane at
   position 32 k + 31 with dcal (rtl/trim.sv's CAL_CODE: 31 codes and the one-unit dcal are 32 units, one
   gap) and the replica at phase k + 1, code 0, k = 0..7, CALQ_N decisions of calq each (consecutive cycles:
   the circuit is deterministic, the logic's samples a ckl apart differ only by settling), the majority of
   each pair, the majority of the pairs (ties toward the lower code), bit by bit from the top, then the
   extra trial of code 0 where the search ends there. The chop swap is not built in spice/rotator.spice (its
   chop port drives nothing: signoff/pending, rotator-ld and F3), so a trial in chop state 1 is the same deck
   as in chop state 0 and reads the same decisions: the bench runs each trial code once and the second
   search follows the first; the trim is the mean of the two flip codes as rtl/trim.sv rounds it. The
   decision's offset is therefore not cancelled here as the architecture plans.
   Each trial starts from the first run's end (settled at the reset trim 32 where the search starts), so its
   trim steps at its start as the logic steps it (from the trial before, in the logic).
4. a run of SETTLE_TRIM cycles at the trim found, in run mode, from the first run's end; the sweep's runs
   start from its end.
5. the sweep at that trim: p = 32 sel + code, p = 0..255, in four runs (positions 0..63, 64..127, 128..191, 192..255, each
   stepping its positions in one transient; a step of the code alone within a phase is held three cycles,
   a step of the phase four: sweep_holds); t_p, INL and DNL by pohtap.rotmeas from the lane's edges after
   the phase-0 edges (the rotator's p0 input), mean of the two clean cycles of each position. With
   --trim-only, a run of codes 0 and 31 of each phase (residue_run) in its place, for the residue alone.
Prints inl_lsb, dnl_boundary_lsb (the rows), dnl_lsb, lsb_ps, trim_code, trim_code0 and trim_code1, and the
calibration residue residue_pct = 100 (32 LSB / (T/8) - 1), LSB the DTC's mean step within a phase
(residue_pct; design review F3 asks at most 0.5%), each worst with its position. Not built here: the runs at
2.0 and 3.0 GHz (design review F4), at 45% and 55% input duty (F1), and the run stepping every boundary (F2);
the F2 select loading is not in the circuit either, so the edges a position change makes in its own cycle
are counted and reported, not judged (the sweep reads each position in its clean cycles only).
A figure is printed only when measured; a run that fails or a sweep that can't be read exits non-zero.
`python3 -m pohtap.rotator --edges RUN/rotator_edges.npz FIN TRIM` measures a run's saved sweep edges again
(no simulation).

Cost: about 3 to 5 s of one core a cycle of the rotator level at 200 time points a cycle (3.3 s at ff on an
idle machine, 7 s with twice as many jobs as cores); the lock point about 1.5 minutes; the first settling run
67 cycles; each trial code one run of 50 cycles (the eight pairs, two cycles to take effect and CALQ_N read a
pair), six or seven of them; the settling run at the trim 43 cycles; the sweep about 790 cycles (four runs of 196 to 198, side by side).
The specification's budget is 20 minutes a corner; the runs of this form and their times: doc/failures.md,
rotator bench, and the cost of the sign-off run.
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

import numpy as np

from . import edges, fit, loop, rotmeas, runner

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
TRIM_SV = ROOT / "rtl" / "trim.sv"

HOLD = 4               # cycles a position is held in the sweep: two to take effect, two read (schedule)
START_CYCLES = 6       # cycles of the run's first position before the second's bits change
CAL_SAMPLES = 4        # calq decisions read a pair (rtl/trim.sv CALQ_N, checked against it: calq_n())
CAL_CODE = 31          # the lane's code in calibration, with dcal (rtl/trim.sv CAL_CODE, checked: cal_code()):
                       # the DTC's dcal is one unit, so 31 + 1 = 32 units span one phase gap
CAL_HOLD = 2 + CAL_SAMPLES   # cycles a calibration pair is held: two to take effect, then the samples
CAL_START = 6          # cycles of a calibration run's first pair before the second's bits change
PHASE_SLOPE_EDGE = 10e-12   # the ideal phases cross vdd/2 with the slope of a 10 ps ramp from 0 to vdd
BIT_EDGE = 20e-12      # rise and fall of the position bits
PAIRS = 8
SWEEP_RUNS = 4         # the sweep's runs, each a contiguous quarter of the positions (each from the settled state)
SWEEP_AT_ONCE = 4      # the sweep's runs side by side (one thread each): the same CPU time, a quarter of the wall


class NotMeasured(RuntimeError):
    """A figure this run could not measure."""


# ------------------------------------------------------------------------------------------------
# pure functions (tested in tests/test_rotator.py)

def gray(x: int) -> int:
    """Gray code of a phase index: one bit changes a phase step (spice/rotator.spice's select)."""
    return x ^ (x >> 1)


def position_bits(p: int) -> int:
    """The rotator's pos<7:0> for position p = 32 sel + code: the code on pos<4:0> in binary, the phase
    index on pos<7:5> in Gray code (spice/rotator.spice)."""
    if isinstance(p, bool) or not isinstance(p, (int, np.integer)) or not 0 <= p < rotmeas.POSITIONS:
        raise ValueError(f"position must be an integer 0..{rotmeas.POSITIONS - 1} (got {p!r})")
    sel, code = divmod(int(p), rotmeas.CODES)
    return code | (gray(sel) << 5)


def phase_expr(td: float, T: float, vdd: float, edge: float = PHASE_SLOPE_EDGE) -> str:
    """An ideal phase as a smooth source: vdd/2 (1 + tanh(a sin(2 pi (t - td) / T))), rising through vdd/2
    at td + n T and falling at td + (n + 1/2) T (50% duty), with the slope vdd/edge there
    (a = 2 T / (2 pi edge)). A smooth source sets no breakpoints: pulse sources' corners had the
    solver take about 250 points a cycle at T/200 (5.2 s a cycle at tt), this one 200."""
    a = 2 * T / (2 * np.pi * edge)
    return f"{vdd / 2:.6g}*(1+tanh({a:.6g}*sin({2 * np.pi / T:.9g}*(time-{td:.9g}))))"


def phase_t0(T: float) -> float:
    """Ideal time of phase 0's edge 0; phase k's edge n lies at phase_t0 + n T + k T/8 (edge 0 a period
    in). The T/16 puts every phase T/16 from its nearest edge at t = 0, at a rail: with phase 0 and 4 at
    vdd/2 there (edge 0 at T), the operating point had two tap buffers at their switching point and failed
    on every retry at ss (doc/failures.md, rotator bench: start)."""
    return T + T / 16


def phase0_edges(p0, T: float) -> np.ndarray:
    """The rotator's p0 edges counted as schedule() counts cycles: edge n near phase_t0 + n T. A run starts
    T/16 after phase 0's edge -1 (phase_t0), so its tap buffer gives that edge too; it is dropped here
    (counted in, it put every read one cycle early: doc/failures.md, rotator bench: start)."""
    p0 = np.asarray(p0, dtype=float)
    return p0[p0 > phase_t0(T) - T / 2]


def schedule(positions, hold=HOLD, start: int = START_CYCLES, nread: int = rotmeas.MEAN_CYCLES,
             take=None) -> list[dict]:
    """Cycle plan of a run that steps through `positions` (p values in run order, the first held from
    t = 0). Cycle n is counted from phase 0's ideal edge n; the position registers load on P4's rising
    edge, half a cycle after phase 0's. Position j >= 1 has its bits changed at phase 0's edge n_j = start +
    hold_1 + ... + hold_(j-1) (mid-way between two P4 edges) and loads on P4's edge of that cycle, at
    (n_j + 1/2) T; the first position is there from t = 0 (n_0 = 0). hold and take are a number for every
    position or a sequence with one entry a position (entry 0, the first position's, is not used);
    take defaults to TAKE_EFFECT.

    Clean cycles (the lane edge launched by the main phase's edge of cycle n, at (n + s/8) T): from
    n_j + take_j to the cycle before the next position's bits change, n_(j+1) - 1 (for the last
    position, n_j + hold_j - 1; the run goes on two cycles past it). Measured on this deck at tt (two scratch
    runs holding each position five cycles, code and phase jumps between 0, 31, 32, 63, 64, 224 and 255):
    the edge of cycle n_j + 1 stands 0.07 to 0.15 ps off its settled value at phases 0, 1 and 7 (the
    load's own cycle is torn at phases 5 to 7 and its DTC state carries over), up to 1.7 ps at phase 0 after
    phase 7; from n_j + 2 on the edges agree within 0.01 ps (a start-up drift of 0.005 ps a cycle aside);
    the cycle in which the next bits change stands 0.01 to 0.075 ps off at phases 0 to 2 (take 2: a step
    that changes the phase; a step of the code alone within a phase: sweep_holds). Returns, for each
    position, {p, n_load, cycles: the last nread clean cycles, n_next}. ValueError where fewer than nread
    are clean (hold too short)."""
    positions = list(positions)

    def per(x, what):
        if isinstance(x, (int, np.integer)):
            return [int(x)] * len(positions)
        x = [int(v) for v in x]
        if len(x) != len(positions):
            raise ValueError(f"{what}: one entry a position ({len(positions)}), got {len(x)}")
        return x

    holds = per(hold, "hold")
    takes = per(TAKE_EFFECT if take is None else take, "take")
    loads = [0] + [start + sum(holds[1:j]) for j in range(1, len(positions))]
    out = []
    for j, p in enumerate(positions):
        position_bits(p)
        n_load = loads[j]
        if j < len(positions) - 1:
            n_next = loads[j + 1]
        else:
            n_next = n_load + holds[j]
        first = FIRST_CLEAN if j == 0 else n_load + takes[j]
        clean = list(range(first, n_next))
        if len(clean) < nread:
            raise ValueError(f"position {p} (run index {j}): {len(clean)} clean cycle(s) with a hold of "
                             f"{holds[j]}: {nread} needed")
        out.append({"p": int(p), "n_load": n_load, "cycles": clean[-nread:], "n_next": n_next})
    return out


def sweep_holds(positions) -> tuple[list[int], list[int]]:
    """Hold and take-effect cycles for each position of a sweep run: a step that changes the phase (the
    selectors switch, and the preset selector's select can settle inside its own window, F2) takes
    TAKE_EFFECT cycles and is held HOLD; a step of the code alone takes CODE_TAKE and is held
    CODE_TAKE + MEAN_CYCLES (the code bits settle before the earliest preset that the next lane edge
    uses: doc/failures.md, rotator bench, cost)."""
    positions = list(positions)
    holds, takes = [HOLD], [TAKE_EFFECT]
    for a, b in zip(positions, positions[1:]):
        if a // rotmeas.CODES == b // rotmeas.CODES:
            holds.append(CODE_TAKE + rotmeas.MEAN_CYCLES)
            takes.append(CODE_TAKE)
        else:
            holds.append(HOLD)
            takes.append(TAKE_EFFECT)
    return holds, takes


TAKE_EFFECT = 2        # cycles from a position's load to its first clean cycle after a phase step (schedule)
CODE_TAKE = 1          # the same after a step of the code alone within a phase (sweep_holds)
FIRST_CLEAN = 2        # the run's first clean cycle (each run starts from a settled state, settle_run: from
                       # the first settling run's end, a run at ss_cold read its edges within 0.013 ps of
                       # their settled value from cycle 0 on)


def pwl_bits(prefix: str, values: list[int], times: list[float], nbits: int, vdd: float,
             edge: float = BIT_EDGE) -> str:
    """One source a bit: values[0] from t = 0, values[j] from times[j] on (j >= 1), each change a ramp
    of `edge` centred on its time."""
    if len(values) != len(times):
        raise ValueError("one change time a value")
    lines = []
    for k in range(nbits):
        pts = [0.0, vdd * ((values[0] >> k) & 1)]
        for j in range(1, len(values)):
            a, b = (values[j - 1] >> k) & 1, (values[j] >> k) & 1
            if a != b:
                pts += [times[j] - edge / 2, vdd * a, times[j] + edge / 2, vdd * b]
        if len(pts) == 2:
            lines.append(f"V{prefix}{k} {prefix}{k} 0 {pts[1]:.6g}")
        else:
            pairs = " ".join(f"{t:.9g} {v:.6g}" for t, v in zip(pts[0::2], pts[1::2]))
            lines.append(f"V{prefix}{k} {prefix}{k} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def residue_pct(t, T: float) -> float:
    """The calibration residue, the gain error after trim: 100 (32 LSB_code / (T/8) - 1), LSB_code the mean
    over the eight phases of the DTC's own step, (t_(32k+31) - t_(32k)) / 31 (the endpoint LSB would not
    do: it spreads a gain error over the boundary steps and reads near T/256 whatever the trim)."""
    t = np.asarray(t, dtype=float)
    if t.shape != (rotmeas.POSITIONS,):
        raise ValueError(f"position times must be {rotmeas.POSITIONS} (got shape {t.shape})")
    k = np.arange(rotmeas.PHASES) * rotmeas.CODES
    return residue_from_ends(t[k], t[k + rotmeas.CODES - 1], T)


def residue_from_ends(t_first, t_last, T: float) -> float:
    """residue_pct from the times of codes 0 and 31 of each phase (eight each, s; each known modulo T: the
    step between them is taken modulo T, within (-T/2, T/2])."""
    a, b = (np.asarray(x, dtype=float) for x in (t_first, t_last))
    if a.shape != (rotmeas.PHASES,) or b.shape != (rotmeas.PHASES,):
        raise ValueError(f"residue: {rotmeas.PHASES} times of code 0 and of code 31 needed "
                         f"(got shapes {a.shape}, {b.shape})")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("residue: a time is not finite")
    d = b - a
    d -= T * np.round(d / T)
    lsb = np.mean(d / (rotmeas.CODES - 1))
    return float(100 * (rotmeas.CODES * lsb / (T / rotmeas.PHASES) - 1))


RESIDUE_POSITIONS = [rotmeas.CODES * k + c for k in range(rotmeas.PHASES) for c in (0, rotmeas.CODES - 1)]


def residue_run(c: loop.Corner, band: int, vctrl: float, trim: int, state: dict[str, float]) -> float:
    """residue_pct at a trim without the sweep: one run mode run (dcal and cal_en low) of codes 0 and 31 at
    each phase, each position's time as the sweep reads it (rotmeas.position_time, its two clean cycles);
    every step here jumps the code by 31 or changes the phase, so each takes TAKE_EFFECT cycles."""
    plan = schedule(RESIDUE_POSITIONS)
    r = run_deck(c, band, vctrl, plan, trim, 0, "residue", state=state)
    e = position_edges(r, plan, c.T)
    t = {p: rotmeas.position_time(ref, out, c.fin, [1, 2], what=f"position {p}") for p, (ref, out) in e.items()}
    k = np.arange(rotmeas.PHASES) * rotmeas.CODES
    return residue_from_ends([t[p] for p in k], [t[p + rotmeas.CODES - 1] for p in k], c.T)


def calq_n(text: str | None = None) -> int:
    """CALQ_N of rtl/trim.sv (calq samples a pair), read from its source."""
    text = TRIM_SV.read_text() if text is None else text
    m = re.search(r"parameter\s+int\s+unsigned\s+CALQ_N\s*=\s*(\d+)", text)
    if not m:
        raise ValueError("rtl/trim.sv: no CALQ_N parameter found")
    return int(m.group(1))


def cal_code(text: str | None = None) -> int:
    """CAL_CODE of rtl/trim.sv (the lane's DTC code in calibration, with dcal), read from its source."""
    text = TRIM_SV.read_text() if text is None else text
    m = re.search(r"localparam\s+logic\s*\[4:0\]\s*CAL_CODE\s*=\s*5'd(\d+)\s*;", text)
    if not m:
        raise ValueError("rtl/trim.sv: no CAL_CODE localparam found")
    return int(m.group(1))


def cal_position(k: int, code: int = CAL_CODE) -> int:
    """The rotator position rtl/trim.sv asks for at phase pair k: 32 k + CAL_CODE (pos_req)."""
    if not 0 <= k < PAIRS:
        raise ValueError(f"phase pair must be 0..{PAIRS - 1} (got {k})")
    return rotmeas.CODES * k + code


class TrimSearch:
    """rtl/trim.sv's chopped search, step for step, against decisions handed in a trial at a time.

    next_trial() gives (chop, trial code) to read, or None when done; feed(samples) takes, for each of the
    eight phase pairs k = 0..7 in order, the CALQ_N calq samples read at that trial (1 = the dcal path
    first = lower the trim). Per pair the vote is 1 when 2 x ones >= CALQ_N; a trial reads "lower" when 4
    or more of the eight pairs vote 1; the trial bit is kept where it reads "raise". From bit 5 down to 0;
    a search that ends at code 0 tries code 0 itself (zt), and one that ends at 63, or at 0 reading
    "lower", fails (cal_fail, no trim claimed: the trim stays at TRIM_RESET). After the search in chop
    state 0 the same runs in chop state 1; trim = (code0 + code1 + 1) >> 1."""

    TRIM_RESET = 32

    def __init__(self, nsamples: int = CAL_SAMPLES):
        self.n = nsamples
        self.chop, self.code, self.bitn, self.trial, self.zt = 0, 0, 5, 32, False
        self.code0 = self.code1 = None
        self.trim = self.TRIM_RESET
        self.fail = False
        self.done = False
        self.log: list[dict] = []

    def next_trial(self):
        return None if self.done else (self.chop, self.trial)

    def feed(self, samples) -> bool:
        """One trial's decisions; returns whether it read "lower"."""
        if self.done:
            raise ValueError("the search is over")
        samples = [list(s) for s in samples]
        if len(samples) != PAIRS or any(len(s) != self.n for s in samples):
            raise ValueError(f"a trial needs {PAIRS} pairs of {self.n} calq samples each")
        if any(x not in (0, 1) for s in samples for x in s):
            raise ValueError("calq samples must be 0 or 1")
        votes = [int(2 * sum(s) >= self.n) for s in samples]
        lower = sum(votes) >= 4
        codev = self.code if lower else self.trial
        self.log.append({"chop": self.chop, "trial": self.trial, "votes": votes, "lower": lower})
        if (lower if self.zt else (self.bitn == 0 and codev == 63)):
            self.fail = True
            if self.chop:
                self.code1 = codev
            else:
                self.code0 = codev
            self.done = True
        elif not self.zt and self.bitn == 0 and codev == 0:
            self.zt, self.trial = True, 0
        elif not self.zt and self.bitn != 0:
            self.code = codev
            self.trial = codev | (1 << (self.bitn - 1))
            self.bitn -= 1
        elif not self.chop:
            self.code0 = codev
            self.chop, self.code, self.bitn, self.trial, self.zt = 1, 0, 5, 32, False
        else:
            self.code1 = codev
            self.trim = (self.code0 + codev + 1) >> 1
            self.done = True
        return lower


# ------------------------------------------------------------------------------------------------
# the deck

def rotator_deck(c: loop.Corner, band: int, vctrl: float, plan: list[dict], trim: int, cal: int,
                 state: dict[str, float] | None = None, tail: bool = False) -> tuple[str, float]:
    """The rotator level driven by eight ideal phases through tap buffers, its positions stepped as `plan`
    (schedule()), trim held; cal = 1 is calibration as the logic drives it (dcal and cal_en high: the
    replica runs), cal = 0 the run mode of the sweep (both low: the replica's DTC idles). Runs to the end
    of the last position's hold, a whole number of periods (the phases stand at the end as at t = 0).
    state: node voltages (settle_run) that the run starts from (.ic: its operating point is solved with
    every node held there, then released); tail: the run keeps only its last two time points (a
    settling run, whose end is the state a later run starts from)."""
    T, vdd = c.T, c.vdd
    t0 = phase_t0(T)
    last = plan[-1]["cycles"][-1]
    ncyc = last + 3        # the last position's edges may come in the cycle after its last clean one
    # a whole number of periods (t0 + ncyc T less T/16), so that a later run from its end state starts with the
    # phases where they stood, and a twentieth of a step more: a stop on the step grid left ngspice a last step
    # of 2.5e-24 s ("timestep too small" at the stop time, in most runs at 2.5 GHz; doc/failures.md, rotator
    # bench: start); the phases are at their rails there, so the offset moves nothing
    tstop = (ncyc + 1) * T + c.step / 20
    tstart = tstop - 2 * c.step if tail else 0.0
    phases = []
    for k in range(8):
        phases += [f"Bph{k} ph{k} 0 V={phase_expr(t0 + k * T / 8, T, vdd)}",
                   f"xpb{k} ph{k} p{k} vdd 0 tapbuf",
                   f"Cw_ph{k} ph{k} 0 {{cwire}}"]
    values = [position_bits(x["p"]) for x in plan]
    times = [0.0] + [t0 + x["n_load"] * T for x in plan[1:]]
    body = f"""* rotator level on eight ideal phases, {len(plan)} position(s), trim {trim}, dcal and cal_en {cal}
.include {SPICE / 'rotator.spice'}
Vdd vdd 0 {{vdd}}
* the rotator's own supply, at vdd from the operating point on (ramped after it, as the loop bench does, the
* lane stayed low for 83 cycles at ss_cold: doc/failures.md, rotator bench: start)
Vdd_rot vddr 0 {{vdd}}
* eight ideal phases k T/8 apart, each through a tap buffer (two real inverters)
{chr(10).join(phases)}
* the line's bias at its lock point (band {band}, vctrl {vctrl:.5f} V); ibn loaded by the pump's reference
* mirror as in benches/dtc.sp
Vctl vctrl 0 {vctrl:.6g}
xb vctrl ibn vbn vbp vdd 0 bias
Nib dib ibn 0 0 nmos_lvt l=42n nfin=4 nf=1
Vib dib 0 {{vdd/2}}
Cw_vctrl vctrl 0 {{cwire}}
{loop._bits('b', band, 3, vdd)}* positions: pos<4:0> the code, pos<7:5> the phase in Gray code, each loaded on P4's rising edge
{pwl_bits('pos', values, times, 8, vdd)}{loop._bits('t', trim, 6, vdd)}Vdcal dcal 0 {vdd if cal else 0}
Vld ld 0 0
Vcalen cal_en 0 {vdd if cal else 0}
Vchop chop 0 0
xr p0 p1 p2 p3 p4 p5 p6 p7 pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 ld t0 t1 t2 t3 t4 t5 dcal
+ cal_en chop vbn b0 b1 b2 lane calq vddr 0 rotator
* rshunt: 10 Gohm from each node to ground, for nodes that only leakage defines at -40 C (as the loop bench)
.option method=trap klu rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} {tstart:.6g} {c.step:.4g}
"""
    if state:
        body += initial_conditions(state, body)
    return body, tstop


def initial_conditions(state: dict[str, float], body: str) -> str:
    """.ic lines holding every node of state (raw names v(node)) that no source of the deck drives (a
    source's own node is left to it), eight a line. ValueError for a state with no node or a value that is
    not finite."""
    driven = set()
    for ln in body.splitlines():
        w = ln.split()
        if len(w) > 2 and w[0][:1].lower() in ("v", "b"):
            driven.add(w[1].lower())
    items = []
    for key, v in sorted(state.items()):
        m = re.fullmatch(r"v\(([^()#\s]+)\)", key.lower())
        if not m or m.group(1) in driven:
            continue
        if not np.isfinite(v):
            raise ValueError(f"state: node {m.group(1)} is {v}")
        items.append(f"v({m.group(1)})={v:.9g}")
    if not items:
        raise ValueError("state: no node to start from")
    return "".join(".ic " + " ".join(items[i:i + 8]) + "\n" for i in range(0, len(items), 8))


VECTORS = ["v(p0)", "v(lane)", "v(calq)", "v(xr.rdum)"]


# A stuck run is tried again only with options that keep the circuit: not with the runner's shunt on every
# node (1e8 moved the lane's edge by -1.86 ps at tt; doc/failures.md, rotator bench at ff).
RETRIES = tuple(x for x in runner.RETRY_OPTIONS if "rshunt" not in x)
SETTLE_FIRST = 64      # cycles of the first run, from the operating point, before the trim's trials start
SETTLE_TRIM = 40       # cycles at the trim found, in run mode, before the sweep (or the residue run)


def run_deck(c: loop.Corner, band: int, vctrl: float, plan: list[dict], trim: int, cal: int, name: str,
             progress: bool = False, state: dict[str, float] | None = None) -> dict:
    """One run from state (settle_run; None: the operating point): the edges of p0, the lane and the
    replica's dummy load, and the run's cost."""
    body, tstop = rotator_deck(c, band, vctrl, plan, trim, cal, state)
    t_start = time.monotonic()
    v = runner.run(runner.build_deck(body), c.folder / name, vectors=VECTORS, tstop=tstop,
                   progress=f"rotator: {name}" if progress else None, retries=RETRIES)
    cost = time.monotonic() - t_start
    t = v["time"]
    half = c.vdd / 2
    out = {"t": t, "calq": v["v(calq)"], "p0": phase0_edges(edges.crossings(t, v["v(p0)"], half), c.T),
           "lane": edges.crossings(t, v["v(lane)"], half), "rdum": edges.crossings(t, v["v(xr.rdum)"], half),
           "cost": cost, "tstop": tstop}
    ncyc = (tstop - phase_t0(c.T)) / c.T
    print(f"rotator: {name}: {len(plan)} position(s), {ncyc:.0f} cycles, {len(t)} time points, {cost:.0f} s "
          f"({cost / ncyc:.2f} s a cycle)", flush=True)
    return out


def settle_run(c: loop.Corner, band: int, vctrl: float, p: int, trim: int, cal: int, cycles: int, name: str,
               state: dict[str, float] | None = None) -> dict[str, float]:
    """One position p held `cycles` cycles from state (None: the operating point), trim and mode held;
    returns the node voltages at its end (every node, read from its last time point), from which a later
    run starts. The DTCs' bias copies (1 pF on each mirror's diode) settle from the operating point with a
    time constant of about 16 cycles, 0.7 ps of the lane's edge at ss_cold (doc/failures.md, rotator bench:
    start): a run started at the operating point read its first positions off by that much."""
    plan = schedule([p], hold=cycles)
    body, tstop = rotator_deck(c, band, vctrl, plan, trim, cal, state, tail=True)
    t_start = time.monotonic()
    v = runner.run(runner.build_deck(body), c.folder / name, vectors=["v(lane)"], tstop=tstop,
                   retries=RETRIES, every=True)
    cost = time.monotonic() - t_start
    out = {k: float(np.asarray(x)[-1]) for k, x in v.items() if k.startswith("v(") and "#" not in k}
    print(f"rotator: {name}: position {p} held {cycles} cycles at trim {trim}, "
          f"{'calibration' if cal else 'run'} mode, {cost:.0f} s; its end ({len(out)} nodes) starts the "
          "next runs", flush=True)
    return out


# ------------------------------------------------------------------------------------------------
# reading a run

def calq_decisions(t, calq, lane, rdum, cycles, T: float, vdd: float, p0, phase: int = 0) -> list[int]:
    """The arbiter's decision in each named cycle: the lane's edge after phase `phase`'s edge of that
    cycle (p0[n] + phase T/8), the replica's edge within T/2 of it, and calq read T/4 after the later of
    the two (the arbiter's hold latch keeps it until the next race). NotMeasured for a missing edge or a
    calq that is neither below 0.1 vdd nor above 0.9 vdd there."""
    t = np.asarray(t, dtype=float)
    calq = np.asarray(calq, dtype=float)
    lane, rdum, p0 = (np.asarray(x, dtype=float) for x in (lane, rdum, p0))
    out = []
    for n in cycles:
        if n >= p0.size:
            raise NotMeasured(f"calibration: phase-0 edge {n} asked for, only {p0.size} in the run")
        ref = p0[n] + phase * T / 8
        a = lane[lane >= ref]
        if a.size == 0 or a[0] - ref > T:
            raise NotMeasured(f"calibration: no lane edge within a period after phase {phase}'s edge of "
                              f"cycle {n}")
        b = rdum[np.abs(rdum - a[0]) < T / 2]
        if b.size != 1:
            raise NotMeasured(f"calibration: {b.size} replica edges within T/2 of the lane's edge in cycle {n}")
        ts = max(a[0], b[0]) + T / 4
        if ts > t[-1]:
            raise NotMeasured(f"calibration: cycle {n}'s decision falls after the run's end")
        q = float(np.interp(ts, t, calq))
        if q < 0.1 * vdd:
            out.append(0)
        elif q > 0.9 * vdd:
            out.append(1)
        else:
            raise NotMeasured(f"calibration: calq is {q:.3f} V in cycle {n}, neither 0 nor 1")
    return out


def read_step_log(text: str) -> tuple[list[tuple[int, int, int, int, int]], tuple[int, int, int, int]]:
    """The step log of tests/rtl/tb_trim_steps.sv: "S chop trial k code calq" a calq sample (code: the
    lane's DTC code in the position asked), then "D code0 code1 trim cal_fail". ValueError naming the line
    for one that can't be read, and for a log with no D line."""
    steps, end = [], None
    for i, ln in enumerate(text.splitlines(), start=1):
        w = ln.split()
        if not w:
            continue
        want = {"S": 6, "D": 5}.get(w[0])
        if want is None or len(w) != want or not all(x.isdigit() for x in w[1:]):
            raise ValueError(f"trim step log, line {i}: can't read {ln!r}")
        if end is not None:
            raise ValueError(f"trim step log, line {i}: {ln!r} after the D line")
        if w[0] == "S":
            steps.append(tuple(int(x) for x in w[1:]))
        else:
            end = tuple(int(x) for x in w[1:])
    if end is None:
        raise ValueError("trim step log: no D line (the search did not end)")
    return steps, end


def position_edges(r: dict, plan: list[dict], T: float) -> dict[int, tuple[np.ndarray, np.ndarray]]:
    """For each position of a run, its phase-0 edges around its clean cycles and the lane's edges in its
    clean window, indexed so that the clean cycles are phase-0 edges 1 and 2 (rotmeas.MEAN_CYCLES)."""
    p0, lane = r["p0"], r["lane"]
    out = {}
    for x in plan:
        s = x["p"] // rotmeas.CODES
        n1, n2 = x["cycles"]
        if n2 + 1 >= p0.size:
            raise NotMeasured(f"position {x['p']}: phase-0 edge {n2 + 1} asked for, {p0.size} in the run")
        lo, hi = p0[n1] + s * T / 8, p0[n2] + s * T / 8 + T       # the clean main edges' window
        win = lane[(lane >= lo) & (lane < hi)]
        if win.size == 0:
            raise NotMeasured(f"position {x['p']}: no lane edge in its clean cycles {n1}, {n2}")
        k = int(np.searchsorted(p0, win[0], side="right")) - 1      # the phase-0 edge before its first edge
        if k < 1 or k + 1 >= p0.size:
            raise NotMeasured(f"position {x['p']}: its lane edges lie outside the run's phase-0 edges")
        out[x["p"]] = (p0[k - 1:k + 3], win)    # the edge after the second may lie past the run's end
    return out


# ------------------------------------------------------------------------------------------------
# the bench

def cal_trial(c: loop.Corner, band: int, vctrl: float, trial: int, tag: str,
              state: dict[str, float]) -> list[list[int]]:
    """calq samples of the eight phase pairs at one trial code: one run stepping the positions rtl/trim.sv
    asks for, 32 k + CAL_CODE, k = 0..7, with dcal and cal_en high and trim = trial, from state (the
    first settling run's end, at the reset trim: each trial starts as a trim step from there)."""
    plan = schedule([cal_position(k) for k in range(PAIRS)], hold=CAL_HOLD, start=CAL_START,
                    nread=CAL_SAMPLES)
    r = run_deck(c, band, vctrl, plan, trial, 1, f"cal_{tag}", state=state)
    return [calq_decisions(r["t"], r["calq"], r["lane"], r["rdum"], x["cycles"], c.T, c.vdd, r["p0"],
                           phase=x["p"] // rotmeas.CODES) for x in plan]


def sweep_plans() -> list[list[dict]]:
    """The sweep's runs: SWEEP_RUNS contiguous parts of the 256 positions, in order, each position held as
    sweep_holds says. Every run but the first starts at the position before its part (an entry position, marked
    "entry" and not read), so that each position is entered from the one before it, as in one run (a first
    load straight from the settled position 0 would step two or three select bits at once, a step the logic's
    walk never makes)."""
    n = rotmeas.POSITIONS // SWEEP_RUNS
    plans = []
    for i in range(SWEEP_RUNS):
        pos = ([i * n - 1] if i else []) + list(range(i * n, (i + 1) * n))
        holds, takes = sweep_holds(pos)
        plan = schedule(pos, hold=holds, take=takes)
        if i:
            plan[0]["entry"] = True
        plans.append(plan)
    return plans


def read_positions(plan: list[dict]) -> list[dict]:
    """The positions of a run that are read (its entry position left out)."""
    return [x for x in plan if not x.get("entry")]


def sweep_runs(c: loop.Corner, band: int, vctrl: float, trim: int, state: dict[str, float]) -> dict[int, tuple]:
    """The 256 positions in SWEEP_RUNS runs, run mode (dcal and cal_en low), each from state (settled at
    this trim in run mode); each position's edges (position_edges)."""
    plans = sweep_plans()
    runs = fit.parallel([(run_deck, (c, band, vctrl, plan, trim, 0, f"sweep{i}", True, state))
                         for i, plan in enumerate(plans)], workers=SWEEP_AT_ONCE)
    # the edges each run read, kept beside its log (small: edge times only, no waveforms)
    np.savez(c.folder / "rotator_edges.npz", **{f"{k}{i}": r[k] for i, r in enumerate(runs)
                                                for k in ("p0", "lane", "rdum")})
    return sweep_edges(runs, c.T)


def sweep_edges(runs: list[dict], T: float) -> dict[int, tuple]:
    """Each position's edges (position_edges) from the sweep's runs (their p0 and lane edges)."""
    if len(runs) != SWEEP_RUNS:
        raise NotMeasured(f"the sweep has {SWEEP_RUNS} runs, {len(runs)} given")
    out = {}
    for i, (r, plan) in enumerate(zip(runs, sweep_plans())):
        first = plan[0]["cycles"][0]
        n_p0 = int(np.sum(r["p0"] > r["p0"][first]))
        n_lane = int(np.sum(r["lane"] > r["p0"][first]))
        print(f"rotator: sweep{i}: {n_lane} lane edges after phase-0 edge {first} against {n_p0} phase-0 "
              "edges (position changes are not glitch-free: design review F2, not built)", flush=True)
        out.update(position_edges(r, read_positions(plan), T))
    return out


def bench(c: loop.Corner, sweep: bool = True) -> int:
    t_start = time.monotonic()
    nq = calq_n()
    if nq != CAL_SAMPLES:
        raise NotMeasured(f"rtl/trim.sv samples calq {nq} times a pair, the bench {CAL_SAMPLES}")
    if cal_code() != CAL_CODE:
        raise NotMeasured(f"rtl/trim.sv calibrates at code {cal_code()}, the bench at {CAL_CODE}")
    fp = loop.forced_points(c)
    band, vlock, table = loop.band_search(c, fp)
    vpre, dpre = loop.preset_point(c, band, fp, *table[band])
    print(f"rotator: the line's lock point: band {band}, vctrl = {vpre:.4f} V (open line D = "
          f"{dpre * 1e12:.2f} ps, T = {c.T * 1e12:.2f} ps); the ramp's bias from it", flush=True)
    # the gain trim, rtl/trim.sv's steps against the arbiter's decisions, each trial from the state of a
    # first run settled at the reset trim where the search starts (the first pair's position)
    ts = TrimSearch(nq)
    state0 = settle_run(c, band, vpre, cal_position(0), ts.TRIM_RESET, 1, SETTLE_FIRST, "settle")
    read: dict[int, list[list[int]]] = {}
    while (req := ts.next_trial()) is not None:
        chop, trial = req
        again = trial in read
        if not again:
            read[trial] = cal_trial(c, band, vpre, trial, f"t{trial}", state0)
        lower = ts.feed(read[trial])
        votes = "".join(str(v) for v in ts.log[-1]["votes"])
        print(f"rotator: trim search, chop {chop}: trial {trial:2d}, pair votes (k = 0..7) {votes}: "
              f"{'lower' if lower else 'raise'}"
              + (" (the same deck as chop 0: no chop swap in the circuit)" if again else ""), flush=True)
    t_trim = time.monotonic()
    print(f"rotator: trim search done: {len(read)} trial codes simulated, "
          f"{(t_trim - t_start) / 60:.1f} minutes from the start", flush=True)
    if ts.fail:
        print(f"rotator: calibration failed (cal_fail): the search ran to a code limit without a flip; "
              f"the trim stays at {ts.trim}", flush=True)
        print("trim_cal_fail = 1")
    else:
        print(f"trim_code0 = {ts.code0}")
        print(f"trim_code1 = {ts.code1}")
    print(f"trim_code = {ts.trim}")
    # settled at that trim in run mode, from where the trials started, at position 0
    state1 = settle_run(c, band, vpre, 0, ts.trim, 0, SETTLE_TRIM, "settle_trim", state0)
    if sweep:
        # the sweep at that trim
        report_sweep(sweep_runs(c, band, vpre, ts.trim, state1), c.fin, c.name, ts.trim, c.folder)
    else:
        # the trim alone: the residue from codes 0 and 31 of each phase, read as the sweep reads them
        print(f"residue_pct = {residue_run(c, band, vpre, ts.trim, state1):+.4f}")
    print(f"rotator: bench time {(time.monotonic() - t_start) / 60:.1f} minutes (trim "
          f"{(t_trim - t_start) / 60:.1f}, {'sweep' if sweep else 'residue run'} "
          f"{(time.monotonic() - t_trim) / 60:.1f})", flush=True)
    return 0


def report_sweep(e: dict, fin: float, corner: str, trim: int, folder: Path) -> None:
    """The sweep's figures from each position's edges; rotator_sweep.npz in folder for the plot."""
    T = 1 / fin
    sw = rotmeas.rotator_sweep(e, fin, [1, 2])
    np.savez(folder / "rotator_sweep.npz", t=sw.t, inl=sw.inl, dnl=sw.dnl, fin=fin, corner=corner, trim=trim)
    print(f"rotator: sweep: LSB {sw.lsb * 1e12:.4f} ps against T/256 = {T / 256 * 1e12:.4f} ps; worst INL "
          f"{sw.inl_signed_lsb:+.4f} LSB at position {sw.inl_position}; worst boundary step "
          f"{sw.dnl_boundary[0]}->{sw.dnl_boundary[1]} {sw.dnl_boundary_signed_lsb:+.4f} LSB; worst step "
          f"{sw.dnl_step[0]}->{sw.dnl_step[1]} {sw.dnl_signed_lsb:+.4f} LSB")
    b = ", ".join(f"{a}->{z} {sw.dnl[a]:+.3f}" for a, z in rotmeas.BOUNDARIES)
    print(f"rotator: boundary DNL (LSB): {b}")
    print(f"inl_lsb = {sw.inl_lsb:.4f}")
    print(f"dnl_boundary_lsb = {sw.dnl_boundary_lsb:.4f}")
    print(f"dnl_lsb = {sw.dnl_lsb:.4f}")
    print(f"lsb_ps = {sw.lsb * 1e12:.4f}")
    print(f"residue_pct = {residue_pct(sw.t, T):+.4f}")


def remeasure(path: str, fin: float, trim: int) -> int:
    """The sweep's figures again from a run's rotator_edges.npz (no simulation): for a run whose
    measurement stopped after its runs had ended. Writes rotator_sweep.npz beside it."""
    d = np.load(path)
    runs = [{"p0": phase0_edges(d[f"p0{i}"], 1 / fin), "lane": d[f"lane{i}"]} for i in range(SWEEP_RUNS)]
    folder = Path(path).resolve().parent
    report_sweep(sweep_edges(runs, 1 / fin), fin, folder.name, trim, folder)
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--edges"]:
        if len(argv) != 4:
            raise SystemExit("usage: python3 -m pohtap.rotator --edges RUN/rotator_edges.npz FIN TRIM")
        return remeasure(argv[1], float(argv[2]), int(argv[3]))
    if argv not in ([], ["--trim-only"]):
        raise SystemExit("usage: python3 -m pohtap.rotator [--trim-only]  |  --edges RUN/rotator_edges.npz FIN TRIM")
    c = loop.Corner()
    try:
        return bench(c, sweep=argv != ["--trim-only"])
    except (runner.RunError, fit.FitError, NotMeasured, rotmeas.SweepError) as exc:
        what = "simulation failed" if isinstance(exc, (runner.RunError, fit.FitError)) else "not measured"
        print(f"rotator: {what} at {c.name}: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
