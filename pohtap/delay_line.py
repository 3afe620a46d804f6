"""The delay-line bench: the line's tuning on its product loads, its deterministic tap error and power.

    python3 -m pohtap.delay_line            (signoff's `delay_line` bench; every leaf in its `cell`)
    python3 -m pohtap.delay_line --tuning   the same and TUNING_INNER more points in every band (make tuning)

Everything runs at this corner in its own folder ($SIGNOFF_DIR), sharing nothing with another bench, at
most fit.WORKERS ngspice runs at a time, each with one thread:
1. compliance: the pump's up and down currents over vctrl, its reference from the bias cell's own ibn
   (pohtap.fit.sim_pump); the compliance range is where both stay within 10% of their mid-range values
   (fit.compliance). Its ends are printed (compliance_lo_v, compliance_hi_v).
2. the line on its product loads: each point is the taps bench's deck without mismatch
   (pohtap.taps.tap_deck: the receiver, the line and its tap buffers, the bias, and every load the product
   puts on the taps, from spice/dll.spice, spice/rotator.spice and spice/pohtap.spice, the rotator at
   pohtap.loop.POSITION), held open: vctrl from an ideal source, no pump, the detector armed before P0's
   first edge (its inputs then load P0 and P8 as in lock). Its tap offsets agree with the whole pohtap
   level's within 0.06 ps (python3 -m pohtap.taps --compare; pohtap/taps.py says where run). A point starts
   from its operating point (the rotator's supply rises in the first 300 ps) and runs a count of input
   cycles at T/200; each P0 edge is followed through the taps (pohtap.taperr), and D = t(P8) - t(P0) is
   read at its settled value, the final value of its edges' geometric settling from the static start
   (pohtap.taps.measure_point), shown by the last edge lying within taperr.SETTLED_PS of it.
   - at 2.5 GHz, each band at both compliance ends: the tuning ends d_b<k>_fast_ps, d_b<k>_slow_ps;
     which end is fast is read from these (every band must agree). Band 0 first at both ends, then each
     end's bands 1..7 in order on a worker of its own: once a band at an end had to run again long
     (LONG_CYCLES), the bands after it there start long (_ends_at), and so does delay_max where the slow
     end's did;
   - KD of every band over the compliance range, the chord -(D_slow - D_fast) / (V_slow - V_fast) of
     its two ends (kd_b<k>_chord_ps_per_v); in the band that holds T, the local KD = -dD/dvctrl at
     mid-compliance +- KD_DV (kd_lock_band_ps_per_v), from the difference of two runs started alike
     (their start-up tails cancel; shown settled by its last two edges agreeing within KD_SETTLED);
   - delay_min_ps: 3.0 GHz, band 0, the fast end; delay_max_ps: 2.0 GHz, band 7, the slow end;
   - band_overlap_pct: the least over adjacent bands i, i+1 of 100 (Dmax(i) - Dmin(i+1)) / Dmin(i+1), at
     2.5 GHz, Dmax the slow end and Dmin the fast end;
   - with --tuning, TUNING_INNER points evenly inside the compliance range in every band besides its ends.
3. lock point: at 2.5 GHz, the band that holds T between the compliance ends (of two, the one whose
   lock point lies nearer mid-range), vctrl searched until D = T within LOCK_TOL_PS (pohtap.taps.search: a
   reference run, then short runs read against it). There:
   - every tap's deterministic error e_k = t(Pk) - t(P0) - k T/8 (tap_e<k>_ps) and the worst
     (tap_error_det_ps; design review F8, G1, G2: a design figure against 0.3 ps); a run of its own at the
     lock point (POWER_RUN_CYCLES, its own settling fit) reads the same point again, and the log gives the
     two readings' largest difference;
   - the line's power (line_power_uw): in this deck the line, its dummy stages and its tap buffers have a
     supply of their own (vdd_line); vdd times its mean current over that run's last POWER_CYCLES whole
     cycles (design review F9 budgets them within 400 uW). The rest of the deck's DLL supply (receiver,
     bias, detector, samplers and the dummies; no pump, no divider) is given in the log;
   - the line alone at the same band and vctrl (spice/vcdl.spice with the receiver and the bias, every tap
     on its wire only): its e_k against its own D (tap_error_det_line_ps), the share of the line's own
     switching (its bias ripple) in tap_error_det_ps, the rest being the loads'.
Every tuning point (corner, fin, band, vctrl, D) goes to tuning.csv in the run's folder, which
`python3 -m pohtap.plots tuning` draws. A figure is printed only when measured: a row or a design figure
that cannot be measured here (the line carries no edge at the point: it eats the pulses) is said in the log
and on stderr, and signoff, finding no value for that row, fails it while it reads the others. The bench
exits non-zero when a simulation fails. Units: SI unless a name says ps, uW.

Cost: the log's last line gives the bench's minutes and CPU-minutes (this process and its ngspice runs):
11.9 at ss on 1428e5e, 26 runs of the taps deck (`signoff sim signoff/pohtap.toml delay_line --corner ss -j 1`;
14.9 and 34 runs on ae9522e, whose figures it prints unchanged).
"""
from __future__ import annotations

import argparse
import copy
import csv
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import edges, fit, loop, measure, runner, taperr

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

FIN_BANDS = 2.5e9          # tuning ends, KD and the lock point (specification: band_overlap at 2.5 GHz)
FIN_MIN = 3.0e9            # delay_min: fastest band at the fast end
FIN_MAX = 2.0e9            # delay_max: slowest band at the slow end
BAND_FAST, BAND_SLOW = 0, 7
END_CYCLES = 8             # cycles of a tuning point: P0 edges 2..6 pass P8 for D up to 1.1 T at 2.5 GHz
                           # (edges 2..5 up to 1.6 T). Measured on this deck at tt, band 2, 0.35 V: D
                           # settles from 419.20 (edge 1) through 424.47 (3) and 425.11 (6) to 425.17 ps
                           # (edge 12); the settling fit over edges 2..6 reads 425.14 ps
SLOW_CYCLES = 10           # cycles of a point at the slow end: edges 3..8 pass P8 for D up to 1.6 T; where
                           # D nears 2 T the line eats the first pulses (tt, 2.5 GHz, 0.198 V: band 4 lost
                           # edge 0, band 6 edge 2, band 7 every one) and the edges after the last lost one
                           # are read
LONG_CYCLES = 14           # a slow end whose edges did not show it settled runs again this long (tt, 2.5 GHz,
                           # 0.198 V: band 6, D 780 ps, lost edges 0 and 2 of ten cycles and read 3..7)
KD_CYCLES = 6              # cycles of a KD run: edges 1..4 for D up to 1.6 T. Their start-up tails differ
                           # (tt, band 3, 0.352 and 0.382 V: KD 641, 647, 662 ps/V on edges 1..3), so
                           # five cycles left the last two 2.4% apart
KD_DV = 0.015              # V, the KD runs at mid-compliance +- this
KD_SETTLED = 0.02          # the last two edges' KD agree within this fraction
LOCK_TOL_PS = 0.1          # D = T within this (specification, row tap_error)
POWER_RUN_CYCLES = 8       # cycles of the run at the lock point that reads the line's power
POWER_CYCLES = 4           # whole input cycles at that run's end over which the power is read
LINE_ALONE_CYCLES = 8      # cycles of the line alone at the lock point (edges 2..6 for the settling fit)
TUNING_INNER = 3           # inner points of every band in the tuning mode: with its two ends, five a band
TAP_VECTORS = ["v(p0)"] + [f"v(xtop.p{k})" for k in range(1, 8)] + ["v(p8)"]


ROWS = {"delay_min", "delay_max", "band_overlap"}   # the specification's rows this bench prints


class NotMeasured(RuntimeError):
    """A figure this run could not measure."""


class NoEdge(NotMeasured):
    """No edge passed the line: it cannot carry the input at this point."""


def at_fin(c: loop.Corner, fin: float) -> loop.Corner:
    """This corner at another input frequency (its period and T/200 step)."""
    cf = copy.copy(c)
    cf.fin = float(fin)
    cf.T = 1.0 / cf.fin
    cf.step = cf.T / loop.STEPS_PER_CYCLE
    return cf


# ------------------------------------------------------------------------------------------------
# pure functions (tested in tests/test_delay_line.py)

def fast_end(ends: dict[int, tuple[float, float]]) -> str:
    """Which compliance end makes the line fast, from D at (low end, high end) of each band: "hi"
    where D is shorter at the high end in every band read, "lo" where at the low end in every one.
    NotMeasured if no band was read at both ends or the bands disagree."""
    signs = {b: np.sign(dhi - dlo) for b, (dlo, dhi) in ends.items()
             if np.isfinite(dlo) and np.isfinite(dhi)}
    if not signs:
        raise NotMeasured("no band was read at both compliance ends: which end is fast is unknown")
    if all(s < 0 for s in signs.values()):
        return "hi"
    if all(s > 0 for s in signs.values()):
        return "lo"
    raise NotMeasured("the bands disagree on which compliance end is fast: "
                      + ", ".join(f"band {b}: D {'falls' if s < 0 else 'rises'} with vctrl"
                                  for b, s in sorted(signs.items())))


def overlaps(dfast, dslow) -> tuple[float, int, list[float]]:
    """Band overlap (specification): for adjacent bands i (faster) and i+1, 100 (Dmax(i) -
    Dmin(i+1)) / Dmin(i+1), Dmax = the slow end, Dmin = the fast end. Returns (least, its i, every
    pair's, NaN where only bounded). A slow end the line cannot carry fin at (NaN: it eats the pulses
    near D = 2 T) is bounded from below by the slow end of the nearest faster band read (at one
    control voltage a slower band adds capacitance, so its D is longer; the ends read must show it,
    growing with the band); such a pair's overlap is at least the bound's, and the least is known
    when every bound lies above the least of the pairs read. NotMeasured otherwise, or where a fast
    end a pair needs is missing, or for fewer than two bands."""
    dfast, dslow = np.asarray(dfast, dtype=float), np.asarray(dslow, dtype=float)
    if dfast.shape != dslow.shape or dfast.ndim != 1 or dfast.size < 2:
        raise NotMeasured("band overlap needs the two ends of two bands at least")
    for name, d in (("fast", dfast), ("slow", dslow)):
        read = d[np.isfinite(d)]
        if np.any(np.diff(read) <= 0):
            raise NotMeasured(f"the {name} ends do not grow with the band: {np.round(d * 1e12, 2).tolist()} ps")
    pct, bound = [], []
    for i in range(dfast.size - 1):
        if not np.isfinite(dfast[i + 1]) or dfast[i + 1] <= 0:
            raise NotMeasured(f"bands {i} and {i + 1}: band {i + 1}'s fast end was not measured")
        if np.isfinite(dslow[i]):
            pct.append(100.0 * (dslow[i] - dfast[i + 1]) / dfast[i + 1])
            continue
        pct.append(np.nan)
        below = dslow[:i][np.isfinite(dslow[:i])]
        if below.size == 0:
            raise NotMeasured(f"bands {i} and {i + 1}: band {i}'s slow end was not measured and no faster "
                              "band's bounds it")
        bound.append((i, 100.0 * (below[-1] - dfast[i + 1]) / dfast[i + 1]))
    if np.all(np.isnan(pct)):
        raise NotMeasured("no pair of bands was read at both ends it needs")
    i = int(np.nanargmin(pct))
    for j, lb in bound:
        if lb <= pct[i]:
            raise NotMeasured(f"bands {j} and {j + 1}: band {j}'s slow end was not measured, and its bound "
                              f"({lb:.2f}% at least) does not lie above the least pair read ({pct[i]:.2f}%)")
    return float(pct[i]), i, [float(x) for x in pct]


def holding_band(dfast, dslow, T: float, vfast: float, vslow: float) -> tuple[int, float]:
    """The band that holds T between the compliance ends (D(fast end) < T < D(slow end)); of several,
    the one whose lock point (straight line between its ends) lies nearer mid-range. Returns (band,
    that lock point). NotMeasured if none holds T."""
    mid = 0.5 * (vfast + vslow)
    best = None
    for b, (df, ds) in enumerate(zip(dfast, dslow)):
        if np.isfinite(df) and np.isfinite(ds) and df < T < ds:
            v = vfast + (T - df) / (ds - df) * (vslow - vfast)
            if best is None or abs(v - mid) < abs(best[1] - mid):
                best = (b, float(v))
    if best is None:
        raise NotMeasured(f"no band holds T = {T * 1e12:.2f} ps between the compliance ends")
    return best


def kd_pair(lo: tuple[np.ndarray, np.ndarray], hi: tuple[np.ndarray, np.ndarray], dv: float,
            settled: float = KD_SETTLED) -> tuple[float, np.ndarray]:
    """KD = -dD/dvctrl from two runs started alike at v - dv and v + dv: (edge index, D) of each. The
    edges both runs carried from edge 1 on (edge 0 starts static) give (D_lo - D_hi) / (2 dv) edge by
    edge; the last two must agree within `settled` of their value. Returns (KD, KD per edge)."""
    (n0, d0), (n1, d1) = lo, hi
    both = np.intersect1d(np.asarray(n0)[np.asarray(n0) >= 1], np.asarray(n1))
    if both.size < 2:
        raise NotMeasured(f"KD: {both.size} edge(s) carried by both runs, two needed")
    a = np.asarray(d0)[np.isin(n0, both)]
    b = np.asarray(d1)[np.isin(n1, both)]
    kd = (a - b) / (2 * dv)
    if not np.all(np.isfinite(kd)) or kd[-1] == 0:
        raise NotMeasured("KD: the two runs' delays do not differ")
    if abs(kd[-1] - kd[-2]) > settled * abs(kd[-1]):
        raise NotMeasured(f"KD has not settled: {kd[-2] * 1e9:.4f} then {kd[-1] * 1e9:.4f} ps/mV on its last "
                          "two edges")
    return float(kd[-1]), kd


def next_vctrl(points: list[tuple[float, float]], target: float, kd: float) -> float:
    """The next control voltage of the lock-point search from its own runs (vctrl, settled D): the
    straight line through the two nearest the target in D, or from the only one with the slope -kd."""
    if not points:
        raise ValueError("no point to search from")
    pts = sorted(points, key=lambda p: abs(p[1] - target))
    v0, d0 = pts[0]
    if len(pts) >= 2 and pts[1][1] != d0 and pts[1][0] != v0:
        v1, d1 = pts[1]
        return v0 + (target - d0) * (v1 - v0) / (d1 - d0)
    return v0 - (target - d0) / kd


# ------------------------------------------------------------------------------------------------
# the whole product level held open (pohtap.taps --compare checks the bench's deck against it)

def open_deck(c: loop.Corner, band: int, vctrl: float, ncyc: int) -> tuple[str, float]:
    """The pohtap level held open at one tuning point, run ncyc input cycles at T/200."""
    from . import taps
    tstop = ncyc * c.T
    top = loop.top_level(c, band, taps.arm_source(c), "0",
                         "pump off and not forced, the detector armed (the loop held open)")
    body = f"""* pohtap held open: band {band}, vctrl {vctrl:.4f} V from an ideal source, {c.fin / 1e9:g} GHz
{top}Vctrl vctrl 0 {vctrl:.6g}
* rshunt: 10 Gohm from each node to ground, for nodes that only leakage defines at -40 C (as the loop bench)
.option method=trap klu rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    return body, tstop


def run_point(c: loop.Corner, band: int, vctrl: float, ncyc: int, name: str) -> dict:
    """One point of the whole level: the followed edges (index, times[n, 9])."""
    body, tstop = open_deck(c, band, vctrl, ncyc)
    t0 = time.monotonic()
    v = runner.run(runner.build_deck(body), c.folder / name, vectors=TAP_VECTORS, tstop=tstop)
    cost = time.monotonic() - t0
    t = v["time"]
    taps = [edges.crossings(t, v[x], c.vdd / 2) for x in TAP_VECTORS]
    try:
        idx, times = taperr.follow_taps(taps, c.T)
    except taperr.TapError as exc:
        raise NoEdge(f"{name}: {exc}") from exc
    print(f"delay_line: {name}: band {band}, vctrl {vctrl:.4f} V, {c.fin / 1e9:g} GHz: {ncyc} cycles, "
          f"{len(t)} time points, {cost:.0f} s ({cost / ncyc:.1f} s a cycle)", flush=True)
    return {"idx": idx, "times": times, "cost": cost, "tstop": tstop}


def settled_delay(r: dict, name: str) -> tuple[float, np.ndarray]:
    """D = t(P8) - t(P0) of a point at its settled value, and the settled offsets of every tap."""
    info: dict = {}
    try:
        off = taperr.settled_offsets(r["idx"], r["times"], info=info)
    except taperr.TapError as exc:
        raise NotMeasured(f"{name}: {exc}") from exc
    d = info["delays"]
    print(f"delay_line: {name}: D by edge {', '.join(f'{x * 1e12:.2f}' for x in d)} ps (edges "
          f"{info['edges'][0]}..{info['edges'][-1]}); settles by {info['ratio']:.3f} an edge to "
          f"{off[-1] * 1e12:.3f} ps (last edge {info['last_gap'] * 1e12:+.3f} ps from it)", flush=True)
    return float(off[-1]), off


# ------------------------------------------------------------------------------------------------
# the line on its product loads (the taps bench's deck, no mismatch)

def _point(c, flat, band, v, name, ncyc):
    """D at one point of the taps deck, settled (pohtap.taps.measure_point: a point whose edges do not
    show it settled in ncyc cycles runs again for LONG_CYCLES; NoEdge where no edge passes): the whole
    reading (pohtap.taps.Point, whose ncyc says whether it ran again long)."""
    from . import taps
    return taps.measure_point(c, flat, band, v, name, ncyc=ncyc, long=LONG_CYCLES)


def _end(c, flat, band, v, name, ncyc):
    """D of _point."""
    return _point(c, flat, band, v, name, ncyc).d


def _ends_at(c, flat, v, tag, ncyc, bands):
    """D at one compliance end in each of `bands`, in order: a band whose run had to run again for
    LONG_CYCLES (its edges did not show it settled, or too few passed P8) starts the next bands at that end
    at LONG_CYCLES, since slower bands settle no faster there and carry their edges later (`signoff sim
    signoff/pohtap.toml delay_line --corner ss` on ae9522e ran bands 3 to 7 twice, at 8 or 10 cycles and
    again at 14). Returns a list of D or of the reason
    a band was not read (printed), and the cycles the last band started with."""
    out = []
    for b in bands:
        p = _attempt(_point, c, flat, b, v, f"b{b}_{tag}", ncyc)
        out.append(p if isinstance(p, Exception) else p.d)
        if isinstance(p, Exception) or p.ncyc >= LONG_CYCLES:
            ncyc = LONG_CYCLES
    return out, ncyc


def _kd_edges(c, flat, band, v, name):
    from . import taps
    r = taps.run_taps(c, flat, band, v, name, ncyc=KD_CYCLES)
    return r["idx"], r["times"][:, -1] - r["times"][:, 0]


def _lock_job(c, flat, band, vline, kd_runs, vfast, dfast, vslow, dslow, vm, vlo, vhi):
    """The lock search (pohtap.taps.search: a reference run, then short runs read against it), started
    from the cubic through the band's ends and its KD runs (once done), with their KD."""
    from . import taps
    lo, hi = (f.result() for f in kd_runs)
    vstart = start_point(band, vline, vfast, dfast, vslow, dslow, lo, hi, vm, c.T)
    if isinstance(lo, Exception) or isinstance(hi, Exception):
        kd = abs((dslow - dfast) / (vslow - vfast))
    else:
        kd = kd_pair(lo, hi, KD_DV)[0]
    print(f"delay_line: lock search in band {band} from {vstart:.5f} V (KD {kd * 1e9:.4f} ps/mV)", flush=True)
    try:
        p, pts, _ = taps.search(c, flat, band, vstart, kd, vlo, vhi, "lock")
    except taps.SearchFailed as exc:
        raise NotMeasured(f"lock point: {exc}") from exc
    return p, pts


def _attempt(f, *args):
    """A job that may fail to measure: its result, or the reason it failed (printed)."""
    from . import taps
    try:
        return f(*args)
    except (NotMeasured, taperr.TapError, fit.FitError, taps.SearchFailed) as exc:
        print(f"delay_line: not measured: {exc}", flush=True)
        return exc


def start_point(band, vline, vfast, dfast, vslow, dslow, kdlo, kdhi, vm, T) -> float:
    """The lock search's first vctrl: the cubic through the band's two ends and its two KD runs' last
    edges (not settled, within a fraction of a picosecond), solved for D = T; the straight line
    between the ends (vline) where the KD runs are missing or the cubic does not cross T."""
    if isinstance(kdlo, Exception) or isinstance(kdhi, Exception):
        return vline
    v = [vfast, vslow, vm - KD_DV, vm + KD_DV]
    d = [dfast, dslow, kdlo[1][-1], kdhi[1][-1]]
    order = np.argsort(v)
    a = fit.line_poly(np.array(v)[order], np.array(d)[order] * 1e12, vm)
    x = fit.lock_point(a, vm, T * 1e12, vfast, vslow)
    return vline if x is None else float(x)


def supply_uw(t, i, vdd: float, T: float, tstop: float, ncyc: int = POWER_CYCLES) -> float:
    """vdd times the mean current drawn from a supply source (ngspice's branch current is negative when
    the source delivers) over the run's last ncyc whole input cycles (cycles start at T/4, the input's
    edge), in uW. NotMeasured where the run holds fewer whole cycles or the source delivers nothing."""
    t1 = T / 4 + np.floor((tstop - T / 4) / T) * T
    t0 = t1 - ncyc * T
    if t0 < 0:
        raise NotMeasured(f"power: the run holds fewer than {ncyc} whole cycles")
    try:
        return float(1e3 * measure.power_mw(np.asarray(t), {"s": np.asarray(i)}, vdd, t0, t1))
    except ValueError as exc:
        raise NotMeasured(f"power: {exc}") from exc


def line_alone(c: loop.Corner, band: int, vctrl: float, name: str = "line_alone") -> np.ndarray:
    """The line alone at one point: the receiver, the bias and spice/vcdl.spice, every tap on its wire only
    (the line level's own), LINE_ALONE_CYCLES cycles; its settled tap offsets. What the line's own
    switching (its bias ripple) leaves in the tap error, against which the loads' share is read."""
    bits = " ".join("vdd" if (band >> k) & 1 else "0" for k in range(3))
    tstop = LINE_ALONE_CYCLES * c.T
    body = f"""* the line alone: band {band}, vctrl {vctrl:.6f} V, every tap on its wire only
.include {SPICE / 'vcdl.spice'}
Vdd vdd 0 {{vdd}}
{loop._input_sources(c)}Vctrl vctrl 0 {vctrl:.6g}
xb vctrl ibn vbn vbp vdd 0 bias
xrx ckp ckn ck vdd 0 rx
xl ck vbn vbp {bits} p0 p1 p2 p3 p4 p5 p6 p7 p8 vdd 0 vcdl
Cw_ck ck 0 {{cwire}}
Cw_ibn ibn 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
.option method=trap klu rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    vecs = [f"v(p{k})" for k in range(taperr.NTAPS)]
    v = runner.run(runner.build_deck(body), c.folder / name, vectors=vecs, tstop=tstop)
    taps = [edges.crossings(v["time"], v[x], c.vdd / 2) for x in vecs]
    try:
        idx, times = taperr.follow_taps(taps, c.T)
    except taperr.TapError as exc:
        raise NoEdge(f"{name}: {exc}") from exc
    return settled_delay({"idx": idx, "times": times}, name)[1]


def _commit() -> str:
    try:
        out = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                             capture_output=True, text=True)
        return out.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def write_csv(c: loop.Corner, rows: list[tuple]) -> Path:
    """tuning.csv in the run's folder: one settled tuning point a row."""
    path = c.folder / "tuning.csv"
    with path.open("w", newline="") as fh:
        when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
        fh.write(f"# delay_line bench, corner {c.name}, tree {_commit()}, {when}\n")
        w = csv.writer(fh)
        w.writerow(["corner", "fin_hz", "band", "vctrl_v", "d_ps", "point"])
        for fin, band, v, d, what in rows:
            w.writerow([c.name, f"{fin:.6g}", band, f"{v:.5f}", f"{d * 1e12:.3f}", what])
    return path


def inner_points(vfast: float, vslow: float, n: int = TUNING_INNER) -> list[float]:
    """n control voltages evenly inside the compliance range (its ends excluded), fast end first."""
    if n < 1:
        raise ValueError("at least one inner point")
    return [float(vfast + (vslow - vfast) * (j + 1) / (n + 1)) for j in range(n)]


# ------------------------------------------------------------------------------------------------
# the bench

def bench(c: loop.Corner, tuning: bool = False) -> int:
    from . import taps
    start = time.monotonic()
    missing = []
    rows: list[tuple] = []
    lib = taps.load_library()
    flat, loads = taps.build(lib)
    print(f"delay_line: the line on its product loads: the taps bench's deck (pohtap.taps.tap_deck, no "
          f"mismatch), {len(flat.devices)} transistors; tap-buffer inputs from the rotator's level "
          f"{loads['buffers']}; selector inputs passed {loads['passed']}", flush=True)
    pump = fit.sim_pump(c)
    vcl, vch = fit.compliance(pump["v"], pump["iup"], pump["idn"])
    print(f"compliance_lo_v = {vcl:.4f}")
    print(f"compliance_hi_v = {vch:.4f}")
    c25 = at_fin(c, FIN_BANDS)
    vm = 0.5 * (vcl + vch)
    # band 0 at both ends (as long as a slow end) tells which end is fast; the other slow ends then run
    # longer than the fast ones (their edges take up to 2 T to pass, and the line eats the first pulses)
    first = fit.parallel([(_attempt, (_point, c25, flat, 0, v, f"b0_{s}", SLOW_CYCLES))
                          for v, s in ((vcl, "lo"), (vch, "hi"))])
    d0 = dict(zip(("lo", "hi"), (x if isinstance(x, Exception) else x.d for x in first)))
    side = fast_end({0: tuple(np.nan if isinstance(x, Exception) else x for x in (d0["lo"], d0["hi"]))})
    vfast, vslow = (vch, vcl) if side == "hi" else (vcl, vch)
    sf, ss = ("hi", "lo") if side == "hi" else ("lo", "hi")
    print(f"delay_line: the line is fast at the compliance range's {'high' if side == 'hi' else 'low'} end "
          f"({vfast:.4f} V) in band 0")
    # each end's bands 1..7 in order, one worker an end, a band starting long where the one before it at
    # that end (band 0 included) had to run again long
    long0 = {s: not isinstance(x, Exception) and x.ncyc >= LONG_CYCLES for s, x in zip(("lo", "hi"), first)}
    (res_f, _), (res_s, slow_cyc) = fit.parallel([
        (_ends_at, (c25, flat, vfast, sf, LONG_CYCLES if long0[sf] else END_CYCLES, range(1, 8))),
        (_ends_at, (c25, flat, vslow, ss, LONG_CYCLES if long0[ss] else SLOW_CYCLES, range(1, 8)))])
    dfast = np.array([d0[sf]] + res_f, dtype=object)
    dslow = np.array([d0[ss]] + res_s, dtype=object)
    dfast = np.array([np.nan if isinstance(x, Exception) else x for x in dfast], dtype=float)
    dslow = np.array([np.nan if isinstance(x, Exception) else x for x in dslow], dtype=float)
    fast_end({b: ((dslow[b], dfast[b]) if side == "hi" else (dfast[b], dslow[b])) for b in range(8)})
    print("delay_line: every band read at both ends agrees")
    for b in range(8):
        for end, d, v in (("fast", dfast[b], vfast), ("slow", dslow[b], vslow)):
            if np.isfinite(d):
                print(f"d_b{b}_{end}_ps = {d * 1e12:.3f}")
                rows.append((FIN_BANDS, b, v, d, f"{end}_end"))
    try:
        least, i, pct = overlaps(dfast, dslow)
        print("delay_line: overlaps " + ", ".join(f"b{j}/b{j + 1} " + (f"{p:.2f}%" if np.isfinite(p) else
                                                  "above the least (bounded)") for j, p in enumerate(pct)))
        print(f"band_overlap_pct = {least:.3f}")
    except NotMeasured as exc:
        print(f"delay_line: band_overlap not measured: {exc}")
        missing.append("band_overlap")
    # every band's KD over the compliance range, from its two ends (a chord; the loop's gain is the local
    # KD at the lock point, which the holding band's two runs give)
    for b in range(8):
        if np.isfinite(dfast[b]) and np.isfinite(dslow[b]):
            print(f"kd_b{b}_chord_ps_per_v = {-(dslow[b] - dfast[b]) / (vslow - vfast) * 1e12:.1f}")
        else:
            print(f"delay_line: KD chord of band {b} not measured (an end passes no edge)")
    try:
        band, vline = holding_band(dfast, dslow, c25.T, vfast, vslow)
        print(f"delay_line: band {band} holds T = {c25.T * 1e12:.2f} ps")
    except NotMeasured as exc:
        band, vline = None, None
        print(f"delay_line: no lock point: {exc}")
    inner = inner_points(vfast, vslow) if tuning else []
    with ThreadPoolExecutor(max_workers=fit.WORKERS) as pool:
        kdf, lock = None, None
        if band is not None:
            kdf = [pool.submit(_attempt, _kd_edges, c25, flat, band, vm + s * KD_DV, f"b{band}_kd{n}")
                   for s, n in ((-1, "lo"), (1, "hi"))]
            lock = pool.submit(_attempt, _lock_job, c25, flat, band, vline, kdf, vfast, dfast[band], vslow,
                               dslow[band], vm, min(vcl, vch), max(vcl, vch))
        dmin = pool.submit(_attempt, _end, at_fin(c, FIN_MIN), flat, BAND_FAST, vfast, "delay_min", END_CYCLES)
        # delay_max starts long where the slow end's bands ran long at 2.5 GHz (its cycles are longer, its
        # edges later still)
        dmax = pool.submit(_attempt, _end, at_fin(c, FIN_MAX), flat, BAND_SLOW, vslow, "delay_max", slow_cyc)
        tune = {(b, v): pool.submit(_attempt, _end, c25, flat, b, v, f"tune_b{b}_{j}", END_CYCLES)
                for b in range(8) for j, v in enumerate(inner)}
        for name, fut, fin, b, v in (("delay_min", dmin, FIN_MIN, BAND_FAST, vfast),
                                     ("delay_max", dmax, FIN_MAX, BAND_SLOW, vslow)):
            val = fut.result()
            if isinstance(val, Exception):
                missing.append(name)
            else:
                print(f"{name}_ps = {val * 1e12:.3f}")
                rows.append((fin, b, v, val, name))
        if kdf is not None:
            a, z = (f.result() for f in kdf)
            try:
                if isinstance(a, Exception) or isinstance(z, Exception):
                    raise NotMeasured("a KD run failed")
                k, _ = kd_pair(a, z, KD_DV)        # the run at the lower voltage first: KD = -dD/dvctrl
                print(f"kd_lock_band_ps_per_v = {k * 1e12:.1f}")
            except NotMeasured as exc:
                print(f"delay_line: KD of band {band} at mid-compliance not measured: {exc}")
                missing.append(f"KD of band {band}")
        out = lock.result() if lock is not None else NotMeasured("no band holds T")
        for (b, v), fut in tune.items():
            val = fut.result()
            if not isinstance(val, Exception):
                rows.append((FIN_BANDS, b, v, val, "inner"))
    if not isinstance(out, Exception):
        p, pts = out
        v, d, off = p.v, p.d, p.off
        rows.append((FIN_BANDS, band, v, d, "lock"))
        e = taperr.tap_errors(off, c25.T)
        for k, x in enumerate(e, start=1):
            print(f"tap_e{k}_ps = {x * 1e12:+.4f}")
        pk, kk = taperr.peak(e)
        print(f"delay_line: lock point band {band}, vctrl {v:.5f} V, D = {d * 1e12:.3f} ps after {len(pts)} "
              f"runs; worst tap P{kk}")
        print(f"tap_error_det_ps = {pk * 1e12:.4f}")
        try:
            pr = taps.run_taps(c25, flat, band, v, "lock_power", ncyc=POWER_RUN_CYCLES, supplies=True)
            run = pr["v"]
            # the same point read by its own settling fit: a check of the search's reading
            try:
                dp, op = settled_delay(pr, "lock_power")
                ep = taperr.tap_errors(op * c25.T / dp, c25.T)
                print(f"delay_line: the lock point read by a run of its own ({POWER_RUN_CYCLES} cycles, its own "
                      f"settling fit): D = {dp * 1e12:.3f} ps; e_k scaled to D = T "
                      + " ".join(f"{x * 1e12:+.3f}" for x in ep) + f" ps, at most {np.max(np.abs(ep - e)) * 1e12:.3f} "
                      "ps from the search's reading")
            except NotMeasured as exc:
                print(f"delay_line: the lock point's own run not read: {exc}")
            pl = supply_uw(run["time"], run["i(vdd_line)"], c.vdd, c25.T, pr["tstop"])
            po = supply_uw(run["time"], run["i(vdd)"], c.vdd, c25.T, pr["tstop"])
            print(f"delay_line: power at the lock point over the last {POWER_CYCLES} of {POWER_RUN_CYCLES} "
                  f"cycles: the line (its stages, dummy stages and tap buffers) {pl:.1f} uW; the rest of the "
                  f"DLL in this deck (receiver, bias, detector, samplers, their dummies; no pump, no divider) "
                  f"{po:.1f} uW")
            print(f"line_power_uw = {pl:.2f}")
        except (NotMeasured, runner.RunError) as exc:
            print(f"delay_line: line power not measured: {exc}")
            missing.append("line power")
        try:
            ol = line_alone(c25, band, v)
            el = ol[1:taperr.NTAPS - 1] - np.arange(1, taperr.NTAPS - 1) * ol[-1] / 8
            pkl, kl = taperr.peak(el)
            print("delay_line: the line alone at the same point (every tap on its wire only), e_k against its "
                  f"own D = {ol[-1] * 1e12:.3f} ps: " + " ".join(f"{x * 1e12:+.3f}" for x in el) + " ps")
            print(f"tap_error_det_line_ps = {pkl * 1e12:.4f}")
        except (NotMeasured, taperr.TapError) as exc:
            print(f"delay_line: the line alone not measured: {exc}")
            missing.append("the line alone")
    else:
        missing.append("tap error and power at the lock point")
    path = write_csv(c, rows)
    print(f"delay_line: tuning points in {path}; bench time {taps.cost(start)}")
    if missing:
        rows_missing = sorted(set(missing) & ROWS)
        print(f"delay_line: not measured at {c.name}: {', '.join(missing)}"
              + (f" (the rows {', '.join(rows_missing)} have no value here)" if rows_missing else ""),
              file=sys.stderr)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m pohtap.delay_line", description=__doc__.splitlines()[0])
    ap.add_argument("--tuning", action="store_true",
                    help=f"also {TUNING_INNER} inner points in every band, for the tuning plot (make tuning)")
    args = ap.parse_args(argv)
    c = loop.Corner()
    try:
        return bench(c, args.tuning)
    except (runner.RunError, fit.FitError) as exc:
        print(f"delay_line: simulation failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    except NotMeasured as exc:
        print(f"delay_line: not measured at {c.name}: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    # run the module's own copy (pohtap.delay_line), whose exceptions pohtap.taps raises and knows
    from pohtap import delay_line as _dl
    sys.exit(_dl.main())
