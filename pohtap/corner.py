"""What the fit and the benches share: the run's corner, its input, the quick line decks, the taps' loads.

No bench module is imported here (loop, model, logic, delay_line, taps), so that the fit (pohtap.fit) can
use all of it without reaching into a bench:

    Corner          the corner of this run, from the environment signoff sets ($SIGNOFF_*)
    input_sources   the forwarded clock as the specification gives it (optionally with the 20 ps step)
    forced_points   V_fast and V_slow from the pump cell's own force switches
    line_deck       receiver, bias and line side by side at given bands and control voltages, and
    line_delays     its quick form: D of the open line at each control voltage (latest edge)
    tap_loads       the product's load on chosen taps, read from the levels in spice/ (one place, so that
                    the fit's detector deck and the loop bench's DLL step deck follow the levels)
    CpuClock        wall time and the simulators' CPU time of a part of a bench, for its log
"""
from __future__ import annotations

import os
import re
import resource
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import edges, measure, runner

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

STEPS_PER_CYCLE = 200          # the specification's least for jitter and sub-picosecond timing
QUICK_CYCLES = 6               # cycles of a quick tuning run (line_delays: the latest edge is read)


class Corner:
    """The corner of this run, from the environment that signoff sets."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.fin = float(os.environ["SIGNOFF_FIN"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as exc:
            raise SystemExit(f"loop: {exc.args[0]} is not set: run this bench through signoff") from None
        self.T = 1.0 / self.fin
        self.step = self.T / STEPS_PER_CYCLE


# ------------------------------------------------------------------------------------------------
# the input and the logic's settings

def input_sources(c, ncyc: int | None = None, step_edge: int | None = None) -> str:
    """The forwarded clock: two ideal sources, 0.3 V pp around vdd/2, antiphase, 50% duty, 30 ps edges.
    With step_edge, every edge from rising edge step_edge on (counted from 0) comes measure.STEP_PS
    later (a piecewise-linear source over ncyc cycles; the low phase before that edge is the longer one)."""
    T = c.T
    lo, hi = c.vdd / 2 - 0.15, c.vdd / 2 + 0.15
    td = T / 4
    pw = T / 2 - 30e-12
    if step_edge is None:
        return (f"Vckp ckp 0 pulse({lo:.6g} {hi:.6g} {td:.6g} 30p 30p {pw:.6g} {T:.6g})\n"
                f"Vckn ckn 0 pulse({hi:.6g} {lo:.6g} {td:.6g} 30p 30p {pw:.6g} {T:.6g})\n")
    tr = 30e-12
    pts_p, pts_n = ["0", f"{lo:.6g}"], ["0", f"{hi:.6g}"]
    for n in range(ncyc):
        t0 = td + n * T + (measure.STEP_PS if n >= step_edge else 0.0)
        for t, vp, vn in ((t0, lo, hi), (t0 + tr, hi, lo), (t0 + T / 2, hi, lo), (t0 + T / 2 + tr, lo, hi)):
            pts_p += [f"{t:.9g}", f"{vp:.6g}"]
            pts_n += [f"{t:.9g}", f"{vn:.6g}"]
    return (f"Vckp ckp 0 pwl({' '.join(pts_p)})\n"
            f"Vckn ckn 0 pwl({' '.join(pts_n)})\n")


def input_edge(c, n: int, stepped: bool = False) -> float:
    """Time of the input's rising edge n at vdd/2 (the sources above: td = T/4, 30 ps rise)."""
    return c.T / 4 + n * c.T + 15e-12 + (measure.STEP_PS if stepped else 0.0)


def bits(prefix: str, value: int, n: int, vdd: float) -> str:
    """Ideal sources V<prefix>k at vdd or 0 for the bits of value, k = 0..n-1."""
    return "".join(f"V{prefix}{k} {prefix}{k} 0 {vdd if (value >> k) & 1 else 0}\n" for k in range(n))


def band_nodes(band: int) -> str:
    """The band bits b0 b1 b2 as rails, for an instance line."""
    return " ".join("vdd" if (band >> k) & 1 else "0" for k in range(3))


# ------------------------------------------------------------------------------------------------
# decks of the pump and the line

def forced_points(c) -> dict[str, float]:
    """V_fast and V_slow from the pump cell's own force switches (ffast, then fslow, held high), each
    with its own bias cell as the pump's reference."""
    body = f"""* forced points of the pump
Vdd vdd 0 {{vdd}}
xb1 vf ibn1 vbn1 vbp1 vdd 0 bias
xf 0 vdd 0 vdd 0 vdd 0 0 0 ibn1 vf vlo1 vhi1 vdd 0 cp
xb2 vs ibn2 vbn2 vbp2 vdd 0 bias
xs 0 vdd 0 vdd 0 0 vdd 0 0 ibn2 vs vlo2 vhi2 vdd 0 cp
* the pump's off branches have nodes that only leakage defines, too little at -40 C for the solver
.option rshunt=1e10
.tran {c.step:.4g} 20p
"""
    v = runner.run(runner.build_deck(body), c.folder / "forced", vectors=["v(vf)", "v(vs)"], tstop=20e-12)
    return {"vf": float(v["v(vf)"][0]), "vs": float(v["v(vs)"][0])}


def line_deck(c, cfg: list[tuple[int, str]], ncyc: int, title: str) -> tuple[str, list[str], float]:
    """Lines side by side, each a receiver, a bias cell and the line (spice/vcdl.spice) as in the
    product: cfg = [(band, vctrl source value)]. Returns the body, the tap vectors (v(l<j>_p<k>)) and
    tstop (ncyc cycles at T/200)."""
    lines, vecs = [], []
    for j, (band, vsrc) in enumerate(cfg):
        taps = " ".join(f"l{j}_p{k}" for k in range(9))
        lines += [f"Vc{j} vc{j} 0 {vsrc}",
                  f"xb{j} vc{j} ibn{j} vbn{j} vbp{j} vdd 0 bias",
                  f"xrx{j} ckp ckn ck{j} vdd 0 rx",
                  f"xl{j} ck{j} vbn{j} vbp{j} {band_nodes(band)} {taps} vdd 0 vcdl"]
        vecs += [f"v(l{j}_p{k})" for k in range(9)]
    tstop = ncyc * c.T
    body = f"""* {title}
.include {SPICE / 'vcdl.spice'}
Vdd vdd 0 {{vdd}}
{input_sources(c)}{chr(10).join(lines)}
.option method=trap rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    return body, vecs, tstop


def line_taps(c, v: dict, j: int) -> list[np.ndarray]:
    """Rising crossings of line j's nine taps in a line_deck run."""
    return [edges.crossings(v["time"], v[f"v(l{j}_p{k})"], c.vdd / 2) for k in range(9)]


def line_delays(c, band: int, vctrls: list[float], name: str) -> list[float | None]:
    """D = t(P8) - t(P0) of the open line in one band at each control voltage (one run of QUICK_CYCLES,
    the latest edge followed through the line). None where no edge is followed through: the line loses
    pulses where D nears 2T, and such a point is no candidate."""
    body, vecs, tstop = line_deck(c, [(band, f"{v:.6g}") for v in vctrls], QUICK_CYCLES,
                                  f"tuning of the line: band {band} at {len(vctrls)} control voltage(s)")
    v = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=tstop)
    return [walk_delay(line_taps(c, v, j), c.T) for j in range(len(vctrls))]


def walk_delay(taps: list[np.ndarray], T: float) -> float | None:
    """D of the latest P0 edge whose edge reached P8, followed tap by tap (pohtap.edges.follow).
    None if no edge made it through."""
    for t0 in taps[0][::-1]:
        d = edges.follow(taps, t0, T)
        if d is not None:
            return d
    return None


# ------------------------------------------------------------------------------------------------
# the taps' product load, read from the levels

class LevelError(ValueError):
    """A level of spice/ that the load reader cannot read, or a load on a tap it has no rule for."""


@dataclass
class Element:
    name: str
    nodes: list[str]
    ref: str                     # subcircuit (X), value (C, R), model (N)
    params: dict[str, str]
    where: str

    @property
    def kind(self) -> str:
        return self.name[0].upper()


@dataclass
class Level:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)


def read_levels(paths) -> dict[str, Level]:
    """Every .subckt of the hand-written files, following .include (relative to the including file).
    Comment lines and '+' continuations are read; anything else outside a subcircuit but .include and
    .end is refused."""
    out: dict[str, Level] = {}
    seen: set[Path] = set()

    def read(p: Path):
        p = p.resolve()
        if p in seen:
            return
        seen.add(p)
        if not p.is_file():
            raise LevelError(f"{p}: no such level")
        logical: list[tuple[str, str]] = []
        for i, raw in enumerate(p.read_text(errors="replace").splitlines(), start=1):
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            if s.startswith("+"):
                if not logical:
                    raise LevelError(f"{p}:{i}: a continuation with no line before it")
                logical[-1] = (f"{logical[-1][0]} {s[1:].strip()}", logical[-1][1])
            else:
                logical.append((s, f"{p.name}:{i}"))
        cur: Level | None = None
        for line, where in logical:
            words = line.split()
            card = words[0].lower()
            if card == ".include" and cur is None and len(words) == 2:
                inc = words[1].strip("'\"")
                read(Path(inc) if os.path.isabs(inc) else p.parent / inc)
            elif card == ".subckt" and cur is None and len(words) >= 2:
                cur = Level(words[1].lower(), [w.lower() for w in words[2:]])
            elif card == ".ends" and cur is not None:
                if cur.name in out:
                    raise LevelError(f"{where}: subcircuit {cur.name} defined twice")
                out[cur.name] = cur
                cur = None
            elif card == ".end" and cur is None:
                continue
            elif cur is None or card.startswith("."):
                raise LevelError(f"{where}: not read here: {line!r}")
            else:
                pos = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                if len(pos) < 3:
                    raise LevelError(f"{where}: an element needs two nodes and a value: {line!r}")
                cur.elements.append(Element(words[0].lower(), [w.lower() for w in pos[:-1]],
                                            pos[-1].lower() if words[0][0] in "xX" else pos[-1], params, where))
        if cur is not None:
            raise LevelError(f"{p}: subcircuit {cur.name} has no .ends")

    for path in paths:
        read(Path(path))
    return out


def product_levels() -> dict[str, Level]:
    """The levels above the leaves (spice/pohtap.spice and what it includes) and the selector's
    input loads (spice/sel8_pass.spice, spice/sel8_idle.spice)."""
    return read_levels([SPICE / f for f in ("pohtap.spice", "sel8_pass.spice", "sel8_idle.spice")])


TAPS = tuple(f"p{k}" for k in range(9))
POSITION = 16                  # rotator position held by the loop, delay-line and taps decks (phase 0, code 16)


def _level(levels, name):
    if name not in levels:
        raise LevelError(f"level {name} is not in spice/")
    return levels[name]


def _instance(level: Level, name: str) -> Element:
    for e in level.elements:
        if e.name == name:
            return e
    raise LevelError(f"{level.name} has no instance {name}")


@dataclass
class TapLoads:
    """The load cards on the taps and, per tap, what they are (for the log and the tests)."""
    lines: list[str] = field(default_factory=list)
    passed: Counter = field(default_factory=Counter)     # selector inputs that pass the tap
    idle: Counter = field(default_factory=Counter)       # selector inputs that do not
    registers: Counter = field(default_factory=Counter)  # (clock net, d bit): register clock pins
    buffers: Counter = field(default_factory=Counter)    # tap: tap buffers of the rotator and pohtap levels
    cells: dict = field(default_factory=dict)            # tap: [instances of the DLL level on it]


def tap_loads(nets: dict[str, str], levels: dict[str, Level] | None = None, *, dll: bool = True,
              skip: tuple[str, ...] = ("xline",), position: int = POSITION, vdd: str = "vdd",
              vddr: str = "vddr", prefix: str = "ld") -> TapLoads:
    """The product's load on the taps named in nets (product tap p<k> -> the deck's net for it), read from
    the levels (spice/pohtap.spice, dll.spice, rotator.spice) in the state the loop deck holds:
    - the line level's capacitors on those taps and the DLL level's instances on them (dll=True; a deck
      that instances the DLL level itself takes dll=False), less `skip` (the line, which drives the taps,
      and whatever the deck instances itself, e.g. the detector). Each is instanced with its own cell:
      its pins on a named tap on that tap's net, its supply pins on vdd and the deck's ground, any other
      pin on a net of its own that nothing drives (10 Gohm to ground in every deck: held low). A pin on
      a tap the deck does not name is refused.
    - the rotator level's loads on them (through spice/pohtap.spice's xrot), at `position` (the enables
      e0..e7 of the shared decode pass input gray(position >> 5) of every selector): a selector input that
      passes its tap as spice/sel8_pass.spice (the selector's bus and output inverter with it), one that
      does not as spice/sel8_idle.spice (merged per tap, m = their count), a tap buffer on a tap (the
      position registers' clock buffer, its dummies) with what its output drives: the registers' clock
      pins as tapff cells with d at the position's bit (merged by d), the level's capacitors on it; the
      level's capacitors on the taps;
    - the pohtap level's own loads on them (a selector with tied enables, a tap buffer, capacitors).
    The rotator's loads are on vddr. Anything else on a named tap is refused (LevelError): a load the
    reader has no rule for must not be dropped."""
    levels = levels or product_levels()
    d, rot, top = _level(levels, "dll"), _level(levels, "rotator"), _level(levels, "pohtap")
    out = TapLoads()
    want = {k.lower(): v for k, v in nets.items()}
    for k in want:
        if k not in TAPS:
            raise LevelError(f"{k} is not a tap (p0..p8)")
    if dll:
        # the line's own wire on its taps (the line's tap buffers drive them: the deck instances those)
        for x in d.elements:
            if x.kind == "X" and x.ref == "vcdl":
                line = _level(levels, "vcdl")
                m_line = dict(zip(line.ports, x.nodes))
                for e in line.elements:
                    on = [m_line.get(n, n) for n in e.nodes if m_line.get(n, n) in want]
                    if e.kind == "C" and on:
                        out.lines.append(f"C{prefix}_line_{e.name} {want[on[0]]} 0 {e.ref}")
        for e in d.elements:
            on = [n for n in e.nodes if n in TAPS]
            if not set(on) & set(want) or e.name in skip:
                continue
            if e.kind != "X":
                if e.kind == "C":
                    out.lines.append(f"C{prefix}_{e.name} {want[on[0]]} 0 {e.ref}")
                    continue
                raise LevelError(f"{e.where}: {e.name} on {on[0]}: the reader has no rule for it")
            nodes = []
            for n in e.nodes:
                if n in TAPS:
                    if n not in want:
                        raise LevelError(f"{e.where}: {e.name} joins {n}, which this deck does not hold")
                    nodes.append(want[n])
                elif n == "vdd":
                    nodes.append(vdd)
                elif n in ("vss", "0"):
                    nodes.append("0")
                else:
                    nodes.append(f"{prefix}_{e.name}_{n}")
            out.lines.append(f"x{prefix}_{e.name} {' '.join(nodes)} {e.ref}")
            for n in set(on) & set(want):
                out.cells.setdefault(n, []).append(f"{e.name} ({e.ref})")
    # the rotator, through pohtap's xrot: its ports as the DLL's taps
    xdll, xrot = _instance(top, "xdll"), _instance(top, "xrot")
    dll_of = dict(zip(xdll.nodes, d.ports))             # pohtap net -> dll port
    m_rot = {port: dll_of.get(net, net) for port, net in zip(rot.ports, xrot.nodes)}
    g = (position >> 5) & 7
    code = g ^ (g >> 1)                                  # the phase's select code (Gray): enable e<code>
    regs = Counter()
    side: dict[str, str] = {}                            # level's net (its prefix) -> the deck's net

    def buffers(elements, mapping, lev):
        """Tap buffers of a level on a named tap: instanced, their outputs kept as nets of the deck."""
        for e in elements:
            nodes = [mapping.get(n, n) for n in e.nodes]
            if e.kind == "X" and e.ref == "tapbuf" and nodes[0] in want:
                o = f"{prefix}_{lev}_{e.nodes[1]}"
                side[f"{lev}_{e.nodes[1]}"] = o
                out.buffers[nodes[0]] += 1
                out.lines.append(f"x{prefix}_{lev}_{e.name} {want[nodes[0]]} {o} {vddr} 0 tapbuf")

    def on_side(e, lev):
        """A capacitor on a kept buffer output, or a register clocked by one: True when taken."""
        kept = [f"{lev}_{n}" for n in e.nodes if f"{lev}_{n}" in side]
        if not kept:
            return False
        if e.kind == "C":
            out.lines.append(f"C{prefix}_{lev}_{e.name} {side[kept[0]]} 0 {e.ref}")
            return True
        if e.kind == "X" and e.ref == "tapff" and f"{lev}_{e.nodes[1]}" in side:
            if not re.fullmatch(r"pos[0-7]", e.nodes[0]):
                raise LevelError(f"{e.where}: register {e.name}'s d is not a position bit")
            regs[(f"{lev}_{e.nodes[1]}", (position >> int(e.nodes[0][3:])) & 1)] += 1
            return True
        return False

    buffers(rot.elements, m_rot, "rot")
    for e in rot.elements:
        nodes = [m_rot.get(n, n) for n in e.nodes]
        on = [n for n in nodes if n in want]
        if e.kind == "X" and e.ref == "tapbuf" and nodes[0] in TAPS or on_side(e, "rot"):
            continue
        if e.kind == "X" and e.ref == "sel8":
            if e.nodes[8:16] != [f"e{k}" for k in range(8)]:
                raise LevelError(f"{e.where}: {e.name}'s enables are not e0..e7 in order")
            for i, n in enumerate(nodes[:8]):
                if n in want:
                    (out.passed if i == code else out.idle)[n] += 1
        elif e.kind == "X" and e.ref == "tapff" and nodes[1] in TAPS:
            raise LevelError(f"{e.where}: register {e.name} is clocked by the tap {nodes[1]} itself")
        elif e.kind == "C" and on:
            out.lines.append(f"C{prefix}_rot_{e.name} {want[on[0]]} 0 {e.ref}")
        elif on:
            raise LevelError(f"{e.where}: {e.name} is on {on[0]} and the reader has no rule for it")
    tops = [e for e in top.elements if e.name not in ("xdll", "xrot")]
    buffers(tops, dll_of, "top")
    for e in tops:
        nodes = [dll_of.get(n, n) for n in e.nodes]
        on = [n for n in nodes if n in want]
        if e.kind == "X" and e.ref == "tapbuf" and nodes[0] in TAPS or on_side(e, "top"):
            continue
        if e.kind == "X" and e.ref == "sel8":
            en, enb = e.nodes[8:16], e.nodes[16:24]
            passed = {i for i in range(8) if en[i] == "vddr" and enb[i] == "vss"}
            off = {i for i in range(8) if en[i] == "vss" and enb[i] == "vddr"}
            if len(passed) + len(off) != 8:
                raise LevelError(f"{e.where}: {e.name}'s enables are not tied to the rotator's rails")
            for i, n in enumerate(nodes[:8]):
                if n in want:
                    (out.passed if i in passed else out.idle)[n] += 1
        elif e.kind == "C" and on:
            out.lines.append(f"C{prefix}_top_{e.name} {want[on[0]]} 0 {e.ref}")
        elif on:
            raise LevelError(f"{e.where}: {e.name} is on {on[0]} and the reader has no rule for it")
    for n in sorted(out.passed):
        k = out.passed[n]
        out.lines.append(f"x{prefix}_pass_{n} {want[n]} {prefix}_sout_{n} {vddr} 0 sel8_pass"
                         + (f" m={k}" if k != 1 else ""))
    for n in sorted(out.idle):
        k = out.idle[n]
        out.lines.append(f"x{prefix}_idle_{n} {want[n]} {vddr} 0 sel8_idle" + (f" m={k}" if k != 1 else ""))
    for (n, bit), k in sorted(regs.items()):
        out.lines.append(f"x{prefix}_reg_{n}_{bit} {vddr if bit else '0'} {side[n]} {prefix}_rq_{n}_{bit} "
                         f"{vddr} 0 tapff" + (f" m={k}" if k != 1 else ""))
    out.registers = regs
    return out


def load_includes() -> str:
    """The .include lines that a deck with tap_loads' cards needs (the selector's input loads)."""
    return "".join(f".include {SPICE / f}\n" for f in ("sel8_pass.spice", "sel8_idle.spice"))


# ------------------------------------------------------------------------------------------------
# time of a part of a bench

class CpuClock:
    """Wall time and CPU time of a part of a bench: the CPU time of the simulators (every child process
    that ended and was waited for while the clock ran: ngspice, OpenVAF, Icarus) and of this process.
    A child still running when the clock stops is not counted (a concurrent long run: the caller says so)."""

    def __init__(self):
        self.t0 = time.monotonic()
        self.c0 = self._children()
        self.s0 = self._self()

    @staticmethod
    def _children() -> float:
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    @staticmethod
    def _self() -> float:
        r = resource.getrusage(resource.RUSAGE_SELF)
        return r.ru_utime + r.ru_stime

    def read(self) -> dict[str, float]:
        """wall (s), sim (CPU-s of the children), own (CPU-s of this process, every thread)."""
        return {"wall": time.monotonic() - self.t0, "sim": self._children() - self.c0,
                "own": self._self() - self.s0}

    def text(self) -> str:
        r = self.read()
        return (f"{r['wall'] / 60:.2f} minutes wall, {r['sim'] / 60:.2f} CPU-minutes of simulators "
                f"and {r['own'] / 60:.2f} of the bench's own Python")
