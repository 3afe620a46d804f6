"""The logic's bench: the logic (rtl/, built by Verilator) closed around the model fitted at tt, self-checking.

    python3 -m pohtap.logic          (signoff's `logic` bench, no_corners; every leaf in its `cell`)

Steps, all in this run's own folder ($SIGNOFF_DIR), from this run's own simulations (no bench reads
another's results):
1. the model's fits at tt (pohtap.fit.fit_corner: block simulations of this run through $SIGNOFF_HEADER
   and $SIGNOFF_NETLIST, the line in the bands the logic's search visits at each of FIT_FINS), once; at
   2.0 and 3.0 GHz the same fits with T changed (the line's D(vctrl), the pump and the offsets do not
   depend on the input's rate; the DTC's full scale is fitted in the lock band at 2.5 GHz only, so the
   trim's result is judged at 2.5 GHz only);
2. model/*.va compiled with OpenVAF, and the logic built by Verilator (`ngspice vlnggen`, top
   pohtap_ctrl_cosim32) in the run's folder; the Icarus build of pohtap.model too, for case 0's X check
   (Verilator is two-state: an X cannot reach its outputs);
3. the cases, each a run of model/loop.cir with its hooks (pohtap.model.Stimulus) and a deck variant
   written here from its text: the logic through Verilator's library, the position and ld bridged for
   the trace, and pq held from arm on (case 3);
4. every run is read once a logic-clock cycle, half a cycle after ckl rises (the logic's outputs are
   flops: settled there); each check is named case/check and prints what it saw.

Cases (the logic as rtl/ holds it; constants from its comments):
0 reset: after reset every output is defined (no X, four-state build) and at its reset value;
1 cold_2g0, cold_2g5, cold_3g0: band search, acquisition, lock, gain trim, run;
2 harmonic: a start in the harmonic (the model's pairing k = +1, D near 2T);
3 pq_low, pq_high: pq held from arm on through acquisition (design review F5); dwell: the word
  pushed out of its window for a word during acquisition (a dropout of input pulses, timed from
  cold_3g0's arm): lock waits a whole dwell after its return;
4 lost: a runt in run (k = -1), then one missing input pulse, then a dropout of DROP_N in run (F7);
5 trim_fail: a DTC whose LSB is out of the trim's reach: cal_fail, trim not claimed, lock kept;
6 walk: position writes across a phase boundary and across 255 -> 0 (second review, cases 2 and 3);
7 warm: lock, then the line slowed by 10% (a warm die) so that the kept band cannot reach T: vctrl
  runs past the top of the pump's compliance range, vhi clears the lock and, persisting, reruns the
  band search, which finds a faster band (second review, case 1);
8 two_bands, two_bands_slow: two bands that bracket T at the forced ends, the first found only a few
  ps from one end: the search keeps the one that still brackets T at the inner points (second
  review, case 6). Cases 7 and 8 set some of the model's bands to lines of their own.
Every run also gets the walk's rules (steps of at most one phase, one ld toggle each, Gray-coded
phase, no change without ld), one forced point at a time, the no-X rule on its outputs and the dwell
rule (each rise of locked follows DWELL words in a row in the window, as the logic takes them).

Prints `checks = N` and `failures = N`, and `logic: FAILED <case>/<check>: <seen>` for each failed
check; a case that cannot run is a failed check. Exits non-zero when a simulation fails.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import fit, model, runner
from .corner import Corner

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TOP = "pohtap_ctrl_cosim32"
WORKERS = 2                 # model runs at a time (one ngspice thread each)

# The logic's constants (rtl/*.sv comments), as the checks use them
S_FORCE, S_SRCH_F, S_SRCH_S, S_FAST, S_CPON, S_ACQ, S_CAL, S_RUN, S_SRCH_IF, S_SRCH_IS = range(10)
STATES = {0: "FORCE", 1: "SRCH_F", 2: "SRCH_S", 3: "FAST", 4: "CPON", 5: "ACQ", 6: "CAL", 7: "RUN",
          8: "SRCH_IF", 9: "SRCH_IS"}
TRIM_RESET = 32             # trim.sv: mid-range until a calibration claims a code
WINDOW = (0, 1, 1, 1, 1, 0, 0, 0)   # tq[0..7] in its window (architecture, section Loop)
ADDR_CTRL, ADDR_POS, ADDR_MBAND = 0x0, 0x1, 0x2

# The checks' limits
LOCK_TOL = 4e-12            # s, |D - T| when locked rises (specification, lock_time)
MISS_N = 4                  # out-of-window words in a row that lose the lock (lockdet.sv)
DWELL = 10                  # in-window words in a row that declare lock (lockdet.sv)
HARM_N = 3                  # harmonic words in a row that flag the harmonic (lockdet.sv)
LAG = 3                     # ckl from a word taken at ckl's edge to a flag it sets: two synchroniser
                            # flops, then the counter, then the sequencer's flop (pohtap_ctrl.sv, seq.sv)
LOST_CKL = 8                # ckl from the first word out of its window to locked low: the word's two
                            # synchroniser flops, MISS_N = 4 words in a row (lockdet.sv), the sequencer's
                            # flop, and one cycle of this bench's sampling
RELOCK = 400e-9             # s, relock after a lost lock (design review F7: within 400 ns)
WALK_STEP = 32              # positions a step at most (one phase, second review case 2)
X_LO, X_HI = 0.1, 0.9       # a bridged output between these fractions of vdd at a sample is undefined

OUTPUTS = ["ffast", "fslow", "fifast", "fislow", "arm", "cp_en", "b0", "b1", "b2", "t0", "t1", "t2", "t3", "t4", "t5",
           "dcal", "cal_en", "chop", "locked", "harmonic", "cal_fail", "st0", "st1", "st2", "st3",
           "rd0", "rd1", "rd2", "rd3", "rd4", "rd5", "rd6", "rd7", "ld"] + [f"pos{k}" for k in range(8)]
ANALOG = ["d", "vctrl", "fs", "pq", "pqx", "calq", "kh", "kr", "vlo", "vhi"] + [f"tq{k}" for k in range(8)]
VECTORS = [f"v({n})" for n in ["ckl"] + OUTPUTS + ANALOG]


class TraceError(ValueError):
    """A trace that cannot be read: a vector missing, garbled, or no logic clock in it."""


@dataclass
class Result:
    case: str
    check: str
    ok: bool
    seen: str


# ------------------------------------------------------------------------------------------------
# reading a run: one sample a logic-clock cycle

@dataclass
class Cycles:
    """A run sampled half a ckl cycle after each rising edge of ckl (the logic's outputs settled).
    Bits as ints 0/1 (x: the sample was undefined); band, state, trim, pos, rdata as integers;
    t in s, d in s, vctrl in V."""
    t: np.ndarray
    d: np.ndarray
    vctrl: np.ndarray
    vmin: np.ndarray          # vctrl's least and greatest value from this sample to the next
    vmax: np.ndarray
    fs: np.ndarray
    tq: np.ndarray            # (n, 8), tq[:, k] = sample of Pk as the logic takes it at the cycle's rising edge
    bits: dict                # name -> 0/1 array, every bridged output and pq, calq, kh, kr, vlo, vhi
    x: dict                   # name -> bool array: the bridged output was undefined at the sample
    tstop: float

    def word_in(self) -> np.ndarray:
        return np.all(self.tq == np.array(WINDOW), axis=1)

    def field(self, names: list[str]) -> np.ndarray:
        return sum(self.bits[n] << k for k, n in enumerate(names))

    @property
    def band(self):
        return self.field(["b0", "b1", "b2"])

    @property
    def state(self):
        return self.field(["st0", "st1", "st2", "st3"])

    @property
    def trim(self):
        return self.field([f"t{k}" for k in range(6)])

    @property
    def pos(self):
        return self.field([f"pos{k}" for k in range(8)])

    @property
    def rdata(self):
        return self.field([f"rd{k}" for k in range(8)])


def sample(v: dict, vdd: float) -> Cycles:
    """The run's vectors (ngspice names, as VECTORS, plus "time") read once a ckl cycle. TraceError
    for a vector missing, of another length, not finite, time not increasing, or no ckl edge."""
    if "time" not in v:
        raise TraceError("the trace has no time vector")
    t = np.asarray(v["time"], dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise TraceError(f"time must be 1-D with two points at least (got shape {t.shape})")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise TraceError("time is not finite and increasing")
    arr = {}
    for name in VECTORS:
        if name not in v:
            raise TraceError(f"the trace lacks {name}")
        a = np.asarray(v[name], dtype=float)
        if a.shape != t.shape:
            raise TraceError(f"{name} has shape {a.shape}, time {t.shape}")
        if not np.all(np.isfinite(a)):
            raise TraceError(f"{name} holds a value that is not finite")
        arr[name[2:-1]] = a
    ck = arr["ckl"] - vdd / 2
    up = np.nonzero((ck[:-1] < 0) & (ck[1:] >= 0))[0]
    if up.size < 2:
        raise TraceError(f"the trace holds {up.size} rising edge(s) of ckl: too few to sample")
    tr = t[up] + (t[up + 1] - t[up]) * (-ck[up]) / (ck[up + 1] - ck[up])
    period = float(np.median(np.diff(tr)))
    ts = tr + period / 2
    ts = ts[ts <= t[-1]]

    def at(name):
        return np.interp(ts, t, arr[name])
    bits, x = {}, {}
    for name in OUTPUTS + ["pq", "pqx", "calq", "kh", "kr", "vlo", "vhi"]:
        a = at(name) / vdd
        bits[name] = (a > 0.5).astype(int)
        x[name] = (a > X_LO) & (a < X_HI)
    # the word as the logic takes it: at ckl's rising edge (its bridge's input, just before the edge)
    te = tr[:ts.size] - 2e-12
    tq = np.stack([(np.interp(te, t, arr[f"tq{k}"]) > vdd / 2).astype(int) for k in range(8)], axis=1)
    # vctrl's extremes over each cycle (every time point from one sample to the next): the
    # comparators see it continuously
    cut = np.searchsorted(t, ts)
    vlo = np.minimum.reduceat(arr["vctrl"], cut) if cut[-1] < t.size else None
    vhi = np.maximum.reduceat(arr["vctrl"], cut) if cut[-1] < t.size else None
    if vlo is None:
        vlo = np.r_[np.minimum.reduceat(arr["vctrl"], cut[:-1]), arr["vctrl"][-1]]
        vhi = np.r_[np.maximum.reduceat(arr["vctrl"], cut[:-1]), arr["vctrl"][-1]]
    return Cycles(t=ts, d=at("d") * 1e-12, vctrl=at("vctrl"), vmin=vlo, vmax=vhi, fs=at("fs") * 1e-12,
                  tq=tq, bits=bits,
                  x={k: v for k, v in x.items() if k in OUTPUTS}, tstop=float(t[-1]))


# ------------------------------------------------------------------------------------------------
# the checks' readers (each returns (ok, what was seen)); tested on synthetic traces

def gray_decode(g: int) -> int:
    """Binary of a 3-bit Gray code."""
    b = g & 4
    b |= (g ^ (b >> 1)) & 2
    b |= (g ^ (b >> 1)) & 1
    return b


def position(pos_sent: int) -> int:
    """The rotator position 32 * phase + code from pos as sent (pos[7:5] Gray, pos[4:0] binary)."""
    return (gray_decode(pos_sent >> 5) << 5) | (pos_sent & 31)


def check_walk(pos_sent, ld, t=None) -> tuple[bool, str]:
    """The position walk's rules over a per-cycle trace of pos (as sent) and ld: pos changes only on
    an ld toggle; each toggle moves the position by 1 to WALK_STEP (modulo 256); the phase select
    pos[7:5] changes in one bit at most (Gray). Returns (ok, the first breach or a summary)."""
    pos_sent, ld = np.asarray(pos_sent, dtype=int), np.asarray(ld, dtype=int)
    if pos_sent.shape != ld.shape or pos_sent.ndim != 1:
        raise TraceError("walk: pos and ld must be 1-D of one length")
    t = np.arange(pos_sent.size) if t is None else np.asarray(t)
    where = (lambda i: f"{t[i] * 1e9:.2f} ns") if t.dtype.kind == "f" else (lambda i: f"cycle {t[i]}")
    steps, largest = 0, 0
    for i in range(1, pos_sent.size):
        a, b = int(pos_sent[i - 1]), int(pos_sent[i])
        toggled = ld[i] != ld[i - 1]
        if not toggled:
            if a != b:
                return False, (f"pos changed from {position(a)} to {position(b)} without an ld toggle at "
                               f"{where(i)}")
            continue
        if a == b:
            return False, f"ld toggled with no new position ({position(a)}) at {where(i)}"
        sel_a, sel_b = a >> 5, b >> 5
        if bin(sel_a ^ sel_b).count("1") > 1:
            return False, (f"phase select {sel_a:03b} -> {sel_b:03b} changes {bin(sel_a ^ sel_b).count('1')} "
                           f"bits (not a Gray step) at {where(i)}")
        pa, pb = position(a), position(b)
        dist = min((pb - pa) % 256, (pa - pb) % 256)
        if dist > WALK_STEP:
            return False, f"position {pa} -> {pb}: a step of {dist} (more than {WALK_STEP}) at {where(i)}"
        steps += 1
        largest = max(largest, dist)
    end = position(int(pos_sent[-1])) if pos_sent.size else None
    return True, f"{steps} ld toggles, largest step {largest}, ends at position {end}"


def check_lock_rises(d, vctrl, locked, T: float, vcl: float, vch: float,
                     t=None) -> tuple[bool, str]:
    """At every rise of locked: |D - T| <= LOCK_TOL and vctrl inside [vcl, vch]; at least one rise."""
    d, vctrl, locked = (np.asarray(x) for x in (d, vctrl, locked))
    if not d.shape == vctrl.shape == locked.shape:
        raise TraceError("lock: D, vctrl and locked must be of one length")
    t = np.arange(d.size) if t is None else np.asarray(t)
    rises = [i for i in range(1, locked.size) if locked[i] and not locked[i - 1]]
    if not rises:
        return False, "locked never rose"
    seen = []
    for i in rises:
        e = d[i] - T
        seen.append(f"{t[i] * 1e9:.2f} ns: D - T = {e * 1e12:+.2f} ps, vctrl {vctrl[i]:.4f} V")
        if abs(e) > LOCK_TOL:
            return False, f"locked rose with |D - T| = {abs(e) * 1e12:.2f} ps > 4 ps ({seen[-1]})"
        if not vcl <= vctrl[i] <= vch:
            return False, (f"locked rose with vctrl outside compliance [{vcl:.4f}, {vch:.4f}] V "
                           f"({seen[-1]})")
    return True, "; ".join(seen)


def check_one_forced(ffast, fslow, fifast, fislow, t=None) -> tuple[bool, str]:
    """At most one of the four forced points (ffast, fslow, fifast, fislow) at each sample: the pump cell
    forces one point at a time."""
    f = [np.asarray(x, dtype=int) for x in (ffast, fslow, fifast, fislow)]
    if any(x.ndim != 1 or x.shape != f[0].shape for x in f):
        raise TraceError("forced points: four 1-D traces of one length needed")
    f = np.array(f)
    t = np.arange(f.shape[1]) if t is None else np.asarray(t)
    both = np.nonzero(f.sum(axis=0) > 1)[0]
    if both.size:
        i = int(both[0])
        names = [n for n, x in zip(("ffast", "fslow", "fifast", "fislow"), f[:, i]) if x]
        return False, f"{' and '.join(names)} high together at {t[i] * 1e9:.2f} ns"
    inner = int(np.sum(f[2] != 0) + np.sum(f[3] != 0))
    return True, f"one forced point at a time at all {f.shape[1]} samples ({inner} samples at an inner point)"


def check_vout_clears(locked, flag, lag: int, t=None) -> tuple[bool, str]:
    """vlo or vhi (flag, one sample a ckl) clears the lock: wherever the flag has been high for `lag` samples
    in a row, locked is low (the logic never holds lock while it persists), and the flag's first rise while
    locked is followed by locked low within `lag` samples. (ok, what was seen); ok False if the flag never
    rose while locked."""
    locked, flag = np.asarray(locked, dtype=int), np.asarray(flag, dtype=int)
    if locked.shape != flag.shape or locked.ndim != 1:
        raise TraceError("lock and flag: two 1-D traces of one length needed")
    t = np.arange(locked.size) if t is None else np.asarray(t)
    where = (lambda i: f"{t[i] * 1e9:.2f} ns") if t.dtype.kind == "f" else (lambda i: f"cycle {t[i]}")
    run = 0
    for i in range(locked.size):
        run = run + 1 if flag[i] else 0
        if run > lag and locked[i]:
            return False, f"locked high at {where(i)} with the flag high for {run} samples in a row"
    first = [i for i in range(1, flag.size) if flag[i] and not flag[i - 1] and locked[i - 1]]
    if not first:
        return False, "the flag never rose while locked"
    i = first[0]
    low = [j for j in range(i, min(i + lag + 1, locked.size)) if not locked[j]]
    if not low:
        return False, f"the flag rose at {where(i)}; locked still high {lag} samples later"
    return True, f"the flag rose at {where(i)}, locked low {low[0] - i} samples later (at most {lag})"


def harmonic_word(w) -> bool:
    """Two runs of ones or more round the ring of tq[0..7] (wordclass.sv)."""
    w = [int(b) for b in w]
    return sum(1 for k in range(8) if w[k] and not w[k - 1]) > 1


def check_dwell(tq, locked, t=None) -> tuple[bool, str]:
    """Each rise of locked comes after DWELL words in a row in their window: the words taken LAG to
    LAG + DWELL - 1 ckl edges before the sample where locked is first high (tq as taken at the edges)."""
    tq, locked = np.asarray(tq), np.asarray(locked)
    if tq.ndim != 2 or tq.shape[1] != 8 or tq.shape[0] != locked.size:
        raise TraceError("dwell: tq must be (n, 8) with n the length of locked")
    t = np.arange(locked.size) if t is None else np.asarray(t)
    inw = np.all(tq == np.array(WINDOW), axis=1)
    seen = []
    for i in rises(locked):
        lo, hi = i - LAG - DWELL + 1, i - LAG
        if lo < 0:
            return False, f"locked rose at {t[i] * 1e9:.2f} ns, fewer than {DWELL + LAG} ckl into the run"
        out = np.nonzero(~inw[lo:hi + 1])[0]
        if out.size:
            j = lo + int(out[-1])
            return False, (f"locked rose at {t[i] * 1e9:.2f} ns, {i - j} ckl after a word out of its window "
                           f"({''.join(map(str, tq[j]))}): the dwell of {DWELL} words in a row was not kept")
        seen.append(f"{t[i] * 1e9:.2f} ns")
    return True, (f"every rise of locked ({', '.join(seen)}) after {DWELL} words in a row in the window"
                  if seen else "locked never rose")


def rises(x) -> list[int]:
    x = np.asarray(x)
    return [i for i in range(1, x.size) if x[i] and not x[i - 1]]


def falls(x) -> list[int]:
    x = np.asarray(x)
    return [i for i in range(1, x.size) if x[i - 1] and not x[i]]


# ------------------------------------------------------------------------------------------------
# building and running

def build_verilator(folder: Path, rtl: Path = RTL) -> Path:
    """The logic through ngspice's Verilator script, in folder (its own run: no cache). The
    wrapper goes first, named .v, so the library is named after it."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    srcs = sorted(rtl.glob("*.sv"))
    top = rtl / f"{TOP}.sv"
    if top not in srcs:
        raise runner.RunError(f"{top} is missing: the logic is not there")
    shutil.copy(top, folder / f"{TOP}.v")
    others = [str(s) for s in srcs if s != top]
    proc = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", TOP, f"{TOP}.v", *others],
                          cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, MAKEFLAGS="-j1", OMP_NUM_THREADS="1"))
    (folder / "vlnggen.log").write_text(proc.stdout + proc.stderr)
    so = folder / f"{TOP}.so"
    if proc.returncode != 0 or not so.is_file():
        tail = "\n  ".join((proc.stdout + proc.stderr).strip().splitlines()[-15:])
        raise runner.RunError(f"Verilator build of {rtl} failed (ngspice vlnggen):\n  {tail}")
    return so


def deck(sim: str, pq_hold: int | None = None, vdd: float = 0.7, extra: str = "") -> str:
    """model/loop.cir with the logic as `sim` (the .model card's simulation settings), the position,
    ld and ckl bridged for the trace, with pq_hold, pq held at that level from arm on, and `extra`
    (a case's own sources, e.g. the line's slowing ks) at the end."""
    text = (MODEL / "loop.cir").read_text().rstrip()
    if text.lower().endswith(".end"):
        text = text[:-4].rstrip()
    card = re.compile(r"^\.model\s+mctrl\s+d_cosim\b.*$", re.M | re.I)
    if len(card.findall(text)) != 1:
        raise runner.RunError("model/loop.cir: no single `.model mctrl d_cosim` card to replace")
    text = card.sub(lambda _m: f".model mctrl d_cosim {sim} delay=10p", text)
    ain = re.compile(r"^(Ain\s+\[[^\]]*?)\bpq\b", re.M)
    if len(ain.findall(text)) != 1:
        raise runner.RunError("model/loop.cir: no `Ain` bridge with pq to redirect")
    text = ain.sub(lambda m: m.group(1) + "pqx", text)
    if pq_hold is None:
        text += "\n* logic bench: pq to the logic as the model computes it\nBpqx pqx 0 V = v(pq)\n"
    else:
        text += (f"\n* logic bench: pq held at {pq_hold} from arm on (design review F5), as computed before\n"
                 f"Bpqx pqx 0 V = v(arm) > {vdd / 2:.6g} ? {pq_hold * vdd:.6g} : v(pq)\n")
    text += ("\n* logic bench: the position, ld and ckl for the trace (0 / vdd, 10 ps edges)\n"
             "Abench [ckl_d ld_d pos7_d pos6_d pos5_d pos4_d pos3_d pos2_d pos1_d pos0_d]\n"
             "+ [ckl ld pos7 pos6 pos5 pos4 pos3 pos2 pos1 pos0] mdac\n")
    if extra:
        text += "\n" + extra.rstrip() + "\n"
    return text + "\n"


def regs_txt(stim: model.Stimulus, T: float, ckl0: float) -> str:
    """pohtap.model.regs_txt with each write's time moved a quarter ckl from ckl's rising edges
    (ckl0 is the time of one rising edge): a write held one ckl then spans exactly one edge."""
    ck = 8 * T
    moved = []
    for t, a, dat in sorted(stim.regs):
        n = np.round((t - ckl0) / ck)
        if moved and ckl0 + (n + 0.25) * ck < moved[-1][0] + 1.5 * ck:
            raise runner.RunError(f"register writes at {t:.4g} s and {moved[-1][0]:.4g} s: less than "
                                  "two ckl apart")
        moved.append((ckl0 + (n + 0.25) * ck, a, dat))
    return model.regs_txt(replace(stim, regs=moved), T)


@dataclass
class Case:
    name: str
    fin: float
    ckl: int                                  # run length, logic-clock cycles
    stim: model.Stimulus = field(default_factory=model.Stimulus)
    pq_hold: int | None = None
    icarus: bool = False                      # the four-state build (case 0)
    note: str = ""
    lines: dict | None = None                 # band -> (D at V_fast, D at V_slow) in ps: straight lines
                                              # in place of the fitted ones (cases 7 and 8)
    slow: tuple | None = None                 # (start, ramp, fraction): the line slowed by the fraction,
                                              # ramped in from start (s) over ramp (s) (a warm die, case 7)


def set_lines(p: dict, lines: dict) -> dict:
    """The model's parameters with the given bands' D(vctrl) set, the others as fitted (line.va's
    a0 + a1 x + a2 x^2, x = v - vm). (df, ds): the straight line through D = df at V_fast and ds at V_slow
    (ps); (dmin, ds, "flat"): the parabola through ds at V_slow with its minimum dmin at the top of the
    fitted range (line_vhi: the compliance's top end), beyond which line.va holds it flat."""
    coef = {b: np.array(a, dtype=float) for b, a in p["line_coef"].items()}
    vf, vs, vm = p["vfast"], p["vslow"], p["line_vm"]
    for b, spec in lines.items():
        if len(spec) == 3 and spec[2] == "flat":
            dmin, ds = spec[0], spec[1]
            c = p["line_vhi"] - vm
            k = (ds - dmin) / (p["line_vhi"] - vs) ** 2
            coef[b] = np.array([dmin + k * c * c, -2 * k * c, k, 0.0])
        elif len(spec) == 2:
            df, ds = spec
            a1 = (ds - df) / (vs - vf)
            coef[b] = np.array([df + a1 * (vm - vf), a1, 0.0, 0.0])
        else:
            raise ValueError(f"band {b}: a line is (D at V_fast, D at V_slow) or (D min, D at V_slow, 'flat')")
    return dict(p, line_coef=coef)


def slow_source(slow: tuple | None) -> str:
    """The deck's source of ks, the line's slowing (model/line.va: D x (1 + ks)); none without one."""
    if slow is None:
        return ""
    t0, ramp, frac = slow
    return (f"* logic bench: the line slowed by {frac * 100:g}% from {t0 * 1e9:.2f} ns over {ramp * 1e9:.1f} ns "
            f"(a warm die)\nVks ks 0 pwl(0 0 {t0:.9g} 0 {t0 + ramp:.9g} {frac:.6g})\n")


def run_case(case: Case, p: dict, folder: Path, osdi: list[Path], so: Path, ctrl: Path | None,
             ckl0: float = 0.0) -> dict:
    """One model run of a case; the vectors of VECTORS. RunError when the simulation fails. ckl0:
    a rising edge of ckl in ckl periods (model/loop.cir's d_osc starts on an edge or half a period
    after one, so a write a quarter period off either never meets an edge)."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    q = dict(p, fin=case.fin, tper=1.0 / case.fin)
    if case.lines:
        q = set_lines(q, case.lines)
    T, vdd = q["tper"], q["vdd"]
    tstop = case.ckl * 8 * T
    model._write_inputs(folder, q, case.stim, q["vfast"], tstop)
    (folder / "regs.txt").write_text(regs_txt(case.stim, T, ckl0 * 8 * T))
    if case.icarus:
        shutil.copy(ctrl, folder / "ctrl")
        sim = 'simulation="ivlng" sim_args=["ctrl"]'
    else:
        sim = f'simulation="{so}"'
    return model.run_text(folder, deck(sim, case.pq_hold, vdd, slow_source(case.slow)).rstrip(), VECTORS,
                          tstop, osdi)


# ------------------------------------------------------------------------------------------------
# the cases

COLD_CKL = 2000          # ckl of a cold start: search, lock and the whole trim (two searches of six
                         # decisions over eight phase pairs: about 1,400 ckl), then run
LOST_RUNT = 160          # ckl: the runt, in run (lock by about 60 ckl at 2.5 GHz)
LOST_MISS1 = 330         # ckl: one missing input pulse, in run again
LOST_DROP = 480          # ckl: a dropout, DROP_N input pulses missing in a row (each one cycle of
DROP_N = 16              # error -T; 2 ps apart so that the stimulus's time points keep increasing)
WALK_AT = 160            # ckl: the first position write, in run
WALK_EVERY = 40          # ckl between writes (a walk of 106 takes 4 steps of 5 ckl)
WALK_TO = (20, 100, 250, 5)
HARM_FIN = 3.0e9


def cases(p: dict) -> list[Case]:
    """The bench's cases but the dwell (timed from cold_3g0): the fits set the trim-fail case's LSB scale."""
    T = 1 / 2.5e9
    ck = 8 * T
    # 5: the DTC's LSB scaled so that even the highest trim (smallest LSB) leaves 32 LSB 20% above
    # the gap T/8: the trim's search runs to code 63 without a flip
    c0, c1, c2 = p["dtc_coef"]
    fs63 = 1.0 / (c0 + c1 * 63 + c2 * 63 * 63) * 1e-12
    scale = 1.2 * (T / 8) / fs63
    out = [
        Case("reset", 2.5e9, 64, icarus=True,
             note="the four-state build (Icarus, pohtap.model.build_logic) from reset to acquisition"),
        Case("cold_2g0", 2.0e9, COLD_CKL),
        Case("cold_2g5", 2.5e9, COLD_CKL),
        Case("cold_3g0", 3.0e9, COLD_CKL),
        harmonic_case(p),
        Case("pq_low", 2.5e9, 200, pq_hold=0),
        Case("pq_high", 2.5e9, 200, pq_hold=1),
        Case("lost", 2.5e9, 700, stim=model.Stimulus(
            regs=[(3 * ck, ADDR_CTRL, 0x02)],                      # manual trim: lock goes straight to RUN
            runts=[LOST_RUNT * ck],
            missing=[LOST_MISS1 * ck] + [LOST_DROP * ck + k * (T + 2e-12) for k in range(DROP_N)])),
        Case("trim_fail", 2.5e9, 1000, stim=model.Stimulus(lsb_scale=scale),
             note=f"DTC LSB x {scale:.3f}: 32 LSB at trim 63 = 1.2 T/8"),
        Case("walk", 2.5e9, WALK_AT + 4 * WALK_EVERY + 30, stim=model.Stimulus(
            regs=[(3 * ck, ADDR_CTRL, 0x02)] +
                 [((WALK_AT + k * WALK_EVERY) * ck, ADDR_POS, pos) for k, pos in enumerate(WALK_TO)])),
        warm_case(),
        *two_band_cases(),
    ]
    return out


# Case 7 (second review of the plan, case 1): lock, then the line slowed by WARM_FRAC (a warm die), so that
# the kept band can no longer reach T: vctrl runs past the top of the pump's compliance range and stays there
# with D about 26 ps above T, a word still in its window. vhi must clear the lock and, persisting, rerun the
# band search, which then finds the faster band. The line's bands 2 to 4 are set here (the others as fitted):
# band 4 holds T = WARM_T at mid-range, its delay flattening to WARM_DMIN at the compliance's top end (the
# model's line is flat beyond it), so that 1.1 x WARM_DMIN > WARM_T; bands 2 and 3 are straight.
WARM_T = 370e-12         # s, the input period (2.70 GHz)
WARM_DMIN = 360.0        # ps, band 4 at the top end of the compliance range, before the slowing
WARM_LINES = {2: (250.0, 300.0), 3: (300.0, 355.0), 4: (WARM_DMIN, 440.0, "flat")}
WARM_AT = 150            # ckl: the slowing starts, in run (locked by about 60 ckl)
WARM_RAMP = 10           # ckl over which the slowing comes in
WARM_FRAC = 0.10         # the line slowed by 10%
VOUT_PERSIST = 32        # ckl of vlo or vhi in a row that rerun the band search (seq.sv)
VOUT_LAG = 7             # ckl from the first sample with vhi high to locked low: two synchroniser flops, three
                         # equal samples (pohtap_ctrl.sv, stable), the sequencer's flop, this bench's sampling

# Cases 8 (second review of the plan, case 6): two bands that bracket T at the forced ends, one of them only
# a few ps from one end; the search must keep the one that still brackets T at the inner points. The
# bisection tries band 4 first. two_bands: T = 395 ps, band 3 from 360 to 420 ps (V_fast to V_slow), band 4
# from 390 to 450 ps (T 5 ps from its fast end): band 3 kept. two_bands_slow, the other side: T = 405 ps,
# band 4 from 350 to 410 ps (T 5 ps from its slow end), band 5 from 390 to 450 ps: band 5 kept.
TWO_BANDS = (("two_bands", 395e-12, {3: (360.0, 420.0), 4: (390.0, 450.0)}, 3),
             ("two_bands_slow", 405e-12, {4: (350.0, 410.0), 5: (390.0, 450.0)}, 5))
TWO_BANDS_CKL = 300


def warm_case() -> Case:
    ck = 8 * WARM_T
    return Case("warm", 1 / WARM_T, WARM_AT + 260, lines=WARM_LINES,
                slow=(WARM_AT * ck, WARM_RAMP * ck, WARM_FRAC),
                stim=model.Stimulus(regs=[(3 * ck, ADDR_CTRL, 0x02)]),       # manual trim: lock goes to RUN
                note=f"bands 2..4 set (band 4 flat at {WARM_DMIN:g} ps at the top of the range), T = "
                     f"{WARM_T * 1e12:g} ps; the line slowed by {WARM_FRAC * 100:g}% from {WARM_AT} ckl")


def two_band_cases() -> list[Case]:
    out = []
    for name, T, lines, _ in TWO_BANDS:
        ck = 8 * T
        out.append(Case(name, 1 / T, TWO_BANDS_CKL, lines=lines, stim=model.Stimulus(regs=[(3 * ck, ADDR_CTRL, 0x02)]),
                        note=f"T = {T * 1e12:g} ps; " + ", ".join(f"band {b} from {v[0]:g} to {v[1]:g} ps"
                                                                  for b, v in lines.items())))
    return out




def harmonic_case(p: dict) -> Case:
    """A start in the harmonic: band 7 written by the register port (manual band) so that the line is
    armed with D > T at 3.0 GHz, and the model's pairing is k = +1 from arm (D > T when arm rises):
    the loop drives D toward 2T. After HARM_FREE ckl the manual band is cleared and the search restarts."""
    ck = 8 / HARM_FIN
    return Case("harmonic", HARM_FIN, 700, stim=model.Stimulus(
        regs=[(2 * ck, ADDR_MBAND, 7), (4 * ck, ADDR_CTRL, 0x03),    # band 7, manual band, manual trim
              (HARM_FREE * ck, ADDR_CTRL, 0x06)]))                   # automatic band, restart


HARM_FREE = 200
DWELL_FIN = 3.0e9
DWELL_DROP = 4           # ckl after the word's first entry into its window after arm (cold_3g0): a dropout in
                         # acquisition, well inside the dwell (DWELL words)
DWELL_DROP_N = 5         # input pulses missing in a row: the word leaves its window for a few words,
                         # fewer than MISS_N, with vctrl inside compliance (vlo, vhi would clear the dwell)


def dwell_case(ref: Cycles) -> Case:
    """Case 3, the dwell (design review F5): the cold start of cold_3g0 again, with a dropout during
    acquisition timed from that run's arm; lock must wait DWELL words in a row after the word's return.
    At 3.0 GHz the kept band's slow end lies beyond the window's (1.167 T) inside the compliance range,
    so the word can leave its window with vlo low (vlo would clear the dwell by itself)."""
    T = 1 / DWELL_FIN
    a = _first(ref.bits["arm"])
    if a is None:
        raise TraceError("dwell: arm never rose in cold_3g0, so the dropout cannot be timed")
    w = _first(ref.word_in(), a)
    if w is None:
        raise TraceError("dwell: the word never came into its window after arm in cold_3g0")
    t0 = ref.t[w] - 4 * T + DWELL_DROP * 8 * T        # ref.t is half a ckl after the edge that took the word
    return Case("dwell", DWELL_FIN, 300, stim=model.Stimulus(
        missing=[t0 + k * (T + 2e-12) for k in range(DWELL_DROP_N)]),
        note=f"{DWELL_DROP_N} input pulses missing from {t0 * 1e9:.2f} ns, {DWELL_DROP} ckl after the word came "
             f"into its window ({w - a} ckl after arm)")


def eval_dwell(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    out = []
    t0 = case.stim.missing[0]
    i = int(np.searchsorted(cy.t, t0))
    r = [j for j in rises(cy.bits["locked"]) if j > i]
    end = r[0] if r else cy.t.size
    before = rises(cy.bits["locked"])
    left = np.nonzero(~cy.word_in()[i:end])[0]
    vout = np.any((cy.vmin[i - 1:end] < p["vcl"]) | (cy.vmax[i - 1:end] > p["vch"]))
    ok = (not before or before[0] > i) and left.size > 0 and not vout
    out.append(("word_left_in_acquisition", bool(ok),
                f"{left.size} words out of the window after the dropout at {_ns(t0)} and before lock "
                f"({'locked already' if before and before[0] <= i else 'not locked yet'} at the dropout; "
                f"vctrl {'left' if vout else 'stayed inside'} compliance)"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, cy.bits["locked"], T, p["vcl"],
                                                   p["vch"], cy.t))
    out.append(("locked_stays",) + lock_stays(cy))
    return out


# ------------------------------------------------------------------------------------------------
# the cases' checks on a sampled run

def _ns(t: float) -> str:
    return f"{t * 1e9:.2f} ns"


def _first(mask, start: int = 0) -> int | None:
    idx = np.nonzero(np.asarray(mask)[start:])[0]
    return int(idx[0]) + start if idx.size else None


def common(cy: Cycles) -> list[tuple[str, bool, str]]:
    """The rules every run keeps: no undefined output, the position walk's rules."""
    out = []
    bad = [n for n, x in cy.x.items() if np.any(x)]
    if bad:
        i = min(int(np.nonzero(cy.x[n])[0][0]) for n in bad)
        out.append(("no_x", False, f"undefined at a sample: {', '.join(bad[:8])} (first at {_ns(cy.t[i])})"))
    else:
        out.append(("no_x", True, f"{len(cy.x)} outputs defined at all {cy.t.size} samples"))
    ok, seen = check_walk(cy.pos, cy.bits["ld"], cy.t)
    out.append(("walk_rules", ok, seen))
    ok, seen = check_one_forced(cy.bits["ffast"], cy.bits["fslow"], cy.bits["fifast"], cy.bits["fislow"], cy.t)
    out.append(("one_forced_point", ok, seen))
    if np.any(cy.bits["locked"]):
        out.append(("dwell",) + check_dwell(cy.tq, cy.bits["locked"], cy.t))
    return out


def lock_stays(cy: Cycles, start: int | None = None) -> tuple[bool, str]:
    """locked, once risen (or from `start`), stays high to the end."""
    lk = cy.bits["locked"]
    i = _first(lk) if start is None else start
    if i is None:
        return False, "locked never rose"
    low = _first(lk == 0, i)
    if low is not None:
        return False, f"locked high at {_ns(cy.t[i])}, low again at {_ns(cy.t[low])}"
    return True, f"locked from {_ns(cy.t[i])} to the end ({_ns(cy.t[-1])})"


def eval_reset(case: Case, cy: Cycles, p: dict, ref: Cycles | None) -> list[tuple[str, bool, str]]:
    out = []
    want = {"ffast": 1, "fslow": 0, "arm": 0, "cp_en": 0, "dcal": 0, "cal_en": 0, "chop": 0,
            "locked": 0, "harmonic": 0, "cal_fail": 0, "ld": 0}
    got = {n: int(cy.bits[n][0]) for n in want}
    got.update(band=int(cy.band[0]), state=int(cy.state[0]), trim=int(cy.trim[0]), pos=int(cy.pos[0]),
               rdata=int(cy.rdata[0]))
    want.update(band=0, state=S_FORCE, trim=TRIM_RESET, pos=0, rdata=0)
    diff = [f"{n} = {got[n]} (reset value {want[n]})" for n in want if got[n] != want[n]]
    out.append(("reset_values", not diff, "; ".join(diff) if diff else
                f"every output at its reset value at the first sample ({_ns(cy.t[0])})"))
    # the same run in the two-state build (Verilator): the same states, bands and settings
    if ref is None:
        out.append(("verilator_agrees", False, "the Verilator run of the same start is missing"))
    else:
        n = min(cy.t.size, ref.t.size)
        keys = ["state", "band", "trim", "pos"]
        bad = []
        for k in keys:
            a, b = getattr(cy, k)[:n], getattr(ref, k)[:n]
            i = _first(a != b)
            if i is not None:
                bad.append(f"{k} {a[i]} (Icarus) against {b[i]} (Verilator) at {_ns(cy.t[i])}")
        for k in ("ffast", "fslow", "arm", "cp_en", "locked", "ld"):
            i = _first(cy.bits[k][:n] != ref.bits[k][:n])
            if i is not None:
                bad.append(f"{k} differs at {_ns(cy.t[i])}")
        out.append(("verilator_agrees", not bad, "; ".join(bad) if bad else
                    f"state, band, trim, position and settings equal for {n} cycles"))
    return out


def eval_cold(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    out = []
    b = int(cy.band[-1])
    st, band = cy.state, cy.band
    ends = {}
    for s in (S_SRCH_F, S_SRCH_S):
        idx = np.nonzero((st == s) & (band == b))[0]
        ends[s] = int(idx[-1]) if idx.size else None
    if ends[S_SRCH_F] is None or ends[S_SRCH_S] is None:
        out.append(("band_brackets", False, f"band {b} kept without being tried at both ends"))
    else:
        df, ds = cy.d[ends[S_SRCH_F]], cy.d[ends[S_SRCH_S]]
        out.append(("band_brackets", df < T < ds,
                    f"band {b}: D = {df * 1e12:.1f} ps at V_fast, {ds * 1e12:.1f} ps at V_slow, "
                    f"T = {T * 1e12:.1f} ps"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, cy.bits["locked"], T, p["vcl"],
                                                   p["vch"], cy.t))
    out.append(("locked_stays",) + lock_stays(cy))
    i = _first(cy.bits["locked"])
    cal = i is not None and np.any(st[i:] == S_CAL)
    ok = st[-1] == S_RUN and cal
    out.append(("ends_in_run", bool(ok), f"state {STATES.get(int(st[-1]), st[-1])} at the end; "
                f"calibration {'ran' if cal else 'never ran'} after lock; cal_fail {cy.bits['cal_fail'][-1]}"))
    if abs(case.fin - p["fin"]) > 1e-3 * p["fin"]:
        return out      # the model's DTC is fitted in the lock band at the fits' fin only
    # the claimed trim: 32 LSB within one trim step of the gap D/8 (chopped, averaged), no cal_fail
    c0, c1, c2 = p["dtc_coef"]
    tr = int(cy.trim[-1])

    def fsc(k):
        return case.stim.lsb_scale / (c0 + c1 * k + c2 * k * k) * 1e-12
    stepw = abs(fsc(min(tr + 1, 63)) - fsc(max(tr - 1, 0))) / 2
    gap = cy.d[-1] / 8
    res = cy.fs[-1] - gap
    out.append(("trim_centred", bool(abs(res) <= stepw and cy.bits["cal_fail"][-1] == 0),
                f"trim {tr}: 32 LSB = {cy.fs[-1] * 1e12:.3f} ps against the gap D/8 = {gap * 1e12:.3f} ps "
                f"({res * 1e12:+.3f} ps; a trim step {stepw * 1e12:.3f} ps); cal_fail {cy.bits['cal_fail'][-1]}"))
    return out


def eval_harmonic(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    out = []
    h = _first(cy.bits["harmonic"])
    dmax = float(np.max(cy.d))
    if h is None:
        out.append(("harmonic_flagged", False, f"harmonic never rose (D at most {dmax / T:.3f} T)"))
    elif h < LAG + HARM_N - 1:
        out.append(("harmonic_flagged", False, f"harmonic rose at {_ns(cy.t[h])}, too early in the run"))
    else:
        ws = range(h - LAG - HARM_N + 1, h - LAG + 1)     # the words that flagged it
        hw = all(harmonic_word(cy.tq[j]) for j in ws)
        dd = [cy.d[j] / T for j in ws]
        out.append(("harmonic_flagged", bool(hw and min(dd) > 1.5),
                    f"harmonic rose at {_ns(cy.t[h])} after the words "
                    f"{', '.join(''.join(map(str, cy.tq[j])) for j in ws)} (harmonic: {hw}), D = "
                    f"{', '.join(f'{x:.3f}' for x in dd)} T; D reached {dmax / T:.3f} T"))
    if h is not None:
        st = [STATES.get(int(x)) for x in cy.state[max(h - 1, 0):h + 1]]
        out.append(("harmonic_restarts", bool(cy.state[h] == S_FORCE),
                    f"state {' -> '.join(st)} where harmonic rose (a harmonic restarts the search)"))
    bad = np.nonzero((cy.bits["locked"] == 1) & ((cy.d > 1.5 * T) | (cy.bits["kh"] == 1)))[0]
    out.append(("no_lock_in_harmonic", bad.size == 0,
                f"locked high with D = {cy.d[bad[0]] / T:.3f} T, pairing k = +1 {cy.bits['kh'][bad[0]]}, at "
                f"{_ns(cy.t[bad[0]])}" if bad.size else
                f"locked low at all {int(np.sum((cy.d > 1.5 * T) | (cy.bits['kh'] == 1)))} samples with D "
                f"above 1.5 T or the harmonic pairing"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, cy.bits["locked"], T, p["vcl"],
                                                   p["vch"], cy.t))
    e = cy.d[-1] - T
    ok = cy.bits["locked"][-1] == 1 and abs(e) <= LOCK_TOL and cy.state[-1] == S_RUN
    out.append(("ends_locked", bool(ok), f"at the end: locked {cy.bits['locked'][-1]}, state "
                f"{STATES.get(int(cy.state[-1]))}, band {cy.band[-1]}, D - T = {e * 1e12:+.2f} ps"))
    return out


def eval_pq(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    out = []
    a = _first(cy.bits["arm"])
    lk = _first(cy.bits["locked"])
    if a is None:
        out.append(("pq_held", False, "arm never rose"))
    else:
        end = lk if lk is not None else cy.t.size - 1
        held = cy.bits["pqx"][a:end + 1]
        comp = cy.bits["pq"][a:end + 1]
        out.append(("pq_held", bool(np.all(held == case.pq_hold)),
                    f"pq to the logic {sorted(set(held.tolist()))} from arm ({_ns(cy.t[a])}) to "
                    f"{'lock' if lk is not None else 'the end'}; as computed it read {sorted(set(comp.tolist()))}"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, cy.bits["locked"], T, p["vcl"],
                                                   p["vch"], cy.t))
    out.append(("locked_stays",) + lock_stays(cy))
    return out


def eval_lost(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    ck = 8 * T
    out = []
    win = cy.word_in()
    lk = cy.bits["locked"]
    events = [("runt", LOST_RUNT * ck), ("missing_1", LOST_MISS1 * ck), (f"missing_{DROP_N}", LOST_DROP * ck)]
    for k, (name, te) in enumerate(events):
        i = int(np.searchsorted(cy.t, te))
        nxt = int(np.searchsorted(cy.t, events[k + 1][1])) if k + 1 < len(events) else cy.t.size
        if i >= cy.t.size or i < 1:
            out.append((f"{name}_in_run", False, f"the event at {_ns(te)} lies outside the run"))
            continue
        ok = cy.state[i - 1] == S_RUN and lk[i - 1] == 1
        out.append((f"{name}_in_run", bool(ok), f"state {STATES.get(int(cy.state[i - 1]))}, locked "
                    f"{lk[i - 1]} just before the event at {_ns(te)}"))
        # the word out of its window MISS_N times in a row (as the logic takes it) loses the lock;
        # fewer in a row are ridden through (the logic's several-equal-samples rule)
        run, w, longest = 0, None, 0
        for j in range(i, nxt):
            run = run + 1 if not win[j] else 0
            longest = max(longest, run)
            if run == MISS_N and w is None:
                w = j - MISS_N + 1
        if w is None:
            # ridden through: locked stays high, unless vctrl left the compliance range (then locked
            # falls, by vlo or vhi, and rises again: the lock checks judge that rise)
            low = _first(lk[i:nxt] == 0)
            e_end = cy.d[nxt - 1] - T
            # the cycles from the one holding this event to the one before the next event's
            vout = np.any((cy.vmin[i - 1:nxt - 1] < p["vcl"]) | (cy.vmax[i - 1:nxt - 1] > p["vch"]))
            ok = (low is None or vout) and lk[nxt - 1] == 1 and abs(e_end) <= LOCK_TOL and name != "runt"
            out.append((f"{name}_rides_through", bool(ok),
                        f"the word out of its window {longest} times in a row at most (lost at {MISS_N}; "
                        f"D at most {np.max(cy.d[i:nxt]) * 1e12:.1f} ps, window to {7 / 6 * T * 1e12:.1f} ps); "
                        f"vctrl {'left' if vout else 'stayed inside'} compliance; "
                        f"locked {'stayed high' if low is None else 'fell at ' + _ns(cy.t[low + i])}; "
                        f"D - T = {e_end * 1e12:+.2f} ps before the next event"
                        + ("; a runt must move the word out" if name == "runt" else "")))
            continue
        low = _first(lk[i:nxt] == 0)
        low = None if low is None else low + i
        if low is None:
            out.append((f"{name}_lock_clears", False, f"the word left its window at {_ns(cy.t[w])}; "
                        f"locked never fell"))
            continue
        out.append((f"{name}_lock_clears", bool(0 <= low - w <= LOST_CKL),
                    f"word out of its window at {_ns(cy.t[w])} (D = {cy.d[w] * 1e12:.1f} ps), locked low at "
                    f"{_ns(cy.t[low])}: {low - w} ckl (at most {LOST_CKL})"))
        rl = _first(lk[low:nxt] == 1)
        rl = None if rl is None else rl + low
        fast = np.any((cy.state[low:(rl if rl is not None else nxt)] == S_FAST)
                      & (cy.bits["ffast"][low:(rl if rl is not None else nxt)] == 1))
        out.append((f"{name}_fast_end", bool(fast), "re-acquired from the fast end (FAST, ffast)" if fast
                    else "the fast end was not forced before the next lock"))
        if rl is None:
            out.append((f"{name}_relocks", False, f"no relock before {_ns(cy.t[nxt - 1])}"))
        else:
            dt = cy.t[rl] - te
            out.append((f"{name}_relocks", bool(dt <= RELOCK and abs(cy.d[rl] - T) <= LOCK_TOL),
                        f"locked again at {_ns(cy.t[rl])}, {dt * 1e9:.1f} ns after the event, D - T = "
                        f"{(cy.d[rl] - T) * 1e12:+.2f} ps"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, lk, T, p["vcl"], p["vch"], cy.t))
    return out


def eval_trim_fail(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    out = []
    ce = cy.bits["cal_en"]
    r = _first(ce)
    if r is None:
        out.append(("cal_ran", False, "cal_en never rose"))
        return out
    f = _first(ce == 0, r)
    out.append(("cal_ran", f is not None, f"cal_en from {_ns(cy.t[r])} to "
                f"{_ns(cy.t[f]) if f is not None else 'the end (still calibrating)'}"))
    cf = cy.bits["cal_fail"]
    out.append(("cal_fail_set", bool(cf[-1] == 1), f"cal_fail {cf[-1]} at the end"
                + (f" (set at {_ns(cy.t[_first(cf)])})" if _first(cf) is not None else "")))
    before = int(cy.trim[r - 1])
    out.append(("trim_not_claimed", bool(cy.trim[-1] == before and before == TRIM_RESET),
                f"trim {before} before the calibration, {cy.trim[-1]} at the end"))
    out.append(("lock_kept",) + lock_stays(cy))
    out.append(("in_run", bool(cy.state[-1] == S_RUN), f"state {STATES.get(int(cy.state[-1]))} at the end"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, cy.bits["locked"], T, p["vcl"],
                                                   p["vch"], cy.t))
    return out


def eval_walk(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    T = 1 / case.fin
    ck = 8 * T
    out = []
    pos = np.array([position(int(x)) for x in cy.pos])
    for k, target in enumerate(WALK_TO):
        tw = (WALK_AT + k * WALK_EVERY) * ck
        te = (WALK_AT + (k + 1) * WALK_EVERY) * ck if k + 1 < len(WALK_TO) else cy.t[-1]
        i = int(np.searchsorted(cy.t, te)) - 1
        j = int(np.searchsorted(cy.t, tw))
        lk = cy.bits["locked"][j - 1] if j >= 1 else 0
        out.append((f"to_{target}", bool(pos[i] == target and lk == 1),
                    f"position {pos[j - 1]} -> {pos[i]} (target {target}) by {_ns(cy.t[i])}; "
                    f"{int(np.sum(np.diff(cy.bits['ld'][j - 1:i + 1]) != 0))} ld toggles; locked {lk} at "
                    f"the write"))
    wrap = any(a >= 224 and b < 32 or a < 32 and b >= 224 for a, b in zip(pos[:-1], pos[1:]))
    cross = any((a >> 5) != (b >> 5) for a, b in zip(pos[:-1], pos[1:]))
    out.append(("crossings", bool(wrap and cross), f"phase boundary crossed: {cross}; 255 -> 0 crossed: {wrap}"))
    out.append(("locked_stays",) + lock_stays(cy))
    return out


def eval_warm(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    """Case 7: locked before the slowing; vhi rises with vctrl past the top of the range; the lock clears
    within VOUT_LAG; the search reruns within VOUT_PERSIST + VOUT_LAG of vhi; a new band locks."""
    T = 1 / case.fin
    out = []
    i = int(np.searchsorted(cy.t, case.slow[0]))
    lk, st = cy.bits["locked"], cy.state
    ok = 0 < i < cy.t.size and lk[i - 1] == 1 and st[i - 1] == S_RUN
    out.append(("locked_before", bool(ok), f"state {STATES.get(int(st[i - 1]), st[i - 1])}, locked {lk[i - 1]}, "
                f"band {cy.band[i - 1]}, D - T = {(cy.d[i - 1] - T) * 1e12:+.2f} ps, vctrl {cy.vctrl[i - 1]:.4f} V "
                f"before the slowing at {_ns(case.slow[0])}" if 0 < i < cy.t.size else "the slowing lies outside the run"))
    h = _first(cy.bits["vhi"], i)
    if h is None:
        out.append(("pinned", False, f"vhi never rose after the slowing (vctrl at most {np.max(cy.vmax[i:]):.4f} V, "
                    f"vhi trips at {p['vtrip_hi']:.4f} V)"))
        return out
    f = _first(st == S_FORCE, h)
    end = f if f is not None else cy.t.size
    out.append(("pinned", bool(np.all(cy.bits["vhi"][h:end]) and cy.vctrl[end - 1] > p["vch"]),
                f"vhi high from {_ns(cy.t[h])} to {_ns(cy.t[end - 1])}, vctrl {cy.vctrl[h]:.4f} -> "
                f"{cy.vctrl[end - 1]:.4f} V (compliance to {p['vch']:.4f} V), D - T = {(cy.d[end - 1] - T) * 1e12:+.2f} ps, "
                f"word {''.join(map(str, cy.tq[end - 1]))} ({'in' if cy.word_in()[end - 1] else 'out of'} its window)"))
    out.append(("lock_clears",) + check_vout_clears(lk, cy.bits["vhi"], VOUT_LAG, cy.t))
    if f is None:
        out.append(("search_rerun", False, f"the search never restarted after vhi rose at {_ns(cy.t[h])}"))
    else:
        s = _first((st == S_SRCH_F) | (st == S_SRCH_S), f)
        ok = f - h <= VOUT_PERSIST + VOUT_LAG and s is not None
        out.append(("search_rerun", bool(ok), f"FORCE at {_ns(cy.t[f])}, {f - h} ckl after vhi rose (at most "
                    f"{VOUT_PERSIST + VOUT_LAG}); the search {'ran from ' + _ns(cy.t[s]) if s is not None else 'never ran'}"))
        r = [j for j in rises(lk) if j > f]
        if not r:
            out.append(("relocks", False, "no lock after the search"))
        else:
            j = r[0]
            ok = int(cy.band[j]) != int(cy.band[i - 1]) and abs(cy.d[j] - T) <= LOCK_TOL and lk[-1] == 1
            out.append(("relocks", bool(ok), f"locked again at {_ns(cy.t[j])} in band {cy.band[j]} (was "
                        f"{cy.band[i - 1]}), D - T = {(cy.d[j] - T) * 1e12:+.2f} ps, vctrl {cy.vctrl[j]:.4f} V; "
                        f"locked {lk[-1]} at the end"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, lk, T, p["vcl"], p["vch"], cy.t))
    return out


def eval_two_bands(case: Case, cy: Cycles, p: dict) -> list[tuple[str, bool, str]]:
    """Cases 8: the first qualifying band is tried at the inner points and fails on the side of its lock
    point; its neighbour brackets T at all four points and is kept; lock in it."""
    T = 1 / case.fin
    want = {n: b for n, _, _, b in TWO_BANDS}[case.name]
    first = sorted(case.lines)[1] if want == sorted(case.lines)[0] else sorted(case.lines)[0]
    out = []
    st, band = cy.state, cy.band
    seen = []
    for s in (S_SRCH_F, S_SRCH_S, S_SRCH_IF, S_SRCH_IS):
        for b in (first, want):
            idx = np.nonzero((st == s) & (band == b))[0]
            if idx.size:
                seen.append(f"band {b} {STATES[s]}: D - T = {(cy.d[idx[-1]] - T) * 1e12:+.1f} ps")
    tried = np.any((st == S_SRCH_IF) & (band == first)) or np.any((st == S_SRCH_IS) & (band == first))
    inner = np.any((st == S_SRCH_IS) & (band == want))
    out.append(("inner_points_tried", bool(tried and inner), "; ".join(seen) or "no search step seen"))
    a = _first(cy.bits["arm"])
    kept = int(band[a]) if a is not None else None
    out.append(("keeps_inner_band", kept == want, f"band {kept} armed (band {want} brackets T at the inner points, "
                f"band {first} only at the forced ends)"))
    out.append(("lock_rises",) + check_lock_rises(cy.d, cy.vctrl, cy.bits["locked"], T, p["vcl"], p["vch"], cy.t))
    out.append(("locked_stays",) + lock_stays(cy))
    return out


EVAL = {"reset": eval_reset, "harmonic": eval_harmonic, "lost": eval_lost, "trim_fail": eval_trim_fail,
        "walk": eval_walk, "dwell": eval_dwell, "warm": eval_warm, "two_bands": eval_two_bands,
        "two_bands_slow": eval_two_bands}


def evaluate(case: Case, cy: Cycles, p: dict, ref: Cycles | None = None) -> list[Result]:
    if case.name == "reset":
        rows = eval_reset(case, cy, p, ref)
    elif case.name.startswith("cold_"):
        rows = eval_cold(case, cy, p)
    elif case.name.startswith("pq_"):
        rows = eval_pq(case, cy, p)
    else:
        rows = EVAL[case.name](case, cy, p)
    rows = common(cy) + rows
    return [Result(case.name, n, bool(ok), seen) for n, ok, seen in rows]


# ------------------------------------------------------------------------------------------------
# the bench

def say(text: str) -> None:
    """A log line; never in signoff's `name = number` form (that is for checks and failures only)."""
    print(text.replace(" = ", ": "), flush=True)


FIT_FINS = (2.0e9, 2.5e9, 3.0e9)   # the cases' fins: the fit runs the bands the logic's search visits at each


def bench(c, rtl: Path = RTL) -> int:
    t0 = time.time()

    def log(s):
        say(f"logic: [{time.time() - t0:5.0f} s] {s}")
    say(f"logic: the logic ({rtl}) closed around the model fitted at {c.name}")
    results: list[Result] = []
    failed_sim = False
    try:
        p = fit.fit_corner(c, log, fins=FIT_FINS)
    except (fit.FitError, runner.RunError, ValueError) as exc:
        print(f"logic: the model's fit failed: {exc}", file=sys.stderr)
        print("logic: FAILED fit/fit: the model could not be fitted, no case ran")
        print("checks = 1\nfailures = 1")
        return 1
    log(f"fits done: band {p['band']} at vctrl {p['vlock']:.4f} V, compliance {p['vcl']:.4f} .. "
        f"{p['vch']:.4f} V, g = {p['g']:.4f}")
    build = c.folder / "logic_build"
    build.mkdir(parents=True, exist_ok=True)
    try:
        osdi = model.compile_va(build)
        so = build_verilator(c.folder / "logic_vl", rtl)
        ivl = c.folder / "logic_ivl"
        ivl.mkdir(parents=True, exist_ok=True)
        ctrl = model.build_logic(ivl, rtl)
    except runner.RunError as exc:
        print(f"logic: the build failed: {exc}", file=sys.stderr)
        print("logic: FAILED build/build: the logic or the model could not be built, no case ran")
        print("checks = 1\nfailures = 1")
        return 1
    log(f"built: model/*.va (OpenVAF), the logic by Verilator ({so.name}) and by Icarus")
    todo = cases(p)
    for cs in todo:
        if cs.note:
            log(f"case {cs.name}: {cs.note}")

    def one(cs: Case):
        s = time.time()
        try:
            v = run_case(cs, p, c.folder / f"logic_{cs.name}", osdi, so, ctrl)
            cy = sample(v, p["vdd"])
            return cs, cy, None, time.time() - s
        except Exception as exc:           # a case that cannot run is a failed check, never a skip
            return cs, None, exc, time.time() - s

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        done = list(pool.map(one, todo))
    runs = {cs.name: (cy, err, dt) for cs, cy, err, dt in done}
    # the dwell case is timed from cold_3g0's arm
    ref = runs["cold_3g0"][0]
    try:
        if ref is None:
            raise TraceError("cold_3g0 did not run, so the dropout cannot be timed")
        dc = dwell_case(ref)
        log(f"case {dc.name}: {dc.note}")
        cs, cy, err, dt = one(dc)
    except TraceError as exc:
        dc, cy, err, dt = Case("dwell", DWELL_FIN, 0), None, exc, 0.0
    todo.append(dc)
    runs[dc.name] = (cy, err, dt)
    for cs in todo:
        cy, err, dt = runs[cs.name]
        if err is not None:
            failed_sim = True
            results.append(Result(cs.name, "run", False, f"the case could not run: {err}".replace("\n", " ")))
            continue
        log(f"case {cs.name}: {cs.ckl} ckl at {cs.fin / 1e9:.1f} GHz in {dt:.0f} s")
        tr = [f"{STATES.get(int(b), b)}" for a, b in zip(cy.state[:-1], cy.state[1:]) if a != b]
        more = f" ... ({len(tr) - 24} more)" if len(tr) > 24 else ""
        log(f"case {cs.name}: states {STATES.get(int(cy.state[0]))} -> {' -> '.join(tr[:24])}{more}")
        try:
            ref = runs.get("cold_2g5", (None,))[0] if cs.name == "reset" else None
            results.extend(evaluate(cs, cy, p, ref))
        except Exception as exc:           # a check that cannot be read fails
            results.append(Result(cs.name, "read", False, f"the run could not be read: {exc!r}"))
    for r in results:
        if r.ok:
            say(f"logic: ok {r.case}/{r.check}: {r.seen}")
    for r in results:
        if not r.ok:
            say(f"logic: FAILED {r.case}/{r.check}: {r.seen}")
    nfail = sum(not r.ok for r in results)
    log(f"{len(results)} checks, {nfail} failed")
    print(f"checks = {len(results)}")
    print(f"failures = {nfail}")
    return 1 if failed_sim else 0


def main(argv=None) -> int:
    c = Corner()
    return bench(c)


if __name__ == "__main__":
    sys.exit(main())
