"""The behavioural model's bench: fit at this corner, then the model's cold start (lock_ns).

    python3 -m pohtap.loop model         (signoff's `model` bench; every leaf in its `cell`)

Steps, in this corner's own folder ($SIGNOFF_DIR), from this run's own simulations (no bench reads another's
results; design review H5):
1. the fits (pohtap.fit.fit_corner): forced points, pump, the line in the bands the logic's band search
   visits at this fin and their neighbours, the bias's pole, detector and pump through loaded taps, sampler
   offset, DTC full scale against trim in the band the logic keeps; each printed as a "fit:" line, and the
   fit's time (wall and CPU-minutes);
2. params.inc: the fits as .param lines of this corner and fin; model/*.va compiled with OpenVAF,
   the logic (rtl/*.sv) built with Icarus Verilog, both in the run's folder (no cache);
3. the cold start (model/loop.cir): the logic's reset released at t = 0 with vctrl at its reset value
   (V_fast: the reset state forces the fast end), run for COLD_CKL logic-clock cycles (at least 600 ns
   at every fin of the row); the log shows the logic's states, its band, and when `locked` rose;
4. lock_ns: the first time after which |D - T| <= 4 ps to the end of the run (specification, row
   lock_time); nothing is printed if that never holds.

Also for the loop and logic benches: params_inc, run_step(params, c) (the model's r(n) for the 20 ps input
step from lock), cold_start(params, c) (the trace, for plots) and the deck runners.
"""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import fit, runner
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
VA = ("line", "pump", "observe", "dtc")

LOCK_TOL = 4e-12           # s, |D - T| that shows the phase error settled (specification, lock_time)
MIN_RUN = 600e-9           # s, the row's least run length
COLD_CKL = 240             # logic-clock cycles (8 T each) of the cold start: 960 ns at 2.0 GHz,
                           # 640 ns at 3.0 GHz
STEPS_PER_CYCLE = 8        # the model's largest time step, T/8: the line, pump and pole are smooth
STEP_PRE = 40              # cycles from lock before the input step (model's own settling)
STEP_PS = 20.0             # ps, the input phase step (model_agreement row)
STEP_CYCLES = 100          # cycles of response returned
OARB_PS = 0.5              # ps, the arbiter's and paths' offset in the calibration decision: not fitted
                           # (the architecture's residual after chopping: at most 0.4 ps); nonzero so
                           # that the logic's chopped decisions are exercised
TQ_NAMES = [f"tq{k}" for k in range(8)]


@dataclass
class Stimulus:
    """Inputs of the model's run beyond the logic: the hooks of the logic bench's deck variants.
    Times in s. A missing input pulse is one cycle of error -T on the pump; the input phase step
    one cycle of -STEP_PS ps (the P8 edge launched before the step against the P0 edge after it);
    a runt that dies in stage 1 sets k = -1, the harmonic k = +1, until arm next rises."""
    missing: list = field(default_factory=list)      # times of missing input pulses
    steps: list = field(default_factory=list)        # (time, ps) input phase steps, later edges
    runts: list = field(default_factory=list)        # times of runts
    harmonics: list = field(default_factory=list)    # times the pairing slips to the harmonic
    pq_hold: int | None = None                       # None: pq as computed; 0 or 1: held
    lsb_scale: float = 1.0                           # DTC LSB scale (1 as fitted)
    regs: list = field(default_factory=list)         # (time, addr, wdata) register writes (one ckl)


# ------------------------------------------------------------------------------------------------
# lock time

def lock_ns(t, d, T: float, tol: float = LOCK_TOL, min_run: float = MIN_RUN) -> float | None:
    """The first time (ns) after which |d - T| <= tol holds to the end of the trace, the crossing
    interpolated between samples; None if the last sample is outside. ValueError for a garbled
    trace (not 1-D, lengths differ, not finite, time not increasing) or one shorter than min_run."""
    t, d = np.asarray(t, dtype=float), np.asarray(d, dtype=float)
    if t.ndim != 1 or d.ndim != 1 or t.size != d.size or t.size < 2:
        raise ValueError(f"lock time: time and D must be 1-D of one length, two points at least "
                         f"(got {t.shape} and {d.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(d))):
        raise ValueError("lock time: the trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("lock time: time does not increase")
    if t[-1] - t[0] < min_run * (1 - 1e-9):
        raise ValueError(f"lock time: the run spans {(t[-1] - t[0]) * 1e9:.1f} ns, short of "
                         f"{min_run * 1e9:.0f} ns")
    err = np.abs(d - T) - tol
    out = np.nonzero(err > 0)[0]
    if out.size == 0:
        return float(t[0] * 1e9)
    i = int(out[-1])
    if i == t.size - 1:
        return None
    # crossing between sample i (outside) and i + 1 (inside)
    x = t[i] + (t[i + 1] - t[i]) * err[i] / (err[i] - err[i + 1])
    return float(x * 1e9)


# ------------------------------------------------------------------------------------------------
# parameters

def _table(v, i, hv: float = 0.05, n: int = 16) -> list[float]:
    """A current sweep as the pump model's table: values at j hv, j = 0..n-1 (zero past the sweep)."""
    pts = np.arange(n) * hv
    return [float(np.interp(x, v, i)) if x <= v[-1] + 1e-9 else 0.0 for x in pts]


def params_inc(p: dict, stim: Stimulus | None = None) -> str:
    """The .param lines of the model's decks (model/analog.cir names them)."""
    stim = stim or Stimulus()
    lines = [f"* pohtap model parameters: corner {p['corner']}, fin {p['fin'] / 1e9:.4g} GHz "
             "(pohtap/fit.py; written by pohtap/model.py)",
             f".param vdd={p['vdd']:.6g}  $ V",
             f".param fin={p['fin']:.9g}  $ Hz",
             f".param tper={p['tper']:.9g}  $ s, T",
             f".param tau_b={p['tau_b']:.6g}  $ s, the bias's pole",
             f".param line_vm={p['line_vm']:.6g} line_vlo={p['line_vlo']:.6g} "
             f"line_vhi={p['line_vhi']:.6g}  $ V"]
    for b in range(8):
        a = p["line_coef"][b]
        lines.append(f".param a0_{b}={a[0]:.9g} a1_{b}={a[1]:.9g} a2_{b}={a[2]:.9g} a3_{b}={a[3]:.9g}"
                     f"  $ band {b}: ps, ps/V, ps/V^2, ps/V^3")
    iu = _table(p["pump_v"], p["pump_iup"])
    idn = _table(p["pump_v"], p["pump_idn"])
    lines.append(".param " + " ".join(f"iu_{j}={x:.6g}" for j, x in enumerate(iu)) + "  $ A")
    lines.append(".param " + " ".join(f"id_{j}={x:.6g}" for j, x in enumerate(idn)) + "  $ A")
    lines += [f".param kpd={p['kpd']:.6g} kpdn={p.get('kpdn', p['kpd']):.6g} "
              f"eknee={p.get('eknee', 0.0) * 1e12:.6g} eoff={p['eoff'] * 1e12:.6g}  $ 1, 1, ps, ps",
              f".param vfast={p['vfast']:.6g} vslow={p['vslow']:.6g} rsw={p['rsw']:.6g}  $ V, V, ohm",
              f".param vifast={p['vifast']:.6g} vislow={p['vislow']:.6g}  $ V, the inner forced points",
              f".param vtrip_lo={p['vtrip_lo']:.6g} vtrip_hi={p['vtrip_hi']:.6g}  $ V, the comparators' trips",
              f".param cloop={p['cloop']:.6g}  $ F",
              f".param tsoff={p['tsoff'] * 1e12:.6g}  $ ps",
              f".param vcl={p['vcl']:.6g} vch={p['vch']:.6g}  $ V",
              f".param dtc_c0={p['dtc_coef'][0]:.9g} dtc_c1={p['dtc_coef'][1]:.9g} "
              f"dtc_c2={p['dtc_coef'][2]:.9g}  $ 1/ps",
              f".param dtc_lsb_scale={stim.lsb_scale:.6g}  $ 1 as fitted",
              f".param oarb={OARB_PS:.6g}  $ ps, not fitted",
              f".param pqmode={0 if stim.pq_hold is None else (2 if stim.pq_hold else 1)}"]
    return "\n".join(lines) + "\n"


def _pulses(name: str, times: list, vdd: float, width: float) -> str:
    """A voltage source giving a logic pulse of `width` at each time (0 otherwise)."""
    if not times:
        return f"V{name} {name} 0 0\n"
    pts = ["0", "0"]
    for t in sorted(times):
        pts += [f"{t:.9g}", "0", f"{t + 5e-12:.9g}", f"{vdd:.6g}", f"{t + width:.9g}", f"{vdd:.6g}",
                f"{t + width + 5e-12:.9g}", "0"]
    return f"V{name} {name} 0 pwl({' '.join(pts)})\n"


def estim_source(T: float, stim: Stimulus, centre: bool = False) -> str:
    """The stimulus's error on the pump (ps): -T for one cycle from each missing pulse's time, and
    -step for one cycle at each input step (centred on its time when centre is set: the
    detector's pulse falls at the moved P0 edge, the average's cycle around it)."""
    ev = [(t, -T * 1e12) for t in stim.missing] + [(t, -ps) for t, ps in stim.steps]
    if not ev:
        return "Vestim estim 0 0\n"
    pts = ["0", "0"]
    edge = 1e-12
    for t, a in sorted(ev):
        t0 = t - T / 2 if centre else t
        pts += [f"{t0:.9g}", "0", f"{t0 + edge:.9g}", f"{a:.6g}", f"{t0 + T - edge:.9g}", f"{a:.6g}",
                f"{t0 + T:.9g}", "0"]
    return f"Vestim estim 0 pwl({' '.join(pts)})\n"


def regs_txt(stim: Stimulus, T: float) -> str:
    """d_source states for the register port: we, wdata[7:0], addr[3:0]; each write held one ckl."""
    rows = ["* time we wdata[7:0] addr[3:0]", "0 " + " ".join(["0s"] * 13)]
    for t, addr, data in sorted(stim.regs):
        bits = ["1s"] + [f"{(data >> k) & 1}s" for k in range(7, -1, -1)] + \
               [f"{(addr >> k) & 1}s" for k in range(3, -1, -1)]
        rows.append(f"{t:.9g} " + " ".join(bits))
        rows.append(f"{t + 8 * T:.9g} 0s " + " ".join(bits[1:]))
    return "\n".join(rows) + "\n"


# ------------------------------------------------------------------------------------------------
# build and run

def compile_va(folder: Path) -> list[Path]:
    """model/*.va through OpenVAF into the run's folder."""
    out = []
    for m in VA:
        osdi = folder / f"{m}.osdi"
        proc = subprocess.run(["openvaf", str(MODEL / f"{m}.va"), "-o", str(osdi)], cwd=folder,
                              capture_output=True, text=True)
        if proc.returncode != 0 or not osdi.is_file():
            raise runner.RunError(f"openvaf failed on model/{m}.va:\n{proc.stdout}{proc.stderr}")
        out.append(osdi)
    return out


def build_logic(folder: Path, rtl: Path = RTL) -> Path:
    """The logic (rtl/*.sv, top pohtap_ctrl_cosim32: ngspice's d_cosim holds a port in one 32-bit
    word, so the 40-bit output vector is split in two ports, in the same bit order) built with Icarus
    Verilog into folder/ctrl."""
    srcs = sorted(rtl.glob("*.sv"))
    if not any(s.name == "pohtap_ctrl_cosim32.sv" for s in srcs):
        raise runner.RunError(f"{rtl}/pohtap_ctrl_cosim32.sv is missing: the logic is not there")
    proc = subprocess.run(["iverilog", "-g2012", "-s", "pohtap_ctrl_cosim32", "-o", "ctrl",
                           *map(str, srcs)], cwd=folder, capture_output=True, text=True)
    if proc.returncode != 0 or not (folder / "ctrl").is_file():
        raise runner.RunError(f"iverilog failed on {rtl}:\n{proc.stdout}{proc.stderr}")
    return folder / "ctrl"


def run_model(folder: Path, deck: str, vectors: list[str], tstop: float, osdi: list[Path],
              name: str = "run") -> dict[str, np.ndarray]:
    """Run a model deck (model/loop.cir or model/open.cir, copied into folder) with its .osdi files;
    the checks of pohtap.runner: exit code, log errors, every vector, tstop reached."""
    text = (MODEL / deck).read_text().rstrip()
    if text.lower().endswith(".end"):
        text = text[:-4].rstrip()
    return run_text(folder, text, vectors, tstop, osdi, name)


def run_text(folder: Path, text: str, vectors: list[str], tstop: float, osdi: list[Path],
             name: str = "run") -> dict[str, np.ndarray]:
    """Run a model deck's text (without its .control block and .end) in folder, next to a copy of
    model/analog.cir, with its .osdi files; the checks of pohtap.runner."""
    sp, raw, log = (folder / f"{name}{ext}" for ext in (".cir", ".raw", ".log"))
    for stale in (raw, log):
        stale.unlink(missing_ok=True)
    shutil.copy(MODEL / "analog.cir", folder / "analog.cir")
    sp.write_text(text + f"\n.control\nset filetype=binary\nrun\nwrite {raw.name} {' '.join(vectors)}"
                  "\n.endc\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" +
                                       "".join(f"osdi {o}\n" for o in osdi))
    proc = subprocess.run(["ngspice", "-b", sp.name, "-o", log.name], cwd=folder,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    ltxt = log.read_text(errors="replace") if log.is_file() else ""
    if proc.returncode != 0:
        tail = "\n  ".join((ltxt or proc.stdout + proc.stderr).strip().splitlines()[-10:])
        raise runner.RunError(f"ngspice exited {proc.returncode} on {sp}:\n  {tail}")
    runner.check_log(ltxt, str(log))
    try:
        data = read_raw(raw)
    except RawFileError as exc:
        raise runner.RunError(str(exc)) from exc
    out = {"time": data["time"]}
    for vec in vectors:
        if vec.lower() not in data:
            raise runner.RunError(f"{raw} lacks {vec}")
        out[vec] = data[vec.lower()]
    runner.check_tstop(out["time"], tstop, str(raw))
    return out


def _write_inputs(folder: Path, p: dict, stim: Stimulus, vctrl0: float, tstop: float,
                  extra: str = "", centre: bool = False):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.inc").write_text(params_inc(p, stim))
    T, vdd = p["tper"], p["vdd"]
    body = ["* stimulus of this run (pohtap/model.py)",
            "* reset: low at the start, released at t = 0 (rising by 1 ps)",
            f"Vrstb rstb 0 pwl(0 0 1p {vdd:.6g})",
            estim_source(T, stim, centre).rstrip(),
            _pulses("runt", stim.runts, vdd, T / 2).rstrip(),
            _pulses("harm", stim.harmonics, vdd, T / 2).rstrip(),
            extra.rstrip(),
            f".ic v(vctrl)={vctrl0:.9g}"]
    (folder / "stimulus.inc").write_text("\n".join(x for x in body if x) + "\n")
    (folder / "regs.txt").write_text(regs_txt(stim, T))
    step = T / STEPS_PER_CYCLE
    (folder / "run.inc").write_text(f".tran {step:.6g} {tstop:.9g} 0 {step:.6g}\n")


STATE_NAMES = {0: "FORCE", 1: "SRCH_F", 2: "SRCH_S", 3: "FAST", 4: "CPON", 5: "ACQ", 6: "CAL", 7: "RUN"}
TRACE = ["v(d)", "v(vctrl)", "v(arm)", "v(cp_en)", "v(ffast)", "v(fslow)", "v(b0)", "v(b1)", "v(b2)",
         "v(locked)", "v(harmonic)", "v(cal_fail)", "v(cal_en)", "v(chop)", "v(calq)", "v(fs)",
         "v(kh)", "v(kr)", "v(st0)", "v(st1)", "v(st2)", "v(st3)",
         "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)"]


def cold_start(p: dict, c, stim: Stimulus | None = None, folder: Path | None = None,
               rtl: Path = RTL, ckl: int = COLD_CKL) -> dict:
    """The model's cold start with the logic: reset released at t = 0, vctrl at V_fast. Returns the
    trace: t (s), D (s), vctrl (V), and the logic's outputs as 0/1 arrays (band, state, trim as
    integers)."""
    stim = stim or Stimulus()
    folder = folder or (c.folder / "model_cold")
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_va(folder)
    build_logic(folder, rtl)
    tstop = ckl * 8 * p["tper"]
    _write_inputs(folder, p, stim, p["vfast"], tstop)
    v = run_model(folder, "loop.cir", TRACE, tstop, osdi)
    half = p["vdd"] / 2

    def bit(name):
        return (v[f"v({name})"] > half).astype(int)
    tr = {"t": v["time"], "d": v["v(d)"] * 1e-12, "vctrl": v["v(vctrl)"], "fs": v["v(fs)"] * 1e-12}
    for name in ("arm", "cp_en", "ffast", "fslow", "locked", "harmonic", "cal_fail", "cal_en", "chop",
                 "calq", "kh", "kr"):
        tr[name] = bit(name)
    tr["band"] = bit("b0") + 2 * bit("b1") + 4 * bit("b2")
    tr["state"] = bit("st0") + 2 * bit("st1") + 4 * bit("st2") + 8 * bit("st3")
    tr["trim"] = sum(bit(f"t{k}") << k for k in range(6))
    return tr


def open_run(p: dict, c, band: int, vctrl0: float, tstop: float, stim: Stimulus,
             folder: Path, centre: bool = False) -> dict:
    """The analog model alone (model/open.cir), the logic's settings held: armed, pump on, the
    given band, trim 32, the lane at code 0 without dcal, no force; vctrl from vctrl0."""
    vdd = p["vdd"]
    folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_va(folder)
    src = ["* the logic's settings, held", f"Varm arm 0 {vdd:.6g}", f"Vcpen cp_en 0 {vdd:.6g}",
           "Vffast ffast 0 0", "Vfslow fslow 0 0", "Vchop chop 0 0", "Vdcal dcal 0 0"]
    src += [f"Vcode{k} code{k} 0 0" for k in range(5)]
    src += [f"Vb{k} b{k} 0 {vdd if (band >> k) & 1 else 0:.6g}" for k in range(3)]
    src += [f"Vt{k} t{k} 0 {vdd if (32 >> k) & 1 else 0:.6g}" for k in range(6)]
    src += [f"Vkh kh 0 {vdd if stim.harmonics else 0:.6g}", f"Vkr kr 0 {vdd if stim.runts else 0:.6g}"]
    folder.mkdir(parents=True, exist_ok=True)
    _write_inputs(folder, p, stim, vctrl0, tstop, centre=centre)
    st = (folder / "stimulus.inc").read_text().splitlines()
    st = [ln for ln in st if not ln.startswith(("Vrstb", "Vrunt", "Vharm"))]
    (folder / "settings.inc").write_text("\n".join(src + st) + "\n")
    v = run_model(folder, "open.cir", ["v(d)", "v(vctrl)"], tstop, osdi)
    return {"t": v["time"], "d": v["v(d)"] * 1e-12, "vctrl": v["v(vctrl)"]}


def model_lock_point(p: dict, band: int) -> float:
    """vctrl where the model rests in lock in `band`: D = T + e_off (the pump's zero net charge)."""
    target = (p["tper"] + p["eoff"]) * 1e12
    v = fit.lock_point(p["line_coef"][band], p["line_vm"], target, p["line_vlo"], p["line_vhi"])
    if v is None:
        raise fit.FitError(f"band {band} does not reach D = T + e_off inside the fitted range")
    return v


def run_step(p: dict, c, band: int | None = None, folder: Path | None = None,
             step_ps: float = STEP_PS, n: int = STEP_CYCLES) -> np.ndarray:
    """The model's response r(n) (s) to an input phase step of step_ps from lock: armed, pump on,
    the kept band, vctrl at its lock point. The step's cycle is one cycle of error -step_ps centred
    on the moved P0 edge (time t0); r(n) = D - T read at each P8 edge launched after the step (the
    edge from P0 at t0 + n T, read at its mid-passage t0 + n T + D/2), less its value before."""
    band = p["band"] if band is None else band
    folder = folder or (c.folder / "model_step")
    T = p["tper"]
    v0 = model_lock_point(p, band)
    t0 = STEP_PRE * T
    tstop = t0 + (n + 2) * T
    tr = open_run(p, c, band, v0, tstop, Stimulus(steps=[(t0, step_ps)]), folder, centre=True)
    t, d = tr["t"], tr["d"]
    pre = float(np.interp(t0 - T, t, d))
    ts = t0 + np.arange(n) * T + 0.5 * T
    return np.interp(ts, t, d) - pre


def _transitions(t, x, fmt) -> list[str]:
    idx = np.nonzero(np.diff(x) != 0)[0] + 1
    return [fmt(t[i], x[i - 1], x[i]) for i in idx]


def bench(c) -> int:
    """signoff's `model` bench at this corner and c.fin: fit, cold start, lock_ns."""
    t_start = time.time()
    print(f"model: {c.name}, fin {c.fin / 1e9:.4g} GHz: fits (block simulations at this corner)",
          flush=True)

    def log(s):
        print(f"model: [{time.time() - t_start:5.0f} s] {s}", flush=True)
    try:
        p = fit.fit_corner(c, log)
    except fit.NoBalance as exc:
        # The loop rests where the net charge is zero, beyond the skews of the fit; past LOCK_TOL its phase
        # error never settles inside it: a measured failure to lock, not a failed bench.
        if exc.beyond <= LOCK_TOL:
            print(f"model: a fit failed at {c.name}: {exc}", file=sys.stderr)
            return 1
        print(f"model: the detector and pump do not balance at {c.name}: {exc}; the loop rests more than "
              f"{exc.beyond * 1e12:g} ps from D = T, outside the lock tolerance of {LOCK_TOL * 1e12:g} ps: "
              "no lock, lock_ns not printed")
        return 0
    except fit.FitError as exc:
        print(f"model: a fit failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    log(f"fits done; the model's lock point in band {p['band']}: "
        f"vctrl {model_lock_point(p, p['band']):.4f} V (D at T + e_off)")
    tr = cold_start(p, c)
    log(f"cold start run: {COLD_CKL} logic-clock cycles ({tr['t'][-1] * 1e9:.1f} ns)")
    np.savez(c.folder / "model_trace.npz", fin=c.fin, corner=c.name,
             **{k: v for k, v in tr.items()})
    t = tr["t"]
    for line in _transitions(t, tr["state"], lambda tt, a, b: f"logic: state {STATE_NAMES.get(a, a)} -> "
                             f"{STATE_NAMES.get(b, b)} at {tt * 1e9:.2f} ns"):
        print(f"model: {line}")
    for line in _transitions(t, tr["band"], lambda tt, a, b: f"logic: band {a} -> {b} at {tt * 1e9:.2f} ns"):
        print(f"model: {line}")
    for name in ("arm", "locked", "harmonic", "cal_fail", "cal_en", "kh", "kr"):
        for line in _transitions(t, tr[name], lambda tt, a, b: f"{name} {'rose' if b else 'fell'} at "
                                 f"{tt * 1e9:.2f} ns"):
            print(f"model: {line}")
    print(f"model: at the end: band {tr['band'][-1]}, trim {tr['trim'][-1]}, vctrl "
          f"{tr['vctrl'][-1]:.4f} V, D - T {(tr['d'][-1] - c.T) * 1e12:+.3f} ps, locked "
          f"{tr['locked'][-1]}, cal_fail {tr['cal_fail'][-1]}")
    try:
        r = run_step(p, c)
        k = int(np.argmax(np.abs(r)))
        print(f"model: response to a {STEP_PS:.0f} ps input step from lock (model): peak "
              f"{r[k] * 1e12:+.3f} ps at cycle {k}; the fitted loop gain predicts "
              f"{p['g'] * STEP_PS:.3f} ps without the bias's pole")
    except (runner.RunError, fit.FitError) as exc:
        print(f"model: the step response could not be run: {exc}")
    ln = lock_ns(t, tr["d"], c.T)
    if ln is None:
        print("model: |D - T| is above 4 ps at the end of the run: no lock, lock_ns not printed")
        return 0
    print(f"lock_ns = {ln:.2f}")
    log("done")
    return 0
