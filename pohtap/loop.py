"""The loop bench: the whole transistor deck of pohtap, started near its lock point, run to lock.

    python3 -m pohtap.loop loop          (signoff's `loop` bench; every leaf in its `cell`)

Steps, all in this corner's own folder ($SIGNOFF_DIR) and from this run's own simulations (no bench reads
another's results: design review H5):
1. the fit's first part (pohtap.fit.fit_lines, two ngspice runs at a time): the pump's forced points and
   compliance, and the line (receiver, bias, line; loop open) at the forced ends of the bands the logic's
   bisection visits and their neighbours. The band kept is the architecture's: a band whose fast end is
   below T and slow end above it, and of two such neighbours the one whose lock point (interpolated
   between the forced ends) lies nearer mid-range (pohtap.fit.loop_band). That band's D(vctrl) is the
   fit's cubic through four even points;
2. preset: the control voltage at which the cubic gives the open line's delay T + PRESET_PS: the whole
   deck then starts within about a picosecond of its lock point and settles from there (acquisition from
   the forced end is the model's part: the architecture's section Model);
3. on one thread, the whole deck (spice/pohtap.spice: DLL and one rotator with its lane load), logic
   settings held by ideal sources, started from its operating point with vctrl held at the preset there:
   the bias and the pump start where they run, the detector is held reset (arm low) while the pump is on
   and idles into its dummy branch, and the rotator's supply rises in the first 300 ps (with the rotator
   powered the solver finds no operating point); the detector is armed between reference edges after
   ARM_CYCLES; the rotator is held at a fixed position; the logic's word synchronisers and lock detector
   run through d_cosim;
   on the other, one run at a time: the fit's second part (detector and pump through loaded taps, DTC,
   sampler: pohtap.fit.fit_blocks), the DLL's step run (every tap with the product's load) and the
   fitted model's step response (pohtap.model.run_step), for the model_agreement row;
4. the specification's measurements over the last 128 cycles (pohtap.measure): lock is shown when
   e(n) = t(P8, n) - t(P0, n+1) stays within 4 ps for all of them and the means of e over the window's
   first and last 32 cycles differ by at most 0.25 ps; the bench prints both means, and only in lock
   static_phase_error_ps, dj_pp_ps and (at tt) power_mw. A run that never locks says so and prints none.
The log gives each part's wall time and CPU-minutes.

band_search and preset_point (the same band rule and preset, run on the transistor line) serve the
rotator bench.
"""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corner, edges, fit, measure, model, runner
# The run's corner, its input and the quick line decks live in pohtap.corner (the fit uses them too); the
# names below are also what pohtap.delay_line, pohtap.taps and pohtap.rotator read from this module.
from .corner import STEPS_PER_CYCLE, Corner, forced_points, line_delays
from .corner import bits as _bits
from .corner import input_edge
from .corner import input_sources as _input_sources
from .corner import walk_delay as _walk_delay

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# Run lengths by count (cycles and steps), not by seconds.
LOCK_CYCLES = measure.LOCK_CYCLES
ARM_CYCLES = 3                 # cycles of the whole deck before the detector is armed: the line, started
                               # static, passes its first edges (they run 9 to 3 ps fast for three cycles)
SETTLE_CYCLES = 16             # after arming, before the window. The line's first edges and the preset leave
                               # e 0.5 to 0.8 ps off where it settles, decaying by 0.57 every 8 cycles (g about
                               # 0.07 at ss_cold); with a preset of T + 1.0 ps and 10 cycles the window's two
                               # means read +0.664 / +0.426 ps at ss_cold (0.238 ps apart, and the tail in
                               # dj_pp), so 16 cycles with a preset nearer the corners' static errors
                               # (doc/failures.md, cost of the loop bench)
PRESET_PS = 0.7                # the open line's delay at the preset: T plus this. The whole deck then starts
                               # with e about 0.9 ps (the line's first edges add about 0.2 ps) and settles to its
                               # static phase error, 0.43 to 1.34 ps over the corners in the sign-off run named
                               # in README.md: a correction of either sign, at most about 0.5 ps
PRESET_TOL_PS = 0.2            # regula falsi ends when the open line is this close to its target
PRESET_RUNS = 4                # or after this many tuning runs
STEP_SETTLE_CYCLES = 40        # step run: cycles after arming before the pattern is read. The DLL deck starts
                               # 1 to 2 ps from its lock point with a time constant of 12 to 16 cycles; after
                               # 90 settling cycles the two halves of the pattern's span read +0.398 / +0.398 ps
                               # (tt) and +1.297 / +1.296 ps (ss), so 40 leave about 0.1 ps of drift against a
                               # response of about g x 20 ps = 1 to 1.3 ps, and the run is 179 cycles, not 229
STEP_STEPS_PER_CYCLE = 400     # the step run's largest time step, T/400 (1 ps at 2.5 GHz). At T/200 the DLL
                               # deck's response read its tail too fast once every tap carried its product
                               # load (tt: tau 9.9 cycles, g 0.107, where T/400 reads 11.3 cycles, 0.095, and
                               # T/800 11.2 cycles, 0.094); the detector's charge a cycle scatters by about
                               # 5 aC (0.1 ps of skew) at a 2 ps step against 0.3 aC at 1 ps
                               # (doc/failures.md, "The step comparison's time step")
POSITION = corner.POSITION     # rotator position held in the loop deck (phase 0, code 16)
TRIM = 32                      # trim word held (mid-range)


def arm_time(c: Corner) -> float:
    """The detector is armed between reference edges, after ARM_CYCLES cycles of the deck."""
    return (ARM_CYCLES + 0.5) * c.T


def band_delays(c: Corner, fp: dict[str, float], band: int) -> tuple[float | None, float | None]:
    """D of the line in one band at V_fast and at V_slow."""
    dfast, dslow = line_delays(c, band, [fp["vf"], fp["vs"]], f"band{band}")
    return dfast, dslow


def band_search(c: Corner, fp: dict[str, float]) -> tuple[int, float, dict]:
    """The architecture's band search, loop open, on the transistor line: binary over the eight bands
    with vctrl forced to each inset end; a band qualifies when its fast end is below T and its slow end
    above it; of two qualifying neighbours, the one whose lock point (interpolated) is nearer mid-range."""
    table: dict[int, tuple] = {}

    def get(b):
        if b not in table:
            table[b] = band_delays(c, fp, b)
        return table[b]

    def qualifies(b):
        dfast, dslow = get(b)
        return dfast is not None and dslow is not None and dfast < c.T < dslow

    lo, hi, found = 0, 7, None
    while lo <= hi:
        b = (lo + hi) // 2
        dfast, dslow = get(b)
        if qualifies(b):
            found = b
            break
        if dfast is None or dfast >= c.T:
            hi = b - 1          # even its fast end is too slow (or unreadable): a faster band
        else:
            lo = b + 1          # even its slow end is too fast: a slower band
    if found is None:
        raise runner.RunError("no band brackets T between its forced points: the line does not cover fin here")
    mid = 0.5 * (fp["vf"] + fp["vs"])
    best = None
    for b in (found - 1, found, found + 1):
        if 0 <= b <= 7 and qualifies(b):
            dfast, dslow = get(b)
            vlock = fp["vf"] + (c.T - dfast) / (dslow - dfast) * (fp["vs"] - fp["vf"])
            if best is None or abs(vlock - mid) < abs(best[1] - mid):
                best = (b, vlock)
    return best[0], best[1], table


def preset_point(c: Corner, band: int, fp: dict[str, float], dfast: float, dslow: float,
                 measure_at=None) -> tuple[float, float]:
    """The control voltage at which the open line's delay is T + PRESET_PS in the kept band: regula
    falsi (Illinois) between the forced points, whose delays bracket T; at most PRESET_RUNS tuning
    runs, ending once the line is within PRESET_TOL_PS of its target. Returns (vctrl, D there)."""
    target = c.T + PRESET_PS * 1e-12
    measure_at = measure_at or (lambda v, k: line_delays(c, band, [v], f"preset{k}")[0])
    (va, fa), (vb, fb) = (fp["vf"], dfast - target), (fp["vs"], dslow - target)
    best = min(((va, fa), (vb, fb)), key=lambda p: abs(p[1]))
    side = 0
    for k in range(PRESET_RUNS):
        v = vb - fb * (vb - va) / (fb - fa)
        d = measure_at(v, k)
        if d is None:
            raise runner.RunError(f"the line lost its edges at vctrl = {v:.4f} V in band {band}")
        f = d - target
        print(f"loop: preset search: vctrl = {v:.4f} V gives D = {d * 1e12:.2f} ps "
              f"(target {target * 1e12:.2f} ps)")
        if abs(f) < abs(best[1]):
            best = (v, f)
        if abs(f) <= PRESET_TOL_PS * 1e-12:
            break
        if (f > 0) == (fb > 0):         # v replaces b; keep a, and halve its weight if it stays twice
            vb, fb = v, f
            if side == -1:
                fa /= 2
            side = -1
        else:
            va, fa = v, f
            if side == 1:
                fb /= 2
            side = 1
    return best[0], best[1] + target


def top_level(c: Corner, band: int, arm: str, cp_en: str, held: str) -> str:
    """The pohtap level (spice/pohtap.spice) with its supplies and input, and the logic's settings held by
    ideal sources: band, the rotator at POSITION and TRIM, forcing off, the divider out of reset after
    one cycle; arm and cp_en are the sources' values (a pwl or a level), held says how in the deck."""
    T, vdd = c.T, c.vdd
    return f""".include {SPICE / 'pohtap.spice'}
Vdd_dll vdd 0 {{vdd}}
* the rotator's supply rises after the operating point (with it powered the solver finds none)
Vdd_rot vddr 0 pwl(0 0 100p 0 300p {{vdd}})
{_input_sources(c)}* logic settings, held by ideal sources: {held}
Vffast ffast 0 0
Vfslow fslow 0 0
Vfifast fifast 0 0
Vfislow fislow 0 0
Varm arm 0 {arm}
Vcpen cp_en 0 {cp_en}
Vrstb rstb 0 pwl(0 0 {T:.6g} 0 {T + 20e-12:.6g} {vdd})
{_bits('b', band, 3, vdd)}* the rotator at a fixed position and trim
{_bits('pos', POSITION, 8, vdd)}{_bits('t', TRIM, 6, vdd)}Vld ld 0 0
Vdcal dcal 0 0
Vcalen cal_en 0 0
Vchop chop 0 0
xtop ckp ckn arm cp_en ffast fslow fifast fislow b0 b1 b2 rstb pos0 pos1 pos2 pos3 pos4 pos5 pos6
+ pos7 ld t0 t1 t2 t3 t4 t5 dcal cal_en chop p0 p8 vctrl vlo vhi lane calq ckl tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 pq
+ vdd vddr 0 pohtap
"""


def loop_deck(c: Corner, band: int, vpre: float) -> tuple[str, float]:
    """The whole deck, started from its operating point with vctrl held at vpre."""
    T = c.T
    t_arm = arm_time(c)
    ncyc = ARM_CYCLES + SETTLE_CYCLES + LOCK_CYCLES + 2
    tstop = ncyc * T
    vdd = c.vdd
    top = top_level(c, band, f"pwl(0 0 {t_arm:.6g} 0 {t_arm + 20e-12:.6g} {vdd})", f"{vdd}",
                    "pump on, detector armed between reference edges")
    body = f"""* pohtap: the whole transistor deck in lock (loop bench)
{top}* the logic where it acts in this run: the word's synchronisers and the lock detector
* (benches/lockdet_cosim.sv, built by Icarus in this folder), clocked by the divider's ckl
.model mlda adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12)
.model mldd dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
.model mldc d_cosim simulation="ivlng" sim_args=["lockdet"] delay=10e-12
Aldin [ckl rstb arm tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 vlo vhi] [ld_ckl ld_rstb ld_en ld_tq7 ld_tq6 ld_tq5 ld_tq4
+ ld_tq3 ld_tq2 ld_tq1 ld_tq0 ld_vlo ld_vhi] mlda
Ald [ld_vhi ld_vlo ld_tq7 ld_tq6 ld_tq5 ld_tq4 ld_tq3 ld_tq2 ld_tq1 ld_tq0 ld_en ld_rstb ld_ckl]
+ [ld_c4 ld_c3 ld_c2 ld_c1 ld_c0 ld_harm ld_lost ld_lock ld_inwin] mldc
Aldo [ld_c4 ld_c3 ld_c2 ld_c1 ld_c0 ld_lock ld_inwin] [ldc4 ldc3 ldc2 ldc1 ldc0 ldlock ldinwin] mldd
* the preset: held while the operating point is found, then free on the loop capacitor
.ic v(vctrl)={vpre:.6g}
* rshunt: 10 Gohm from each node to ground (70 pA at vdd), for nodes that only leakage defines at -40 C
.option method=trap klu rshunt=1e10
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    return body, tstop


def step_deck(c: Corner, band: int, vpre: float) -> tuple[str, float, int]:
    """The DLL (receiver, line, bias, detector, pump, divider, samplers), every tap with the rotator's and
    the pohtap level's load besides the DLL's own (pohtap.corner.tap_loads: the rotator at POSITION, on
    its own supply rising as in the whole deck), started as the whole deck is, settled STEP_SETTLE_CYCLES
    after arming, then the input's edges from rising edge n_step on moved STEP_PS later; STEP_CYCLES of
    response follow; time step T/STEP_STEPS_PER_CYCLE. Returns (body, tstop, n_step)."""
    T = c.T
    step = T / STEP_STEPS_PER_CYCLE
    t_arm = arm_time(c)
    n_step = ARM_CYCLES + STEP_SETTLE_CYCLES + measure.PATTERN_CYCLES + 1
    ncyc = n_step + measure.STEP_CYCLES + 3
    tstop = ncyc * T
    vdd = c.vdd
    loads = corner.tap_loads({tap: tap for tap in corner.TAPS}, dll=False, position=POSITION, vddr="vddr")
    body = f"""* pohtap: the DLL's response to a {measure.STEP_PS * 1e12:.0f} ps input phase step (loop bench)
.include {SPICE / 'dll.spice'}
{corner.load_includes()}Vdd vdd 0 {{vdd}}
* the rotator's loads on its own supply, rising after the operating point (as in the whole deck)
Vdd_rot vddr 0 pwl(0 0 100p 0 300p {{vdd}})
{_input_sources(c, ncyc + 1, n_step)}* logic settings, held by ideal sources, as in the whole deck
Vffast ffast 0 0
Vfslow fslow 0 0
Vfifast fifast 0 0
Vfislow fislow 0 0
Varm arm 0 pwl(0 0 {t_arm:.6g} 0 {t_arm + 20e-12:.6g} {vdd})
Vcpen cp_en 0 {vdd}
Vrstb rstb 0 pwl(0 0 {T:.6g} 0 {T + 20e-12:.6g} {vdd})
{_bits('b', band, 3, vdd)}xdll ckp ckn arm cp_en ffast fslow fifast fislow b0 b1 b2 rstb p0 p1 p2 p3 p4 p5 p6 p7 p8
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 pq ckl vctrl vlo vhi vbn vbp vdd 0 dll
* the taps' load beyond the DLL level: the rotator's selectors and position registers, the pohtap level's
{chr(10).join(loads.lines)}
.ic v(vctrl)={vpre:.6g}
.option method=trap klu rshunt=1e10
.tran {step:.4g} {tstop:.6g} 0 {step:.4g}
"""
    return body, tstop, n_step


LOCKDET_SOURCES = ["rtl/rstsync.sv", "rtl/sync2.sv", "rtl/wordclass.sv", "rtl/lockdet.sv",
                   "benches/lockdet_cosim.sv"]


def lockdet_dwell(path: Path = ROOT / "rtl" / "lockdet.sv") -> int:
    """rtl/lockdet.sv's DWELL: the words (ckl cycles) in the window before the logic declares lock."""
    m = re.search(r"parameter\s+int\s+unsigned\s+DWELL\s*=\s*(\d+)", path.read_text())
    if not m:
        raise runner.RunError(f"{path} sets no DWELL parameter: the lock detector's dwell is unknown")
    return int(m.group(1))


def build_lockdet(folder: Path) -> Path:
    """The lock detector's fixture for d_cosim, built by Icarus into folder/lockdet."""
    folder.mkdir(parents=True, exist_ok=True)
    srcs = [str(ROOT / s) for s in LOCKDET_SOURCES]
    try:
        proc = subprocess.run(["iverilog", "-g2012", "-s", "lockdet_cosim", "-o", "lockdet", *srcs],
                              cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise runner.RunError("iverilog is not on PATH: the lock detector can't be built") from exc
    if proc.returncode != 0 or not (folder / "lockdet").is_file():
        raise runner.RunError(f"iverilog failed on the lock detector:\n{proc.stdout}{proc.stderr}")
    return folder / "lockdet"


def lock_run(c: Corner, band: int, vpre: float, done: dict | None = None) -> dict:
    """The whole deck to lock: the specification's loop rows from its last 128 cycles. done["lock"]: when
    it ended (time.monotonic)."""
    t0 = time.monotonic()
    body, tstop = loop_deck(c, band, vpre)
    build_lockdet(c.folder / "loop")
    vecs = ["v(ckp)", "v(p0)", "v(p8)", "v(vctrl)", "i(vdd_dll)", "i(vdd_rot)", "v(ldlock)", "v(ldinwin)",
            "v(ldc4)", "v(ldc3)", "v(ldc2)", "v(ldc1)", "v(ldc0)", "v(vlo)", "v(vhi)"]
    v = runner.run(runner.build_deck(body), c.folder / "loop", vectors=vecs, tstop=tstop,
                   progress=f"loop: {c.name}: whole deck")
    if done is not None:
        done["lock"] = time.monotonic()
    return {"v": v, "tstop": tstop, "wall": time.monotonic() - t0}


def step_run(c: Corner, band: int, vpre: float) -> tuple[np.ndarray, dict]:
    """The transistors' response r(n) to the input step (pohtap.measure.step_response)."""
    body, tstop, n_step = step_deck(c, band, vpre)
    v = runner.run(runner.build_deck(body), c.folder / "step", vectors=["v(p0)", "v(p8)", "v(vctrl)"],
                   tstop=tstop, progress=f"loop: {c.name}: step run (DLL)")
    t = v["time"]
    half = c.vdd / 2
    t_p0 = edges.crossings(t, v["v(p0)"], half)
    t_p8 = edges.crossings(t, v["v(p8)"], half)
    t_p8 = t_p8[t_p8 > arm_time(c)]
    info = {}
    r = measure.step_response(t_p8, t_p0, c.fin, input_edge(c, n_step, stepped=True), info=info)
    m0, m1 = info["pre_means"]
    print(f"loop: step run: before the step, means of e over two halves of {measure.PATTERN_CYCLES} "
          f"cycles {m0 * 1e12:+.3f} / {m1 * 1e12:+.3f} ps; the step's own cycle {info['kick'] * 1e12:+.2f} ps")
    np.savez(c.folder / "step_trace.npz", r=r, fin=c.fin, corner=c.name)
    return r, info


def report_lockdet(c: Corner, v: dict, tstop: float):
    """The logic's lock detector as the run ends (its own lock_ok, its dwell count, the word), when its
    count first rose (it reads the word from then on) and the dwell that the run's length allows from
    there: one count a ckl (8 T) to the run's end."""
    last = {k: float(v[f"v({k})"][-1]) for k in ("ldlock", "ldinwin", "ldc4", "ldc3", "ldc2", "ldc1", "ldc0")}
    for k, x in last.items():
        if not (x < 0.1 or x > 0.9):
            raise ValueError(f"the lock detector's output {k} ends at {x:.3f}, neither 0 nor 1")
    count = sum(int(last[f"ldc{k}"] > 0.5) << k for k in range(5))
    inwin = np.asarray(v["v(ldinwin)"]) > 0.5
    t = v["time"]
    first_in = float(t[np.argmax(inwin)]) if inwin.any() else None
    cnt = sum((np.asarray(v[f"v(ldc{k})"]) > 0.5).astype(int) << k for k in range(5))
    up = np.flatnonzero(cnt > 0)
    if up.size:
        t1 = float(t[up[0]])
        allow = 1 + int(np.floor((tstop - t1) / (8 * c.T) + 1e-9))
        reads = (f"its count first rose at {t1 * 1e9:.2f} ns (input cycle {t1 / c.T:.1f}): from there the run "
                 f"allows a dwell of {allow} ckl")
    else:
        reads = "its count never rose"
    # the pump cell's comparators, which the detector reads (vctrl outside the pump's compliance range)
    t_arm = arm_time(c)
    after = np.asarray(v["time"]) >= t_arm
    outside = {k: bool(np.any(np.asarray(v[f"v({k})"])[after] > 0.5 * c.vdd)) for k in ("vlo", "vhi")}
    print(f"loop: the pump's comparators after arming: vlo {'set at times' if outside['vlo'] else 'never set'}, "
          f"vhi {'set at times' if outside['vhi'] else 'never set'} (vctrl ends at "
          f"{float(v['v(vctrl)'][-1]):.4f} V)")
    print(f"loop: logic (lock detector through d_cosim) as the run ends: locked = {int(last['ldlock'] > 0.5)}, "
          f"word in its window = {int(last['ldinwin'] > 0.5)}, dwell count {count} of "
          f"{lockdet_dwell()} ckl (rtl/lockdet.sv); the word first read in its window at "
          + ("never" if first_in is None else f"{first_in * 1e9:.2f} ns") + f"; {reads} "
          f"(run ends {tstop * 1e9:.1f} ns, cycle {tstop / c.T:.0f})")


def report_lock(c: Corner, band: int, vpre: float, res: dict):
    """The loop rows from the lock run (printed only once lock is shown)."""
    v, tstop = res["v"], res["tstop"]
    t = v["time"]
    half = c.vdd / 2
    t_in = edges.crossings(t, v["v(ckp)"], half)
    arm = arm_time(c)
    t_p0 = edges.crossings(t, v["v(p0)"], half)
    t_p8 = edges.crossings(t, v["v(p8)"], half)
    t_p8 = t_p8[t_p8 > arm]          # the loop's edges: the static start before arming is not read
    tp8, e = measure.loop_errors(t_p8, t_p0, c.fin)
    thin = max(1, len(t) // 20000)
    np.savez(c.folder / "loop_trace.npz", t=t[::thin], vctrl=v["v(vctrl)"][::thin], tp8=tp8, e=e,
             fin=c.fin, corner=c.name, band=band, vpre=vpre)
    if len(e):
        print(f"loop: first error after arming {e[0] * 1e12:+.2f} ps")
    m0, m1 = measure.window_means(e)
    print(f"loop: last {LOCK_CYCLES} cycles: |e| at most {np.max(np.abs(e[-LOCK_CYCLES:])) * 1e12:.2f} ps; "
          f"means of e over the first and last {measure.SETTLE_CYCLES} cycles {m0 * 1e12:+.3f} and "
          f"{m1 * 1e12:+.3f} ps")
    report_lockdet(c, v, tstop)
    try:
        spe = measure.static_phase_error_ps(t_p8, t_p0, c.fin)
    except measure.NotLocked as exc:
        print(f"loop: no lock shown at {c.name}; no figure is printed ({exc})")
        return False
    print(f"static_phase_error_ps = {spe:.4f}")
    print(f"dj_pp_ps = {measure.dj_pp_ps(t_p8, t_in, t_p0, c.fin):.4f}")
    t0, t1 = measure.lock_span(t_p8, t_p0, c.fin)
    pw = measure.power_mw(t, {"vdd_dll": v["i(vdd_dll)"], "vdd_rot": v["i(vdd_rot)"]}, c.vdd, t0, t1)
    if c.name == "tt":
        print(f"power_mw = {pw:.4f}")
    else:
        print(f"loop: power at {c.name} (not a row): {pw:.4f} mW")
    for name in ("vdd_dll", "vdd_rot"):
        part = measure.power_mw(t, {name: v[f"i({name})"]}, c.vdd, t0, t1)
        print(f"loop: {name} share {part * 1e3:.1f} uW")
    outside = np.flatnonzero(np.abs(e) > measure.LOCK_LIMIT)
    t_lock = float(tp8[outside[-1] + 1]) if len(outside) else float(tp8[0])
    print(f"loop: inside 4 ps from {t_lock * 1e9:.2f} ns to the end ({tstop * 1e9:.1f} ns)")
    return True


def _minutes(r: dict) -> str:
    return f"{r['wall'] / 60:.2f} minutes wall, {r['sim'] / 60:.2f} CPU-minutes"


def run_loop(c: Corner):
    def log(s):
        print(f"loop: {s}", flush=True)
    start = corner.CpuClock()
    p = fit.fit_lines(c, log, rule="loop")
    if p["logic_band"] is None:
        raise runner.RunError("no band brackets T between its forced points: the line does not cover fin here")
    band, tps = p["band"], c.T * 1e12
    for b in p["bands_run"]:
        df, ds = p["ends"][b]

        def ps(d):
            return "unreadable (pulses lost in the line)" if not np.isfinite(d) else f"{d:.1f} ps"
        log(f"band {b}: D = {ps(df)} at V_fast, {ps(ds)} at V_slow")
    vm, vf, vs = p["line_vm"], p["vfast"], p["vslow"]
    vpre = fit.lock_point(p["line_coef"][band], vm, tps + PRESET_PS, vs, vf)
    if vpre is None:
        raise runner.RunError(f"band {band}'s fitted line does not reach T + {PRESET_PS} ps between the forced points")
    log(f"band {band} kept; preset vctrl = {vpre:.4f} V (the fit's D(vctrl) there: "
        f"{fit.poly_eval(p['line_coef'][band], vpre, vm):.2f} ps, T = {tps:.2f} ps)")
    # The whole deck's lock run on one thread; on the other, one run at a time: the rest of the fit, the
    # DLL's step run, the fitted model's own step response from the same band
    done: dict[str, float] = {}
    side_start = corner.CpuClock()
    with ThreadPoolExecutor(max_workers=2) as pool:
        lock = pool.submit(lock_run, c, band, vpre, done)
        side = pool.submit(step_side, c, band, vpre, p, done)
        r_t, info, r_m, times = side.result()
        res = lock.result()
    parallel_part = side_start.read()
    total = start.read()
    locked = report_lock(c, band, vpre, res)
    report_step(c, r_t, info, p, r_m, locked)
    lines_t = p["time_lines"]
    side_sim = sum(x["sim"] for x in times.values())
    lock_sim = parallel_part["sim"] - side_sim
    log(f"time: the fit's lines (two runs at a time) {_minutes(lines_t)}")
    for name, r in times.items():
        log(f"time: {name} (beside the whole deck) {_minutes(r)}")
    overlap = done.get("lock", 0.0) < done.get("side", 0.0)
    log(f"time: the whole deck {res['wall'] / 60:.2f} minutes wall, {lock_sim / 60:.2f} CPU-minutes"
        + (" (it ended before the parts beside it: their CPU-minutes above hold part of it, and this figure "
           "is short by as much)" if overlap else ""))
    log(f"time: the fit in all {(lines_t['sim'] + times['the fit (detector, DTC, sampler)']['sim']) / 60:.2f} "
        f"CPU-minutes; the bench {total['wall'] / 60:.2f} minutes wall, {total['sim'] / 60:.2f} CPU-minutes of "
        f"simulators, {total['own'] / 60:.2f} of its own Python")


def step_side(c: Corner, band: int, vpre: float, p: dict, done: dict):
    """Beside the whole deck, one run at a time: the rest of the fit (pohtap.fit.fit_blocks) at the band's
    lock point, the transistors' step response, then the fitted model's (pohtap.model.run_step). Returns
    both responses, the step run's info and each part's time."""
    times = {}
    clock = corner.CpuClock()
    fit.fit_blocks(c, p, lambda s: print(f"loop: {s}", flush=True), workers=1)
    times["the fit (detector, DTC, sampler)"] = clock.read()
    clock = corner.CpuClock()
    r_t, info = step_run(c, band, vpre)
    times["the DLL's step run"] = clock.read()
    clock = corner.CpuClock()
    r_m = model.run_step(p, c, band=band)
    times["the model's step run"] = clock.read()
    done["side"] = time.monotonic()
    return r_t, info, r_m, times


def report_step(c: Corner, r_t, info: dict, p: dict, r_m, locked: bool):
    """The model_agreement row: printed when the step run had settled before its step (the means of e
    over the two halves of the pattern's span within 0.25 ps, |e| inside 4 ps) and the whole deck
    showed lock; each response's peak, tau and fitted g is printed in any case."""
    ft = measure.step_figures(r_t, c.T)
    fm = measure.step_figures(r_m, c.T)
    for who, f in (("transistors (DLL deck)", ft), ("model fitted at this corner", fm)):
        print(f"loop: step response, {who}: peak {f['peak'] * 1e12:.3f} ps at cycle "
              f"{f['peak_cycle']:.0f}, tau {f['tau'] * 1e9:.3f} ns ({f['tau'] / c.T:.1f} cycles), "
              f"fitted g = {f['g']:.4f}")
    print(f"loop: model's g from its fit (kpdn Icp KD / Cloop at the lock point): {p.get('g', float('nan')):.4f}")
    m0, m1 = info["pre_means"]
    settled = abs(m1 - m0) <= measure.SETTLE_LIMIT and max(abs(m0), abs(m1)) <= measure.LOCK_LIMIT
    if not settled:
        print(f"loop: the step run had not settled before its step ({m0 * 1e12:+.3f} / {m1 * 1e12:+.3f} ps): "
              "step_error_pct not printed")
        return
    if not locked:
        print("loop: no lock shown by the whole deck: step_error_pct not printed")
        return
    print(f"step_error_pct = {measure.step_error_pct(r_t, r_m, c.T):.2f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["loop", "model"],
                    help="loop: the whole transistor deck; model: the fitted model's cold start (lock_ns)")
    args = ap.parse_args(argv)
    c = Corner()
    try:
        if args.mode == "model":
            return model.bench(c)
        run_loop(c)
    except fit.FitError as exc:
        print(f"loop: a fit failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    except runner.RunError as exc:
        print(f"loop: simulation failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    except ValueError as exc:
        print(f"loop: the run's edges could not be measured at {c.name}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
