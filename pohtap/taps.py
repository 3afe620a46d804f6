"""The taps bench: the tap position error under mismatch (specification row tap_error).

    python3 -m pohtap.taps              (signoff's `taps` bench; every leaf in its `cell`)
    python3 -m pohtap.taps --compare    the same deck against the whole pohtap level, no mismatch

Row (specification, "How each row is measured", tap_error): per sample, the band holding T at 2.5 GHz,
the control searched until t(P8) - t(P0) = T within 0.1 ps; e_k = t(Pk) - t(P0) - k T/8, k = 1..7;
peak = max_k |e_k|. Figure: mean + 3 sigma of the 30 peaks (tap_error_3sigma_ps); the worst sample's peak
is printed beside it (tap_error_max_ps). Sigma is the sample standard deviation (ddof = 1) of the 30.

The deck (tap_deck): the line on its product loads, built from the product's own levels so that it follows
them; the delay-line bench (pohtap/delay_line.py) runs the same deck without mismatch.
- From spice/dll.spice every instance but the pump and the divider: the receiver, the line with its nine
  tap buffers (spice/vcdl.spice, on a supply of its own, vdd_line, so that its power is read apart), the
  bias, the samplers' clock buffer on P4 and the dummies of it on the other taps, the eight tap samplers, the
  pq sampler (P8 on P0), the dummy sampler clock pins on P1..P8 and the detector-input dummies on P1..P7
  (spice/pfd_in.spice), with that level's wire load. The detector's two inputs (P0 ref, P8 fb) are in the
  deck as that same dummy, 24 transistors for the detector's 66: a scratch run read the dummy within 0.007
  ps of the detector's own input in lock at tt, ss_cold and ff (spice/pfd_in.spice). The pump is left out
  (vctrl comes from an ideal source, the line open) and the divider hangs on the receiver's output ahead of
  the dummy stage, so neither is on a tap. The detector's arm (arm_source) rises before P0's first edge.
- From spice/rotator.spice the loads it puts on the taps, in the state of the loop deck (position
  pohtap.loop.POSITION, enables from ideal sources): every selector input on a tap, as spice/sel8_pass.spice
  where its enable is on (the selector's bus and output inverter with it) and as spice/sel8_idle.spice
  where it is off, the idle inputs of one tap merged (m = their count); every tap buffer on a tap (the
  position registers' clock buffer on P4, its dummies on P0..P3, P5..P7), and on that buffer's output the
  eight registers' clock pins, as tapff cells merged by the d they hold; the level's wire load on the nets
  kept. From spice/pohtap.spice the same on P8 (the dummy selector, whose enables are tied in that file, the
  dummy tap buffer, the wire). The rotator's supply rises in the first 300 ps, as in the loop deck.
  Any element of those levels on a tap that this list does not cover stops the bench (DeckError).
- tap_fanout() lists what every tap carries through the whole pohtap level, pin by pin: since design
  review G1 and G2 the nine taps carry the same (tests/test_taps.py).
- Against the whole pohtap level (pohtap/delay_line.py's open deck, the real detector armed), no mismatch,
  8 cycles each at the nominal lock point: `python3 -m pohtap.taps --compare` under signoff's headers
  (a scratch configuration with this command as its bench, commit fcf7a5e): the settled tap offsets agree
  within 0.035 ps at tt (band 2, 0.39353 V) and 0.023 ps at ss_cold (band 0, 0.33982 V); 676 transistors
  against 1,438, a run of 8 cycles 19 to 21 s against 52 to 53 s.
- The deck is flattened here (leaves from $SIGNOFF_NETLIST, levels from spice/), so that every transistor
  of the receiver, the line and its tap buffers, and the bias (the instances in MISMATCHED) gets its own
  BSIM-CMG instance parameter delvtrand: Gaussian, sigma 25 mV / sqrt(fins), fins = nfin x nf x m, drawn
  with numpy's default_rng(seed) in the flat deck's order, seeds 1 to 30. The loads carry none.

Search: compliance ends from the pump's currents (pohtap.fit.sim_pump, compliance), then a model of where
each sample locks, from the currents its bias and its line's own starve devices set (design review H2):
- r(vctrl): over the eight stages between P0 and P8, the mean of 1/I_n + 1/I_p of the two starve stacks a
  rising edge passes in each (the first inverter's nmos chain, the second's pmos chain: copies of the
  stage's devices, drains at vdd/2; line_probe) on the bias's vbn and vbp, from a DC sweep of the bias
  cell and these copies over vctrl: nominal, and for each seed with that seed's delvtrand on the bias
  and on every copied device (the same names as in the deck). A starved stage's delay goes about as
  C V r / 2, so in band b D = a_b + k_b r + load. (With one stage's stacks on the bias alone, the first
  run of a seed missed T by 0.2 to 20.8 ps at tt, `signoff sim signoff/pohtap.toml taps --corner tt` on
  commit ae9522e: the line's own starve devices were left out.)
- a_b, k_b from the nominal bare line at both compliance ends of every band (pohtap.loop.line_delays, the
  latest edge of a six-cycle run; which end is fast by pohtap.delay_line.fast_end; an end that passes no
  edge, band 7's slow end near D = 2 T, filled from the bands beside it by pohtap.fit.fill_bands); load is
  set by the nominal lock point, searched on this deck without mismatch from the model's prediction, and
  the model's KD is scaled by the nominal search's measured KD over the model's there.
- For each seed the model on its own r gives the band holding T (pohtap.delay_line.holding_band on its
  predicted ends) and the lock point in it, with the model's KD there. The search on the deck with the
  seed's mismatch starts there: a step with that KD, then the secant through its own points nearest T
  (pohtap.delay_line.next_vctrl), inside the compliance range, at most SEARCH_RUNS runs. A search that
  would run a compliance end again (the band does not reach T there) goes on in the next faster or slower
  band from the model's point in it; past band 0 or 7 the sample cannot lock and the seed fails. Where the
  model finds no band, the deck is run at the bounding end (band 0 at the fast end, or band 7 at the slow
  end): a D there on the model's side of T shows that the sample cannot lock, and the seed fails.
- Runs: a search's first run in a band is a reference reading: it starts static at its operating point
  and runs SEARCH_CYCLES input cycles at T/200 (LONG_CYCLES where its edges do not show it settled, and
  from the start in a band where most of the bench's references so far had to: LongStarts); D
  and the tap offsets are read at their settled values (taperr.settled_offsets: the geometric settling fit
  over the edges). Each later run of the search is a short one (SHORT_CYCLES) read against the nearest
  reference of the same deck and band (taperr.offsets_against: both start alike, so their start-up tails
  cancel edge by edge, and the difference settles with the reference's ratio); where the last difference
  lies more than taperr.AGAINST_PS from its final value, the point is run again as a reference. e_k with
  pohtap.taperr from the reading at D = T. A run ends just after the last edge it reads reaches P8 (a
  fraction of a cycle); the time step stays T/200 (T/100 moved D by +0.64 ps at the nominal lock point).
A seed whose search fails fails the bench (exit 1, no figure printed): a sample is never dropped. The other
seeds still run, and the log gives their statistic as a line that is not the row's figure. The log's last
line gives the bench's minutes and CPU-minutes (this process and its ngspice runs).

Runs: `signoff sim signoff/pohtap.toml taps --corner C -j 1` on 1428e5e: at tt 9.4851 ps (worst peak 8.5561
ps), 67 runs, 23.9 CPU-minutes; at ss 8.2711 ps (7.1646 ps), 75 runs, 23.8 CPU-minutes; at ss_cold (on b9b35a0)
11.5154 ps (9.4561 ps), 75 runs, 26.9 CPU-minutes; every seed locks in a band at all three. Cost against the 15 asked: signoff/pending, bench-taps; doc/failures.md, cost of the taps and
delay-line benches.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import delay_line, edges, fit, loop, runner, taperr

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

FIN = 2.5e9                 # the row's input frequency
SEEDS = tuple(range(1, 31))  # the specification's 30 fixed seeds
SIGMA_1FIN = 0.025          # V, delvtrand sigma of one fin (specification, conditions of every bench)
SEARCH_CYCLES = 7.7         # input cycles of a reference run: P0's edge n leaves at (n + 0.5) T, so edges 2..6
                            # reach P8 by 7.7 T for D up to 1.15 T (a search starts within 6% of T), five for
                            # the settling fit; a run's end after its last edge moves none before it (the
                            # 8-cycle run it replaces reads the same edges: doc/failures.md, cost of the taps
                            # and delay-line benches)
BOUND_CYCLES = 8            # the same at a band's bounding end, where D may lie 1.5 T away
SHORT_CYCLES = 5.7          # input cycles of a run read against its reference: edges 2..4 reach P8 (D up to
                            # 1.15 T). Read so against
                            # a reference 5 to 187 mV away in the same band (the 30 pairs of reference runs of
                            # seeds 2 to 30 in `signoff sim signoff/pohtap.toml taps --corner tt`, commit
                            # 2cfbb2a, the second run's first 6 cycles read against the first), D came within
                            # 0.041 ps of the second run's own settling fit wherever the last difference lay
                            # within AGAINST_PS of its final value (23 pairs), and within 0.092 ps in the other
                            # 7; e_k within 0.066 ps. With 5 cycles (edges 2, 3) D missed by up to 0.19 ps.
LONG_CYCLES = 10.7          # a reference run whose edges did not show it settled runs again this long: edges 2..9
                            # reach P8 (D up to 1.15 T). At ss, where 13 of 31 references of 7.7 cycles left
                            # their last edge 0.30 to 0.50 ps from the final value (ratio 0.59 to 0.63 an
                            # edge), edge 9 of their 12-cycle runs lay at most 0.124 ps from it (`signoff sim
                            # signoff/pohtap.toml taps --corner ss` on aabd38c)
SEARCH_RUNS = 4             # runs a search at most (nominal and each seed)
BIAS_STEP = 0.005           # V, the step of the bias's DC sweep
BOUND_MARGIN = 0.05         # an unsettled run bounds D where every edge read lies beyond T by this fraction
                            # (the start-up tails on the deck are under 2% of D: seed 2's first run at tt
                            # reads 409.36 ps on edge 2 against a settled 415.17 ps; signoff sim taps,
                            # commit e1ca667)
LOCK_TOL_PS = delay_line.LOCK_TOL_PS     # D = T within this (specification, row tap_error)
TAPS = tuple(f"p{k}" for k in range(taperr.NTAPS))
MISMATCHED = {"xrx": "rx", "xline": "vcdl", "xbias": "bias"}   # dll.spice instances under mismatch
LINE = "xline"                                                 # the line (on its own supply in the deck)
DLL_LEFT_OUT = {"xcp": "cp", "xdiv": "div8"}                   # dll.spice instances not in the deck


class DeckError(ValueError):
    """A netlist line or level the bench cannot read or does not know how to load."""


class SearchFailed(RuntimeError):
    """A lock-point search that did not end within the tolerance."""


class OutOfBand(SearchFailed):
    """A search that ran a compliance end and would run it again: the band does not reach T there."""

    def __init__(self, band: int, v: float, d: float, slow: bool, points):
        self.band, self.v, self.d, self.slow, self.points = band, v, d, slow, points
        super().__init__(f"band {band} at {v:.4f} V, its {'fast' if slow else 'slow'} end, gives D = "
                         f"{d * 1e12:.3f} ps, still {'above' if slow else 'below'} T")


# ------------------------------------------------------------------------------------------------
# netlist reading (the leaves as signoff netlists them, the hand-written levels)

@dataclass
class Element:
    kind: str                 # N (a BSIM-CMG device), R, C, X
    name: str
    nodes: list[str]
    ref: str                  # model (N), value (R, C), subcircuit (X)
    params: dict[str, str]
    where: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    elements: list[Element] = field(default_factory=list)
    where: str = ""


_TOKEN = re.compile(r"(?:[^\s{']+|\{[^}]*\}|'[^']*')+")


def tokens(line: str, where: str) -> list[str]:
    """Whitespace-separated tokens, a {...} or '...' group kept whole; DeckError on unbalanced ones."""
    if line.count("'") % 2 or line.count("{") != line.count("}"):
        raise DeckError(f"{where}: unbalanced quote or brace: {line!r}")
    return _TOKEN.findall(line)


def logical_lines(text: str, source: str) -> list[tuple[str, str]]:
    """(line, where) with comment lines dropped and '+' continuations joined; DeckError on an inline
    comment or a continuation with nothing before it."""
    out: list[tuple[str, str]] = []
    for i, raw in enumerate(text.splitlines(), start=1):
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        where = f"{source}:{i}"
        if re.search(r"\s[$;]", s):
            raise DeckError(f"{where}: inline comments are not read: {s!r}")
        if s.startswith("+"):
            if not out:
                raise DeckError(f"{where}: a continuation line with no line before it")
            out[-1] = (f"{out[-1][0]} {s[1:].strip()}", out[-1][1])
        else:
            out.append((s, where))
    return out


def _params(toks: list[str], where: str) -> dict[str, str]:
    out = {}
    for t in toks:
        k, eq, v = t.partition("=")
        if not eq or not k or not v:
            raise DeckError(f"{where}: {t!r} is not a parameter (name=value)")
        out[k.lower()] = v
    return out


def parse_element(line: str, where: str) -> Element:
    """One element line: N (d g s b model params), R and C (n1 n2 value [m=]), X (nodes cell [m=])."""
    toks = tokens(line, where)
    name = toks[0]
    kind = name[0].upper()
    if kind == "N":
        if len(toks) < 6 or any("=" in t for t in toks[1:6]):
            raise DeckError(f"{where}: a device line needs four nodes and a model: {line!r}")
        params = _params(toks[6:], where)
        if spice_value(params.get("nfin"), where, "nfin") <= 0:
            raise DeckError(f"{where}: nfin must be positive: {line!r}")
        return Element(kind, name, toks[1:5], toks[5], params, where)
    if kind in "RC":
        if len(toks) < 4 or any("=" in t for t in toks[1:4]):
            raise DeckError(f"{where}: {kind} needs two nodes and a value: {line!r}")
        params = _params(toks[4:], where)
        if set(params) - {"m"}:
            raise DeckError(f"{where}: only m= is read on {kind} lines: {line!r}")
        return Element(kind, name, toks[1:3], toks[3], params, where)
    if kind == "X":
        pos = [t for t in toks[1:] if "=" not in t]
        params = _params([t for t in toks[1:] if "=" in t], where)
        if len(pos) < 2 or toks.index(pos[-1]) != len(pos):
            raise DeckError(f"{where}: an instance needs nodes then its subcircuit, parameters last: {line!r}")
        if set(params) - {"m"}:
            raise DeckError(f"{where}: only m= is read on instances: {line!r}")
        return Element(kind, name, pos[:-1], pos[-1], params, where)
    raise DeckError(f"{where}: element {name!r} is not read (N, R, C and X only): {line!r}")


def spice_value(token: str | None, where: str, what: str) -> float:
    """A plain number (with a SPICE scale) where the bench needs its value; DeckError otherwise."""
    x = None if token is None else runner.spice_number(token)
    if x is None:
        raise DeckError(f"{where}: {what} must be a plain number (got {token!r})")
    return x


def read_library(paths, lib: dict[str, Subckt] | None = None, seen: set | None = None) -> dict[str, Subckt]:
    """Every .subckt of the files, following .include (relative to the including file). Outside a
    subcircuit only .include, .end and comments are read; inside, elements and .ends."""
    lib = {} if lib is None else lib
    seen = set() if seen is None else seen
    for p in paths:
        p = Path(p).resolve()
        if p in seen:
            continue
        seen.add(p)
        if not p.is_file():
            raise DeckError(f"{p}: no such netlist")
        cur: Subckt | None = None
        for line, where in logical_lines(p.read_text(errors="replace"), str(p)):
            toks = tokens(line, where)
            card = toks[0].lower()
            if card == ".include":
                if cur is not None or len(toks) != 2:
                    raise DeckError(f"{where}: .include needs one file, outside a subcircuit")
                inc = toks[1].strip("'\"")
                read_library([p.parent / inc if not os.path.isabs(inc) else Path(inc)], lib, seen)
            elif card == ".subckt":
                if cur is not None:
                    raise DeckError(f"{where}: .subckt inside {cur.name}")
                if len(toks) < 2 or any("=" in t for t in toks[1:]):
                    raise DeckError(f"{where}: .subckt with parameters or no name is not read: {line!r}")
                cur = Subckt(toks[1].lower(), toks[2:], where=where)
            elif card == ".ends":
                if cur is None:
                    raise DeckError(f"{where}: .ends outside a subcircuit")
                if cur.name in lib:
                    raise DeckError(f"{where}: subcircuit {cur.name} defined twice ({lib[cur.name].where})")
                lib[cur.name] = cur
                cur = None
            elif card == ".end" and cur is None:
                continue
            elif cur is None or card.startswith("."):
                raise DeckError(f"{where}: not read here: {line!r}")
            else:
                cur.elements.append(parse_element(line, where))
        if cur is not None:
            raise DeckError(f"{p}: subcircuit {cur.name} has no .ends")
    return lib


# ------------------------------------------------------------------------------------------------
# flattening and mismatch

@dataclass
class Device:
    name: str                 # flat name
    model: str
    fins: float               # nfin x nf x m
    mismatched: bool


@dataclass
class Flat:
    lines: list[tuple[str, str | None]] = field(default_factory=list)   # (text, device name if N)
    devices: list[Device] = field(default_factory=list)


def _num(s: str) -> str:
    return f"{s:.10g}" if isinstance(s, float) else s


def flatten(lib: dict[str, Subckt], top: Subckt, mismatched: set[str]) -> Flat:
    """The top's elements down to devices: names N<path>_<name>, inner nodes <path>.<node>, the
    instances' m multiplied into each element's m. Devices under a top instance named in `mismatched`
    are marked for mismatch."""
    out = Flat()
    names: set[str] = set()
    _flat(lib, top, {p: p for p in top.ports}, "", 1.0, False, mismatched, out, names, 0)
    return out


def _flat(lib, sub, nodemap, path, mult, mism, scope, out, names, depth):
    if depth > 20:
        raise DeckError(f"{sub.where}: subcircuits nested too deep (a loop?)")

    def node(n):
        if n in nodemap:
            return nodemap[n]
        if n.lower() in ("0", "gnd"):
            return "0"
        return f"{path}.{n}" if path else n

    for e in sub.elements:
        m = spice_value(e.params.get("m", "1"), e.where, "m") * mult
        nodes = [node(n) for n in e.nodes]
        if e.kind == "X":
            cell = lib.get(e.ref.lower())
            if cell is None:
                raise DeckError(f"{e.where}: subcircuit {e.ref!r} is not defined")
            if len(nodes) != len(cell.ports):
                raise DeckError(f"{e.where}: {e.name} gives {len(nodes)} nodes, {cell.name} has "
                                f"{len(cell.ports)} ports")
            sub_path = f"{path}.{e.name}".lower() if path else e.name.lower()
            _flat(lib, cell, dict(zip(cell.ports, nodes)), sub_path, m, mism or (depth == 0 and e.name.lower()
                  in scope), scope, out, names, depth + 1)
            continue
        name = f"{e.kind}{path.replace('.', '_')}_{e.name}" if path else e.name
        if name.lower() in names:
            raise DeckError(f"{e.where}: flat name {name} used twice")
        names.add(name.lower())
        params = dict(e.params)
        params["m"] = _num(m)
        text = " ".join([name, *nodes, e.ref] + [f"{k}={v}" for k, v in params.items()])
        if e.kind == "N":
            fins = (spice_value(e.params["nfin"], e.where, "nfin")
                    * spice_value(e.params.get("nf", "1"), e.where, "nf") * m)
            out.devices.append(Device(name, e.ref.lower(), fins, mism))
            out.lines.append((text, name))
        else:
            out.lines.append((text, None))


def sigma(fins) -> np.ndarray | float:
    """delvtrand sigma of a device of `fins` fins: 25 mV / sqrt(fins)."""
    f = np.asarray(fins, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError(f"fin counts must be finite and positive (got {fins})")
    return SIGMA_1FIN / np.sqrt(f)


def draw_mismatch(devices: list[Device], seed: int) -> dict[str, float]:
    """delvtrand of every mismatched device for one seed: numpy default_rng(seed), one standard normal
    a device in the deck's order, times its sigma. The other devices get none."""
    mis = [d for d in devices if d.mismatched]
    if not mis:
        raise DeckError("no device is under mismatch")
    z = np.random.default_rng(seed).standard_normal(len(mis))
    return {d.name: float(x * sigma(d.fins)) for d, x in zip(mis, z)}


def deck_lines(flat: Flat, delv: dict[str, float] | None = None) -> str:
    """The flat deck's element lines, each mismatched device with its delvtrand."""
    delv = delv or {}
    out = []
    for text, dev in flat.lines:
        out.append(f"{text} delvtrand={delv[dev]:.6e}" if dev in delv else text)
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------------------------
# the deck: the line on its product loads

def _level(lib, name):
    if name not in lib:
        raise DeckError(f"level {name} is not defined in spice/")
    return lib[name]


def _instance(sub: Subckt, name: str) -> Element:
    for e in sub.elements:
        if e.kind == "X" and e.name.lower() == name:
            return e
    raise DeckError(f"{sub.where}: {sub.name} has no instance {name}")


def _elem(kind, name, nodes, ref, m=1, where="taps deck") -> Element:
    return Element(kind, name, list(nodes), ref, {} if m == 1 else {"m": str(m)}, where)


def _selector_loads(sel: Element, inputs_on: set[int], mapping: dict[str, str], passed: Counter,
                    idle: Counter) -> None:
    for i, n in enumerate(sel.nodes[:8]):
        tap = mapping.get(n, n)
        if tap in TAPS:
            (passed if i in inputs_on else idle)[tap] += 1


def tap_deck(lib: dict[str, Subckt], position: int = loop.POSITION) -> tuple[Subckt, dict]:
    """The top of the taps deck (ports none: its nets are the deck's), and a summary of its loads."""
    dll, rot, top = _level(lib, "dll"), _level(lib, "rotator"), _level(lib, "pohtap")
    deck = Subckt("taps_top", [], where="taps deck")
    m_dll = {p: p for p in dll.ports}
    m_dll["vss"] = "0"
    m_dll["arm"] = "arm"
    # the DLL's instances, less the pump and the divider
    for e in dll.elements:
        if e.kind == "X" and e.name.lower() in DLL_LEFT_OUT:
            if e.ref.lower() != DLL_LEFT_OUT[e.name.lower()]:
                raise DeckError(f"{e.where}: {e.name} is a {e.ref}, the bench leaves out a "
                                f"{DLL_LEFT_OUT[e.name.lower()]}")
            if set(e.nodes) & set(TAPS):
                raise DeckError(f"{e.where}: {e.name} is on a tap and the bench leaves it out")
            continue
        if e.kind != "X" and e.kind != "C":
            raise DeckError(f"{e.where}: the bench does not read {e.kind} elements in dll")
        nodes = [m_dll.get(n, n) for n in e.nodes]
        if e.kind == "X" and e.ref.lower() == "pfd":
            # the detector: each of its two inputs as the dummy that P1..P7 carry (spice/pfd_in.spice, read
            # within 0.007 ps of the detector's own input in lock), 24 transistors for the detector's 66
            ports = _level(lib, "pfd").ports
            for pin in ("ref", "fb"):
                tap = nodes[ports.index(pin)]
                if tap not in TAPS:
                    raise DeckError(f"{e.where}: the detector's {pin} is not on a tap")
                deck.elements.append(Element("X", f"{e.name}_{pin}", [tap, nodes[ports.index("vdd")],
                                                                      nodes[ports.index("vss")]], "pfd_in",
                                             {}, e.where))
            continue
        if e.kind == "X" and e.name.lower() == LINE:
            # the line on a supply of its own, so that its power is read apart (design review F9)
            ports = _level(lib, e.ref.lower()).ports
            if "vdd" not in ports:
                raise DeckError(f"{e.where}: the line's cell {e.ref} has no vdd port")
            nodes[ports.index("vdd")] = "vdd_line"
        deck.elements.append(Element(e.kind, e.name, nodes, e.ref, dict(e.params), e.where))
    for name, cell in MISMATCHED.items():
        if _instance(dll, name).ref.lower() != cell:
            raise DeckError(f"{dll.where}: {name} is not a {cell}")
    # the rotator's and pohtap's nets as the DLL's: pohtap's xdll and xrot name them
    xdll, xrot = _instance(top, "xdll"), _instance(top, "xrot")
    for port, net in zip(dll.ports, xdll.nodes):
        if port in TAPS and net != port:
            raise DeckError(f"{xdll.where}: pohtap joins dll's {port} to {net}")
    m_rot = dict(zip(rot.ports, xrot.nodes))
    passed, idle, regs, bufs = Counter(), Counter(), Counter(), Counter()
    g = (position >> 5) & 7
    code = g ^ (g >> 1)                  # the select code of the phase (Gray), one enable line e<code>

    def level_loads(sub: Subckt, mapping: dict[str, str], prefix: str, enables_tied: bool) -> None:
        """The loads a level (rotator or pohtap) puts on the taps: selector inputs (by enable state), tap
        buffers on a tap with the register clock pins they drive (registers merged by their d), and the
        level's wire on the nets kept. Anything else on a tap stops the bench."""
        def net(n):
            n = mapping.get(n, n)
            if n in TAPS or n in ("vdd", "vddr"):
                return "vddr" if n == "vdd" and prefix == "rot" else n
            return "0" if n in ("vss", "0", "gnd") else f"{prefix}_{n}"
        kept: set[str] = set()
        for e in sub.elements:           # tap buffers on a tap, and their outputs
            nodes = [net(n) for n in e.nodes]
            if e.kind == "X" and e.ref.lower() == "tapbuf" and nodes[0] in TAPS:
                if nodes[2:] != ["vddr", "0"]:
                    raise DeckError(f"{e.where}: tap buffer {e.name} is not on the rotator's supply")
                bufs[nodes[0]] += 1
                kept.add(nodes[1])
                deck.elements.append(Element("X", f"x{prefix}_{e.name}", nodes, e.ref, dict(e.params), e.where))
        for e in sub.elements:
            nodes = [net(n) for n in e.nodes]
            on_tap = [n for n in nodes if n in TAPS]
            if e.kind == "X" and e.ref.lower() == "sel8":
                if enables_tied:
                    en, enb = e.nodes[8:16], e.nodes[16:24]
                    on = {i for i in range(8) if en[i] == "vddr" and enb[i] == "vss"}
                    off = {i for i in range(8) if en[i] == "vss" and enb[i] == "vddr"}
                    if len(on) + len(off) != 8:
                        raise DeckError(f"{e.where}: {e.name}'s enables are not tied to the rotator's rails")
                else:
                    if e.nodes[8:16] != [f"e{k}" for k in range(8)]:
                        raise DeckError(f"{e.where}: {e.name}'s enables are not e0..e7 in order")
                    on = {code}
                _selector_loads(e, on, mapping, passed, idle)
            elif e.kind == "X" and e.ref.lower() == "tapbuf" and nodes[0] in TAPS:
                continue
            elif e.kind == "X" and e.ref.lower() == "tapff" and (nodes[1] in kept or nodes[1] in TAPS):
                if nodes[1] in TAPS:
                    raise DeckError(f"{e.where}: register {e.name} is clocked by the tap {nodes[1]} itself")
                if e.nodes[0] not in {f"pos{k}" for k in range(8)}:
                    raise DeckError(f"{e.where}: register {e.name}'s d is not a position bit")
                bit = (position >> int(e.nodes[0][3:])) & 1
                regs[(nodes[1], bit)] += 1
            elif e.kind == "C" and (on_tap or set(nodes) & kept):
                deck.elements.append(Element("C", f"C{prefix}_{e.name}", [n if n in TAPS or n in kept else "0"
                                                                           for n in nodes], e.ref,
                                             dict(e.params), e.where))
            elif on_tap:
                raise DeckError(f"{e.where}: {e.name} is on {on_tap[0]} and the bench has no load for it")

    level_loads(rot, m_rot, "rot", False)
    level_loads(Subckt(top.name, top.ports, [e for e in top.elements if e.name.lower() not in ("xdll", "xrot")],
                       top.where), {}, "top", True)
    for tap, n in sorted(passed.items()):
        deck.elements.append(_elem("X", f"xpass_{tap}", [tap, f"sout_{tap}", "vddr", "0"], "sel8_pass", n))
    for tap, n in sorted(idle.items()):
        deck.elements.append(_elem("X", f"xidle_{tap}", [tap, "vddr", "0"], "sel8_idle", n))
    for (clk, bit), n in sorted(regs.items()):
        d = "vddr" if bit else "0"
        deck.elements.append(_elem("X", f"xreg_{clk}_{bit}", [d, clk, f"rq_{clk}_{bit}", "vddr", "0"], "tapff", n))
    # wire caps on nets no kept element uses (the pump's and divider's) are left out
    used = {n for e in deck.elements if e.kind != "C" for n in e.nodes}
    deck.elements = [e for e in deck.elements if e.kind != "C" or any(n in used for n in e.nodes if n != "0")]
    return deck, {"passed": dict(passed), "idle": dict(idle), "registers": dict(regs), "buffers": dict(bufs)}


LEVELS = ("pohtap", "dll", "rotator", "vcdl")     # the hand-written levels; the rest are leaves or load cells
DETECTOR_INPUTS = {("pfd", "ref"), ("pfd", "fb"), ("pfd_in", "in")}


SELECTOR_INPUTS = {("sel8_pass", "p"), ("sel8_idle", "p")} | {("sel8", f"p{k}") for k in range(8)}


def tap_fanout(lib: dict[str, Subckt], top: Subckt | None = None) -> dict[str, Counter]:
    """What every tap P0..P8 carries in the whole pohtap level (or in `top`, whose nets p0..p8 are the
    taps: the taps deck's top, tap_deck), down through its levels (LEVELS) to the leaves' pins: a Counter
    per tap of (cell, pin) for each leaf pin on it, the detector's ref and fb and the dummy pfd_in's input
    counted alike as ("detector", "input"), every selector input (sel8's, or the deck's sel8_pass and
    sel8_idle, m of them) as ("sel8", "input"), and ("wire", "C") for each capacitor; the tap buffer that
    drives the tap as ("tapbuf", "out"). Equal loads (design review G1, G2) mean nine equal Counters."""
    out = {t: Counter() for t in TAPS}

    def walk(sub: Subckt, nets: dict[str, str], depth: int) -> None:
        if depth > 10:
            raise DeckError(f"{sub.where}: levels nested too deep")
        for e in sub.elements:
            taps_here = [(i, nets[n]) for i, n in enumerate(e.nodes) if n in nets]
            if not taps_here:
                continue
            m = int(spice_value(e.params.get("m", "1"), e.where, "m"))
            if e.kind == "C":
                for _, t in taps_here:
                    out[t][("wire", "C")] += m
                continue
            if e.kind != "X":
                raise DeckError(f"{e.where}: {e.name} is a device on a tap in a level")
            cell = lib.get(e.ref.lower())
            if cell is None:
                raise DeckError(f"{e.where}: subcircuit {e.ref!r} is not defined")
            if cell.name in LEVELS:
                walk(cell, {cell.ports[i]: t for i, t in taps_here}, depth + 1)
                continue
            for i, t in taps_here:
                pin = cell.ports[i]
                key = ("detector", "input") if (cell.name, pin) in DETECTOR_INPUTS else \
                    ("sel8", "input") if (cell.name, pin) in SELECTOR_INPUTS else (cell.name, pin)
                out[t][key] += m

    walk(top if top is not None else _level(lib, "pohtap"), {t: t for t in TAPS}, 0)
    return out


def load_library() -> dict[str, Subckt]:
    """The leaves ($SIGNOFF_NETLIST) and the levels and load cells of spice/."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if not net:
        raise runner.RunError("SIGNOFF_NETLIST is not set: run under signoff")
    return read_library([net] + [SPICE / f for f in ("pohtap.spice", "sel8_pass.spice", "sel8_idle.spice")])


def build(lib: dict[str, Subckt]) -> tuple[Flat, dict]:
    deck, loads = tap_deck(lib)
    flat = flatten(lib, deck, set(MISMATCHED))
    return flat, loads


def whole_level_devices(lib: dict[str, Subckt]) -> int:
    """Transistors of the whole pohtap level (what pohtap/delay_line.py's open deck runs)."""
    top = lib["pohtap"]
    return len(flatten(lib, Subckt("whole", list(top.ports), [
        Element("X", "xtop", list(top.ports), "pohtap", {}, "whole")]), set()).devices)


# ------------------------------------------------------------------------------------------------
# runs

ARM_AT = 20e-12             # the detector's arm rises from here, 20 ps long: before P0's first edge (the input's
                            # first edge crosses at T/4 + 15 ps, and the receiver, the dummy stage and P0's
                            # buffer follow), so that it is armed on that edge and compares from the next


def cost(start: float) -> str:
    """The bench's time so far: wall minutes since start, and CPU-minutes of this process and the ngspice
    runs it has waited for (each on one thread)."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
    return f"{(time.monotonic() - start) / 60:.1f} minutes, {cpu / 60:.1f} CPU-minutes"


def arm_source(c: loop.Corner) -> str:
    """The detector's arm: low while the operating point is found (the detector starts reset: it has no
    operating point armed), high from ARM_AT on, before the first reference edge, which arms it; it compares
    from the next. Its inputs on P0 and P8 then load them from P0's second edge on as in lock, as the dummies
    of them do P1..P7 (spice/pfd_in.spice, always armed). With the pump left out (or off) its outputs move
    nothing."""
    return f"pwl(0 0 {ARM_AT:.6g} 0 {ARM_AT + 20e-12:.6g} {c.vdd})"


def deck_body(c: loop.Corner, flat: Flat, band: int, vctrl: float, ncyc: float,
              delv: dict[str, float] | None, title: str) -> tuple[str, float]:
    tstop = ncyc * c.T
    body = f"""* taps deck: {title}; band {band}, vctrl {vctrl:.6f} V, {c.fin / 1e9:g} GHz
Vdd vdd 0 {{vdd}}
* the line (its stages, dummy stages and tap buffers) on a supply of its own, at vdd
Vdd_line vdd_line 0 {{vdd}}
* the rotator's loads on their own supply, rising after the operating point (as the loop and open decks)
Vdd_rot vddr 0 pwl(0 0 100p 0 300p {{vdd}})
{loop._input_sources(c)}* the line open, vctrl from an ideal source; the detector armed after the first cycle, so that its
* inputs on P0 and P8 load them as in lock, as the dummies of them do on P1..P7 (spice/pfd_in.spice)
Varm arm 0 {arm_source(c)}
{loop._bits('b', band, 3, c.vdd)}Vctrl vctrl 0 {vctrl:.6g}
{deck_lines(flat, delv)}* rshunt: 10 Gohm from each node to ground, for nodes only leakage defines at -40 C (as the open deck)
.option method=trap klu rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    return body, tstop


def run_taps(c, flat, band, vctrl, name, delv=None, ncyc: float = SEARCH_CYCLES, supplies: bool = False) -> dict:
    """One run of the taps deck: the followed edges (index, times[n, 9]); with supplies, the run's supply
    currents (vdd_line: the line, its dummy stages and tap buffers; vdd: the rest of the DLL's part)."""
    body, tstop = deck_body(c, flat, band, vctrl, ncyc, delv, name)
    t0 = time.monotonic()
    vecs = [f"v({p})" for p in TAPS] + (["i(vdd_line)", "i(vdd)"] if supplies else [])
    v = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=tstop)
    cost = time.monotonic() - t0
    taps = [edges.crossings(v["time"], v[f"v({p})"], c.vdd / 2) for p in TAPS]
    try:
        idx, times = taperr.follow_taps(taps, c.T)
    except taperr.TapError as exc:
        raise delay_line.NoEdge(f"{name}: {exc}") from exc
    print(f"taps: {name}: band {band}, vctrl {vctrl:.5f} V, {ncyc} cycles, {len(v['time'])} time points, "
          f"{cost:.0f} s", flush=True)
    return {"idx": idx, "times": times, "cost": cost, "tstop": tstop, "v": v if supplies else None}


@dataclass
class Point:
    """A run's settled reading: control, D, the settled offsets t(Pk) - t(P0), k = 0..8, and what a later
    run reads against it (its edges and its settling ratio); ncyc its length."""
    v: float
    d: float
    off: np.ndarray
    idx: np.ndarray
    times: np.ndarray
    ratio: float
    ncyc: float
    run: dict


def _settled(c, run: dict, name: str, v: float, ncyc: float) -> Point:
    info: dict = {}
    try:
        off = taperr.settled_offsets(run["idx"], run["times"], info=info)
    except taperr.TapError as exc:
        raise delay_line.NotMeasured(f"{name}: {exc}") from exc
    print(f"taps: {name}: D by edge {', '.join(f'{x * 1e12:.2f}' for x in info['delays'])} ps (edges "
          f"{info['edges'][0]}..{info['edges'][-1]}); settles by {info['ratio']:.3f} an edge to "
          f"{off[-1] * 1e12:.3f} ps (last edge {info['last_gap'] * 1e12:+.3f} ps from it)", flush=True)
    return Point(v, float(off[-1]), off, run["idx"], run["times"], info["ratio"], ncyc, run)


def measure_point(c, flat, band, v, name, delv=None, ncyc: float = SEARCH_CYCLES, supplies=False,
                  long: float = LONG_CYCLES) -> Point:
    """A reference reading: a run of ncyc cycles, D and the offsets at their settled values (the settling
    fit over its own edges, taperr.settled_offsets); a run whose edges do not show it settled runs again
    for `long` cycles. A run through which no edge passes is not run again."""
    try:
        return _settled(c, run_taps(c, flat, band, v, name, delv, ncyc, supplies), name, v, ncyc)
    except delay_line.NoEdge:
        raise
    except delay_line.NotMeasured as exc:
        if ncyc >= long:
            raise
        print(f"taps: {exc}; run again for {long} cycles", flush=True)
        return _settled(c, run_taps(c, flat, band, v, f"{name}_long", delv, long, supplies),
                        f"{name}_long", v, long)


def measure_against(c, flat, band, v, name, ref: Point, delv=None, supplies=False) -> Point:
    """A short run (SHORT_CYCLES) read against a reference run of the same deck and band
    (taperr.offsets_against: the two start alike, so their start-up tails cancel edge by edge and the
    difference settles with the reference's ratio); where they do not cancel, a reference reading of its
    own at this point (measure_point)."""
    run = run_taps(c, flat, band, v, name, delv, SHORT_CYCLES, supplies)
    info: dict = {}
    try:
        off = taperr.offsets_against(run["idx"], run["times"], ref.idx, ref.times, ref.off, ref.ratio,
                                     info=info)
    except taperr.TapError as exc:
        print(f"taps: {name}: not read against its reference ({exc}); a reference run of its own", flush=True)
        return measure_point(c, flat, band, v, f"{name}_ref", delv, SEARCH_CYCLES, supplies)
    print(f"taps: {name}: D against the reference at {ref.v:.5f} V, by edge "
          f"{', '.join(f'{x * 1e12:+.3f}' for x in info['delay_diffs'])} ps (edges {info['edges'][0]}.."
          f"{info['edges'][-1]}): D = {off[-1] * 1e12:.3f} ps", flush=True)
    return Point(v, float(off[-1]), off, run["idx"], run["times"], ref.ratio, SHORT_CYCLES, run)


class LongStarts:
    """Per band, the reference runs of this bench and how many had to run again long (LONG_CYCLES): in a band
    where at least two did, and at least half, the next reference runs that long at once rather than run
    twice (at ss on aabd38c, 9 of 10 references in band 0 ran twice, 4 of 16 in band 1)."""

    def __init__(self):
        self._lock = threading.Lock()
        self.count: dict[int, list[int]] = {}

    def first(self, band: int) -> float:
        """The cycles a reference run in this band starts with."""
        with self._lock:
            refs, longs = self.count.get(band, [0, 0])
        return LONG_CYCLES if longs >= 2 and 2 * longs >= refs else SEARCH_CYCLES

    def note(self, band: int, ran_long: bool) -> None:
        with self._lock:
            c = self.count.setdefault(band, [0, 0])
            c[0] += 1
            c[1] += int(ran_long)


def nearest(refs: list[Point], v: float) -> Point | None:
    """The reference nearest in control voltage, or None where there is none."""
    return min(refs, key=lambda p: abs(p.v - v)) if refs else None


def search(c, flat, band, vstart, kd, vlo, vhi, label, delv=None, longs: LongStarts | None = None):
    """vctrl in `band` where the settled D = T within LOCK_TOL_PS, from vstart, at most SEARCH_RUNS runs:
    the first step with the slope -kd, then the secant through the two points nearest T
    (delay_line.next_vctrl), inside [vlo, vhi]. The first run is a reference reading (SEARCH_CYCLES, its own
    settling fit); each later one a short run read against the nearest reference run of this search, the
    same deck in the same band (a reference reading of its own where their tails do not cancel: a reference
    of another deck, the nominal's for a seed, read 0.6 ps off once, so none is shared). longs, where given,
    sets the first run's cycles by the bench's references in this band so far and records this one
    (LongStarts). Returns (the point at D = T, the points run as (vctrl, D), this
    search's reference runs)."""
    points: list[tuple[float, float]] = []
    own: list[Point] = []
    v = vstart
    for k in range(SEARCH_RUNS):
        name = f"{label}_r{k}"
        ref = nearest(own, v)
        try:
            if ref is None:
                p = measure_point(c, flat, band, v, name, delv, longs.first(band) if longs else SEARCH_CYCLES)
                if longs is not None:
                    longs.note(band, p.ncyc >= LONG_CYCLES)
            else:
                p = measure_against(c, flat, band, v, name, ref, delv)
        except delay_line.NotMeasured as exc:
            raise SearchFailed(f"{label}: {exc}") from exc
        if p.ncyc != SHORT_CYCLES:
            own.append(p)
        points.append((v, p.d))
        if abs(p.d - c.T) <= LOCK_TOL_PS * 1e-12:
            return p, points, own
        v = float(np.clip(delay_line.next_vctrl(points, c.T, kd), vlo, vhi))
        if not np.isfinite(v):
            raise SearchFailed(f"{label}: no next control voltage from {points} with KD {kd}")
        seen = [pd for pv, pd in points if abs(pv - v) < 1e-9]
        if v in (vlo, vhi) and seen:
            raise OutOfBand(band, v, seen[0], seen[0] > c.T, points)
    raise SearchFailed(f"{label}: D did not reach T within {LOCK_TOL_PS} ps in {SEARCH_RUNS} runs in band "
                       f"{band} (" + ", ".join(f"{v:.5f} V: {(d - c.T) * 1e12:+.3f} ps" for v, d in points) + ")")


# ------------------------------------------------------------------------------------------------
# where each sample locks: the bias's own currents and the line's band ends

def _starve_chain(stage: Subckt, gate_in: str, tag: str, gate: str, rail: str) -> tuple[list[Element], dict, str]:
    """The chain of one inverter of a line stage from its switch on `rail` (the device gated by `gate_in`)
    to that rail: the starve devices on `gate` and their source resistors, found by the nets that join
    them. Returns (the chain's elements, their nets renamed pr<tag>_*, the switch's drain net)."""
    els = stage.elements

    def ends(e):
        return (e.nodes[0], e.nodes[2]) if e.kind == "N" else (e.nodes[0], e.nodes[1])

    sw = [e for e in els if e.kind == "N" and e.nodes[1] == gate_in and e.nodes[3] == rail]
    if len(sw) != 1:
        raise DeckError(f"{stage.where}: vcdl_stage has {len(sw)} switches on {gate_in} to {rail}, one expected")
    net, used, names, chain = sw[0].nodes[2], {sw[0].name}, {}, []
    names[net] = f"pr{tag}_d"
    while net != rail:
        nxt = [e for e in els if e.name not in used and net in ends(e)
               and ((e.kind == "N" and e.nodes[1] == gate) or e.kind == "R")]
        if len(nxt) != 1:
            raise DeckError(f"{stage.where}: vcdl_stage's {gate} stack does not run from the switch "
                            f"{sw[0].name} to {rail} as one chain (at {net})")
        e = nxt[0]
        used.add(e.name)
        chain.append(e)
        a, b = ends(e)
        net = b if a == net else a
        if net != rail:
            names[net] = f"pr{tag}_{len(names)}"
    if not any(e.kind == "N" for e in chain):
        raise DeckError(f"{stage.where}: vcdl_stage's {gate} stack holds no starve device")
    return chain, names, sw[0].nodes[0]


def line_stages(lib: dict[str, Subckt]) -> list[str]:
    """The line's stages between P0 and P8, in order: the instances of vcdl_stage whose outputs drive the
    tap buffers of P1..P8 (spice/vcdl.spice)."""
    line = _level(lib, "vcdl")
    bufs = {e.nodes[1]: e.nodes[0] for e in line.elements if e.kind == "X" and e.ref.lower() == "tapbuf"}
    stages = {e.nodes[1]: e.name.lower() for e in line.elements if e.kind == "X" and e.ref.lower() == "vcdl_stage"}
    out = []
    for k in range(1, taperr.NTAPS):
        node = bufs.get(f"p{k}")
        if node is None or node not in stages:
            raise DeckError(f"{line.where}: no stage of the line drives P{k}'s tap buffer")
        out.append(stages[node])
    return out


def line_probe(lib: dict[str, Subckt], delv: dict[str, float] | None = None) -> str:
    """Copies of the starve stacks a rising edge passes through in each stage between P0 and P8: the
    first inverter's nmos chain (its output falls) and the second's pmos chain (the stage's output rises),
    the switch's side held at vdd/2 by Vprn<k> (Vprp<k>), each device with the delvtrand its original
    carries in the taps deck (flat name N<line>_<stage>_<device>): the currents the bias and the stage's
    own starve devices set in every stage of the line."""
    stage = _level(lib, "vcdl_stage")
    nchain, nnames, x = _starve_chain(stage, "in", "n", "vbn", "vss")
    pchain, pnames, _ = _starve_chain(stage, x, "p", "vbp", "vdd")
    delv = delv or {}
    out = []
    for k, inst in enumerate(line_stages(lib), start=1):
        for chain, names in ((nchain, nnames), (pchain, pnames)):
            for e in chain:
                nodes = [f"{names[n]}{k}" if n in names else {"vss": "0", "vdd": "vdd"}.get(n, n) for n in e.nodes]
                flat = f"{e.kind}{LINE}_{inst}_{e.name}"
                params = [f"{p}={v}" for p, v in e.params.items()]
                if e.kind == "N" and flat in delv:
                    params.append(f"delvtrand={delv[flat]:.6e}")
                out.append(" ".join([f"{e.kind}prb{k}_{e.name}", *nodes, e.ref, *params]))
        out += [f"Vprn{k} prn_d{k} 0 {{vdd/2}}", f"Vprp{k} prp_d{k} 0 {{vdd/2}}"]
    return "\n".join(out) + "\n"


def bias_flat(lib: dict[str, Subckt]) -> Flat:
    """The bias cell alone, its devices named as in the taps deck (instance xbias), so that a seed's
    delvtrand applies to it as to the deck."""
    top = Subckt("bias_top", [], [Element("X", "xbias", ["vctrl", "ibn", "vbn", "vbp", "vdd", "0"], "bias", {},
                                          "bias probe")])
    return flatten(lib, top, {"xbias"})


def bias_r(c, lib, bflat: Flat, name: str, delv=None) -> tuple[np.ndarray, np.ndarray]:
    """r(vctrl): over the line's stages between P0 and P8, the mean of 1/I_n + 1/I_p of the starve stacks
    a rising edge passes (line_probe) on the bias's vbn and vbp, each with its own delvtrand and the bias's
    (a DC sweep of vctrl over 0..vdd): a starved stage's delay goes about as C V r / 2, so D is nearly
    straight in r, and a sample's own starve devices move its D as their currents do."""
    n = len(line_stages(lib))
    body = f"""* the bias and the line's starve stacks over vctrl ({name})
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 0
{deck_lines(bflat, delv)}{line_probe(lib, delv)}.option rshunt=1e10
.dc Vctrl 0 {{vdd}} {BIAS_STEP}
"""
    vecs = [f"i(vpr{t}{k})" for k in range(1, n + 1) for t in "np"]
    r = fit.run_dc(runner.build_deck(body), c.folder / name, "run", vecs)
    cur = np.abs(np.array([r[v] for v in vecs]))
    if np.any(cur <= 0):
        raise runner.RunError(f"{name}: a starve stack carries no current")
    return np.asarray(r["sweep"], dtype=float), np.mean(1.0 / cur[0::2] + 1.0 / cur[1::2], axis=0)


@dataclass
class LineModel:
    """D of the line in band b at vctrl: a_b + k_b r(vctrl) + load, the band's a_b, k_b from the nominal
    bare line's two compliance ends, load the taps deck's nominal lock point less the model there."""
    a: np.ndarray
    k: np.ndarray
    load: float = 0.0

    def delay(self, b: int, v, grid, r) -> np.ndarray:
        return self.a[b] + self.k[b] * np.interp(v, grid, r) + self.load


def line_model(dfast, dslow, vfast, vslow, grid, r) -> LineModel:
    """The bands' a_b, k_b through their two ends on the nominal r(vctrl)."""
    rf, rs = np.interp(vfast, grid, r), np.interp(vslow, grid, r)
    k = (np.asarray(dslow, dtype=float) - np.asarray(dfast, dtype=float)) / (rs - rf)
    return LineModel(np.asarray(dfast, dtype=float) - k * rf, k)


def predict(model: LineModel, grid, r, T, vfast, vslow) -> tuple[int, float, float]:
    """From the model on this r(vctrl): the band holding T (delay_line.holding_band on its predicted ends)
    and where D = T in it, with KD = -dD/dvctrl there."""
    dfast = np.array([model.delay(b, vfast, grid, r) for b in range(8)])
    dslow = np.array([model.delay(b, vslow, grid, r) for b in range(8)])
    band, _ = delay_line.holding_band(dfast, dslow, T, vfast, vslow)
    return (band, *band_lock(model, band, grid, r, T, vfast, vslow))


def band_lock(model: LineModel, band: int, grid, r, T, vfast, vslow) -> tuple[float, float]:
    """Where the model of one band reads D = T inside the compliance range, and its KD there; where it does
    not cross T, the end nearest to it (the fast end where the band is too slow, the slow end where it
    is too fast) with the KD there."""
    lo, hi = min(vfast, vslow), max(vfast, vslow)
    v = np.unique(np.r_[lo, grid[(grid > lo) & (grid < hi)], hi])
    d = model.delay(band, v, grid, r) - T
    j = np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]
    if j.size == 0:
        end = vfast if d[0] > 0 and d[-1] > 0 else vslow
        j = min(int(np.argmin(np.abs(v - end))), v.size - 2)
        vlock = float(end)
    else:
        j = int(j[0])
        vlock = float(v[j] - d[j] * (v[j + 1] - v[j]) / (d[j + 1] - d[j]))
    kd = float(-(d[j + 1] - d[j]) / (v[j + 1] - v[j]))
    if not np.isfinite(kd) or kd <= 0:
        raise delay_line.NotMeasured(f"the model of band {band} does not fall with vctrl near T")
    return vlock, kd


def band_ends(c, vcl: float, vch: float) -> tuple[np.ndarray, np.ndarray, float, float]:
    """D of the bare line (loop.line_delays: the latest edge of a six-cycle run) in every band at both
    compliance ends; which end is fast is read from them (delay_line.fast_end). Returns (D at the fast
    end, D at the slow end, vfast, vslow), NaN where no edge passed."""
    res = fit.parallel([(loop.line_delays, (c, b, [vcl, vch], f"band{b}")) for b in range(8)])
    dlo = np.array([np.nan if x[0] is None else x[0] for x in res])
    dhi = np.array([np.nan if x[1] is None else x[1] for x in res])
    side = delay_line.fast_end({b: (dlo[b], dhi[b]) for b in range(8)})
    vfast, vslow = (vch, vcl) if side == "hi" else (vcl, vch)
    dfast, dslow = (dhi, dlo) if side == "hi" else (dlo, dhi)
    print("taps: band ends on the bare line (latest edge of six cycles), fast / slow: " + "; ".join(
        f"band {b} {dfast[b] * 1e12:.1f} / {dslow[b] * 1e12:.1f} ps" for b in range(8)), flush=True)
    return dfast, dslow, vfast, vslow


# ------------------------------------------------------------------------------------------------
# the statistic

def tap_statistics(errors) -> dict:
    """From e_k of every sample (rows: samples, columns: k = 1..7): each sample's peak max_k |e_k| and
    its tap, the per-tap mean and sigma, the figure mean + 3 sigma of the peaks and the worst peak.
    Sigma: sample standard deviation (ddof = 1)."""
    e = np.asarray(errors, dtype=float)
    if e.ndim != 2 or e.shape[1] != taperr.NTAPS - 2:
        raise ValueError(f"errors must be (samples, {taperr.NTAPS - 2}) (got shape {e.shape})")
    if e.shape[0] < 2:
        raise ValueError("a sigma needs two samples at least")
    if not np.all(np.isfinite(e)):
        raise ValueError("a tap error is not finite")
    peaks = np.abs(e).max(axis=1)
    return {"peaks": peaks, "peak_tap": np.abs(e).argmax(axis=1) + 1,
            "mean": e.mean(axis=0), "sigma": e.std(axis=0, ddof=1),
            "three_sigma": float(peaks.mean() + 3 * peaks.std(ddof=1)), "max": float(peaks.max())}


# ------------------------------------------------------------------------------------------------
# the bench

def slope(points, target: float, default: float) -> float:
    """KD = -dD/dvctrl through the two points nearest the target; the default where they do not give one."""
    pts = sorted(points, key=lambda p: abs(p[1] - target))[:2]
    if len(pts) == 2 and abs(pts[1][0] - pts[0][0]) > 1e-4:
        kd = -(pts[1][1] - pts[0][1]) / (pts[1][0] - pts[0][0])
        if np.isfinite(kd) and kd > 0:
            return float(kd)
    return default


def nominal(c, lib, flat) -> dict:
    """Compliance, the bands' ends, the bias's r(vctrl), the band holding T and the nominal lock point
    (no mismatch) on the taps deck; the line model is set to pass through it."""
    pump = fit.sim_pump(c)
    vcl, vch = fit.compliance(pump["v"], pump["iup"], pump["idn"])
    print(f"taps: compliance {vcl:.4f} to {vch:.4f} V", flush=True)
    bflat = bias_flat(lib)
    grid, r = bias_r(c, lib, bflat, "bias_nominal")
    dfast, dslow, vfast, vslow = band_ends(c, vcl, vch)
    ends, filled = fit.fill_bands(np.c_[dfast, dslow])
    if filled:
        print("taps: ends that passed no edge, filled for the model from the bands beside them (fit.fill_bands): "
              + ", ".join(f"band {b} {'fast' if j == 0 else 'slow'} {ends[b, j] * 1e12:.1f} ps" for b, j in filled),
              flush=True)
    model = line_model(ends[:, 0], ends[:, 1], vfast, vslow, grid, r)
    band, vstart, kd0 = predict(model, grid, r, c.T, vfast, vslow)
    print(f"taps: band {band} holds T = {c.T * 1e12:.2f} ps; nominal search from {vstart:.5f} V (the line "
          f"model, {kd0 * 1e9:.4f} ps/mV)", flush=True)
    vlo, vhi = min(vcl, vch), max(vcl, vch)
    longs = LongStarts()
    p, pts, _ = search(c, flat, band, vstart, kd0, vlo, vhi, "nominal", longs=longs)
    v, d, off = p.v, p.d, p.off
    model.load = float(d - model.delay(band, v, grid, r))
    kd = slope(pts, c.T, kd0)
    e = taperr.tap_errors(off, c.T)
    print(f"taps: nominal lock point band {band}, vctrl {v:.5f} V, D = {d * 1e12:.3f} ps after {len(pts)} runs "
          f"(the model of the bare line read {(d - model.load) * 1e12:.3f} ps there); e_k without mismatch "
          + " ".join(f"{x * 1e12:+.3f}" for x in e) + " ps", flush=True)
    print(f"taps: KD at the nominal lock point {kd * 1e9:.4f} ps/mV against the model's {kd0 * 1e9:.4f}: the "
          "seeds' first steps take the model's KD scaled by their ratio", flush=True)
    return {"band": band, "v": v, "d": d, "off": off, "vlo": vlo, "vhi": vhi, "vfast": vfast, "vslow": vslow,
            "kd": kd, "kd_scale": kd / kd0, "model": model, "bflat": bflat, "grid": grid, "r": r, "long": longs}


def confirm_none(c, flat, nom, seed, delv, grid, r, why):
    """Where the model finds no band holding T for a sample, the taps deck with its mismatch is run at the
    end that bounds it (band 0 at the fast end where every band is too slow, band 7 at the slow end where
    every band is too fast): if D there lies on the model's side of T the sample cannot lock and the
    search fails; if not, the search starts there with the model's slope of that band."""
    m = nom["model"]
    slow = m.delay(0, nom["vfast"], grid, r) > c.T
    band, v = (0, nom["vfast"]) if slow else (7, nom["vslow"])
    name = f"seed{seed}_bound"
    try:
        d = measure_point(c, flat, band, v, name, delv, BOUND_CYCLES).d
    except delay_line.NoEdge as exc:
        if slow:
            raise SearchFailed(f"seed{seed}: {why}; band {band} at {v:.4f} V passes no edge ({exc})") from exc
        # band 7's slow end eats the pulses (D near 2 T): not too fast, whatever the model said
        v = 0.5 * (nom["vlo"] + nom["vhi"])
        print(f"taps: seed {seed}: {why}, but band 7 at its slow end passes no edge (D near 2 T): searching "
              f"band 7 from mid-range {v:.4f} V", flush=True)
        kd = abs(m.delay(7, v + 1e-3, grid, r) - m.delay(7, v, grid, r)) / 1e-3
        return 7, v, kd if np.isfinite(kd) and kd > 0 else nom["kd"]
    except delay_line.NotMeasured as exc:
        # not settled: the edges read still bound D where all of them lie beyond T by BOUND_MARGIN
        run = run_taps(c, flat, band, v, f"{name}_edges", delv, LONG_CYCLES)
        ds = run["times"][:, -1] - run["times"][:, 0]
        far = np.all(ds > c.T * (1 + BOUND_MARGIN)) if slow else np.all(ds < c.T * (1 - BOUND_MARGIN))
        if not far:
            raise SearchFailed(f"seed{seed}: {why}; band {band} at {v:.4f} V not read ({exc})") from exc
        raise SearchFailed(f"seed{seed}: no band holds T: band {band} at {v:.4f} V (the "
                           f"{'fast' if slow else 'slow'} end) does not settle, and every edge that passes "
                           f"reads D {'above' if slow else 'below'} T by more than {BOUND_MARGIN:.0%} ("
                           + ", ".join(f"{x * 1e12:.1f}" for x in ds) + " ps)") from exc
    if (d > c.T) == slow:
        raise SearchFailed(f"seed{seed}: no band holds T: band {band} at {v:.4f} V (the "
                           f"{'fast' if slow else 'slow'} end) gives D = {d * 1e12:.2f} ps against T = "
                           f"{c.T * 1e12:.2f} ps (the model read {m.delay(band, v, grid, r) * 1e12:.2f} ps)")
    dv = 1e-3 * (1 if v < 0.5 * (nom["vlo"] + nom["vhi"]) else -1)
    kd = abs(m.delay(band, v + dv, grid, r) - m.delay(band, v, grid, r)) / 1e-3
    kd = kd if np.isfinite(kd) and kd > 0 else nom["kd"]
    print(f"taps: seed {seed}: {why}, but band {band} at {v:.4f} V gives D = {d * 1e12:.2f} ps: searching "
          "there", flush=True)
    return band, v, kd


def one_seed(c, lib, flat, nom, seed):
    """One sample: its bias's r(vctrl), the band and lock point the line model predicts on it, then the
    search on the taps deck with its mismatch."""
    delv = draw_mismatch(flat.devices, seed)
    grid, r = bias_r(c, lib, nom["bflat"], f"bias_seed{seed}", delv)
    ratio = float(np.interp(nom["v"], grid, r) / np.interp(nom["v"], nom["grid"], nom["r"]))
    try:
        band, vstart, kd = predict(nom["model"], grid, r, c.T, nom["vfast"], nom["vslow"])
        kd *= nom["kd_scale"]
        print(f"taps: seed {seed}: r at the nominal lock point {ratio:.3f} times nominal; the model puts its "
              f"lock in band {band} at {vstart:.5f} V", flush=True)
    except delay_line.NotMeasured as exc:
        print(f"taps: seed {seed}: r at the nominal lock point {ratio:.3f} times nominal; the model: {exc}",
              flush=True)
        band, vstart, kd = confirm_none(c, flat, nom, seed, delv, grid, r, exc)
    runs = 0
    while True:
        try:
            p, pts, _ = search(c, flat, band, vstart, kd, nom["vlo"], nom["vhi"], f"seed{seed}_b{band}", delv,
                               nom["long"])
            break
        except OutOfBand as ob:
            runs += len(ob.points)
            nb = band - 1 if ob.slow else band + 1
            if not 0 <= nb <= 7 or runs >= 2 * SEARCH_RUNS:
                raise SearchFailed(f"seed{seed}: no band holds T: {ob}" + (
                    ", and no band is faster" if nb < 0 else ", and no band is slower" if nb > 7 else
                    f"; {runs} runs")) from ob
            print(f"taps: seed {seed}: {ob}: on to band {nb}", flush=True)
            band = nb
            vstart, kd = band_lock(nom["model"], band, grid, r, c.T, nom["vfast"], nom["vslow"])
            kd *= nom["kd_scale"]
    runs += len(pts)
    v, d, off = p.v, p.d, p.off
    e = taperr.tap_errors(off, c.T)
    pk, k = taperr.peak(e)
    print(f"taps: seed {seed}: band {band}, vctrl {v:.5f} V, D = {d * 1e12:.3f} ps "
          f"(D - T {(d - c.T) * 1e12:+.3f} ps) after {runs} runs from {vstart:.5f} V; peak {pk * 1e12:.4f} ps "
          f"at P{k}; e_k " + " ".join(f"{x * 1e12:+.3f}" for x in e) + " ps", flush=True)
    return e


def print_taps(st: dict, over: str) -> None:
    for k in range(7):
        print(f"taps: P{k + 1}: e over {over}: mean {st['mean'][k] * 1e12:+.4f} ps, sigma "
              f"{st['sigma'][k] * 1e12:.4f} ps")


def bench(c: loop.Corner) -> int:
    start = time.monotonic()
    lib = load_library()
    flat, loads = build(lib)
    nmis = sum(d.mismatched for d in flat.devices)
    print(f"taps: deck of {len(flat.devices)} transistors ({nmis} under mismatch: receiver, line and its "
          f"tap buffers, bias); the whole pohtap level has {whole_level_devices(lib)}; selector inputs "
          f"passed {loads['passed']}, idle {loads['idle']}; position registers (tap, d): {loads['registers']}",
          flush=True)
    nom = nominal(c, lib, flat)
    with ThreadPoolExecutor(max_workers=fit.WORKERS) as pool:
        futs = {s: pool.submit(one_seed, c, lib, flat, nom, s) for s in SEEDS}
        errs, failed = [], []
        for s, f in futs.items():
            try:
                errs.append(f.result())
            except (SearchFailed, delay_line.NotMeasured, taperr.TapError, runner.RunError) as exc:
                failed.append(s)
                print(f"taps: seed {s} failed: {exc}", flush=True)
    if failed:
        if len(errs) >= 2:
            st = tap_statistics(np.array(errs))
            print_taps(st, f"the {len(errs)} seeds that locked")
            print(f"taps: over the {len(errs)} seeds that locked (not the row): mean + 3 sigma of the peaks "
                  f"{st['three_sigma'] * 1e12:.4f} ps, worst peak {st['max'] * 1e12:.4f} ps")
        print(f"taps: seeds {failed} failed, so no figure is printed; bench time {cost(start)}",
              file=sys.stderr)
        return 1
    st = tap_statistics(np.array(errs))
    print_taps(st, f"the {len(SEEDS)} seeds")
    print(f"taps: peaks: mean {st['peaks'].mean() * 1e12:.4f} ps, sigma {st['peaks'].std(ddof=1) * 1e12:.4f} ps; "
          f"worst seed {SEEDS[int(np.argmax(st['peaks']))]}")
    print(f"tap_error_3sigma_ps = {st['three_sigma'] * 1e12:.4f}")
    print(f"tap_error_max_ps = {st['max'] * 1e12:.4f}")
    print(f"taps: bench time {cost(start)}", flush=True)
    return 0


def compare(c: loop.Corner) -> int:
    """This deck against the whole pohtap level (delay_line.open_deck) at the nominal lock point, no
    mismatch: tap offsets of both and their difference."""
    lib = load_library()
    flat, _ = build(lib)
    nom = nominal(c, lib, flat)
    band, v = nom["band"], nom["v"]
    jobs = [(delay_line.run_point, (c, band, v, SEARCH_CYCLES, "whole")),
            (run_taps, (c, flat, band, v, "deck"))]
    rw, rd = fit.parallel(jobs)
    dw, ow = delay_line.settled_delay(rw, "whole")
    dd, od = delay_line.settled_delay(rd, "deck")
    print(f"taps: compare at band {band}, vctrl {v:.5f} V: transistors {whole_level_devices(lib)} (whole level) "
          f"against {len(flat.devices)} (deck); run times {rw['cost']:.0f} s against {rd['cost']:.0f} s")
    for k in range(1, 9):
        print(f"taps: P{k}: offset whole {ow[k] * 1e12:.3f} ps, deck {od[k] * 1e12:.3f} ps, deck - whole "
              f"{(od[k] - ow[k]) * 1e12:+.3f} ps")
    ew, ed = taperr.tap_errors(ow, c.T), taperr.tap_errors(od, c.T)
    print("taps: e_k whole " + " ".join(f"{x * 1e12:+.3f}" for x in ew) + " ps")
    print("taps: e_k deck  " + " ".join(f"{x * 1e12:+.3f}" for x in ed) + " ps")
    print(f"taps: largest offset difference {np.max(np.abs(od - ow)) * 1e12:.3f} ps")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pohtap.taps", description=__doc__.splitlines()[0])
    ap.add_argument("--compare", action="store_true", help="the deck against the whole level, no mismatch")
    args = ap.parse_args(argv)
    c = delay_line.at_fin(loop.Corner(), FIN)
    try:
        return compare(c) if args.compare else bench(c)
    except (runner.RunError, fit.FitError, DeckError) as exc:
        print(f"taps: simulation failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    except (delay_line.NotMeasured, SearchFailed, taperr.TapError) as exc:
        print(f"taps: not measured at {c.name}: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    # run the module's own copy (pohtap.taps), the one pohtap.delay_line imports, so that one set of
    # exceptions is raised and caught
    from pohtap import taps as _taps
    sys.exit(_taps.main())
