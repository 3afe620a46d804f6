"""The mismatch bench: each device's one-sigma delay shift in the delay stage and in the bias generator, at
the line's lock point (design review, H1 and H2).

    python3 -m pohtap.mismatch      (signoff's `mismatch` bench; cells bias, vcdl_stage, tapbuf, cp)

Everything runs at this corner and its input frequency, in the run's own folder ($SIGNOFF_DIR), at most
fit.WORKERS ngspice runs at a time, each with one thread; nothing is shared with another bench.
1. Compliance: the pump's up and down currents over vctrl from the bias cell's own ibn (pohtap.fit.sim_pump)
   give the control range (fit.compliance); the bands are read at its two ends.
2. The deck (benches/vcdl_stage.sp's circuit): the bias cell; two bench inverters (4 fins) shape an ideal
   pulse into receiver-like edges and feed a driving stage (xa), the stage under test (xs) and a loading
   stage (xl); each of their outputs n0, n1, n2 carries a tap buffer into 4 fF x cscale, and every net of
   this level cwire. Flattened (pohtap.taps.flatten), every transistor of xs and of the bias carries
   delvtrand = {s_<its flat name>}, a parameter that stays 0 unless a run moves it.
3. The lock point, found here at this corner: the rising stage delay d (n0 rising through vdd/2 to n1
   rising through vdd/2, on the edge launched one period into the run, each run from its operating point)
   of every band at both compliance ends; the band that holds T/8 (pohtap.delay_line.holding_band on 8 d),
   then the secant on vctrl (delay_line.next_vctrl) until 8 d = T within LOCK_TOL_PS.
4. At the lock point: vbn and vbp; the stage's starve currents (copies of the stage with its inner node x
   held at vdd/2 and its output at the level it has before x crosses: input high and output low for the
   nmos path, input low and output high for the pmos path); the stage's mean supply current
   over the run's last period; the falling stage delay; KD = -8 dd/dvctrl from two runs at +-KD_DV (the
   line's, as eight such stages; the delay-line bench reads it on the product's loads).
5. Sensitivities, in one ngspice process a group (the stage's devices, the bias's): the nominal run, then for
   each device its parameter at +1 sigma (25 mV / sqrt(fins), fins = nfin x nf x m), `alterparam`, `reset`,
   `run`, and back to 0, each run's n0 and n1 written to a raw file of its own and read here. A stage
   device's shift is the change of its rising delay in ps; a bias device's the change in % of d, which is the
   line's delay change, since the bias feeds every stage alike.
Prints each device's shift (stage_<device>_ps, bias_<device>_pct), their root-sum-squares (stage_sigma_ps,
stage_sigma_pct, bias_sigma_pct) and the lock point's figures. No specification row binds them; the bench
exits non-zero when a simulation fails or a figure it needs cannot be read. Units: SI unless a name says
ps, pct, uA or mV.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import delay_line, edges, fit, loop, runner, taps
from .rawfile import RawFileError, read_raw

STEP = 0.5e-12              # s, largest time step: a stage's one-sigma shifts are 0.05 to 2 ps
LOCK_TOL_PS = 0.1           # 8 d = T within this (the taps row's own tolerance on D)
LOCK_RUNS = 8               # search runs at most
KD_DV = 0.010               # V, the KD runs at the lock point +- this
TAP_LOAD = "4f"             # a tap's load ahead of cscale (benches/vcdl_stage.sp, benches/vcdl.sp)
TAIL = 4                    # a run ends this many band-end stage delays after the edge it reads
MAX_STAGE_T = 0.25          # a band end whose stage delay reaches this share of T is not read (D >= 2T)
UNDER_TEST = "xs"           # the stage under test
BIAS = "xbias"


class MismatchError(RuntimeError):
    """A figure this bench needs that could not be read (no edge, no band holding T, a search that fails)."""


@dataclass
class Deck:
    flat: taps.Flat
    params: list[str]            # delvtrand parameter of each device under mismatch, in the flat deck's order
    devices: list[taps.Device]   # those devices


# ------------------------------------------------------------------------------------------------
# pure parts (tested in tests/test_mismatch.py)

def param_name(device: str) -> str:
    """The delvtrand parameter of a flat device name."""
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", device):
        raise taps.DeckError(f"device name {device!r} cannot name a parameter")
    return f"s_{device.lower()}"


def stage_delay(t, vin, vout, level: float, after: float, period: float, rising: bool = True) -> float:
    """Delay from the first edge of vin after `after` through `level` to the first edge of vout after it
    (rising or falling), both interpolated. MismatchError if either edge is missing or the second comes
    T/2 or more after the first (a lost pulse)."""
    tin = edges.crossings(t, vin, level, rising)
    tin = tin[tin > after]
    if tin.size == 0:
        raise MismatchError(f"no {'rising' if rising else 'falling'} input edge after {after * 1e12:.1f} ps")
    tout = edges.crossings(t, vout, level, rising)
    tout = tout[tout > tin[0]]
    if tout.size == 0 or tout[0] - tin[0] >= period / 2:
        raise MismatchError(f"the input edge at {tin[0] * 1e12:.2f} ps reaches no output edge within T/2")
    return float(tout[0] - tin[0])


def rss(x) -> float:
    """Root-sum-square; ValueError on an empty or non-finite input."""
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.all(np.isfinite(x)):
        raise ValueError(f"root-sum-square of {x.tolist()}: needs finite values, at least one")
    return float(np.sqrt(np.sum(x * x)))


def sensitivity_control(params: list[str], sigmas: list[float], raws: list[str], nominal_raw: str,
                        vectors: list[str]) -> str:
    """The .control block of a sensitivity run: the nominal run, then each parameter at its sigma in turn
    (alterparam, reset, run, written to its raw file, then back to 0)."""
    if not (len(params) == len(sigmas) == len(raws)) or not params:
        raise ValueError("one sigma and one raw file for each parameter, at least one")
    names = " ".join(vectors)
    out = [".control", "set filetype=binary", f"save {names}", "run", f"write {nominal_raw} {names}",
           "destroy all"]
    for p, s, r in zip(params, sigmas, raws):
        if not np.isfinite(s) or s <= 0:
            raise ValueError(f"{p}: sigma {s} must be finite and positive")
        out += [f"alterparam {p} = {s:.6e}", "reset", "run", f"write {r} {names}", "destroy all",
                f"alterparam {p} = 0", "reset"]
    return "\n".join(out + [".endc", ".end"]) + "\n"


def shifts(nominal: float, moved: dict[str, float]) -> dict[str, float]:
    """Each device's delay change against the nominal run (same units)."""
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"nominal delay {nominal} must be finite and positive")
    return {k: float(v - nominal) for k, v in moved.items()}


# ------------------------------------------------------------------------------------------------
# the deck

def load_library() -> dict[str, taps.Subckt]:
    net = os.environ.get("SIGNOFF_NETLIST")
    if not net:
        raise runner.RunError("SIGNOFF_NETLIST is not set: run under signoff")
    lib = taps.read_library([net])
    for cell in ("bias", "vcdl_stage", "tapbuf"):
        if cell not in lib:
            raise taps.DeckError(f"{net}: cell {cell} is not in the netlist")
    return lib


def build(lib) -> Deck:
    E = taps.Element
    w = "mismatch deck"
    band = ["b0", "b1", "b2"]
    top = taps.Subckt("mismatch_top", [], [
        E("X", BIAS, ["vctrl", "ibn", "vbn", "vbp", "vdd", "0"], "bias", {}, w),
        E("X", "xa", ["in", "n0", "vbn", "vbp", *band, "vdd", "0"], "vcdl_stage", {}, w),
        E("X", UNDER_TEST, ["n0", "n1", "vbn", "vbp", *band, "vdds", "0"], "vcdl_stage", {}, w),
        E("X", "xl", ["n1", "n2", "vbn", "vbp", *band, "vdd", "0"], "vcdl_stage", {}, w),
        *[E("X", f"xt{k}", [f"n{k}", f"p{k}", "vdd", "0"], "tapbuf", {}, w) for k in range(3)],
    ])
    flat = taps.flatten(lib, top, {UNDER_TEST, BIAS})
    devs = [d for d in flat.devices if d.mismatched]
    if not devs:
        raise taps.DeckError("no device under mismatch in the stage or the bias")
    return Deck(flat, [param_name(d.name) for d in devs], devs)


def device_lines(deck: Deck, with_params: bool) -> str:
    """The flat elements; each device under mismatch with delvtrand = {its parameter} if asked."""
    par = {d.name: p for d, p in zip(deck.devices, deck.params)}
    out = []
    if with_params:
        out += [f".param {p}=0" for p in deck.params]
    for text, dev in deck.flat.lines:
        out.append(f"{text} delvtrand={{{par[dev]}}}" if with_params and dev in par else text)
    return "\n".join(out) + "\n"


def bench_lines(c: loop.Corner, band: int, vctrl: float) -> str:
    bits = "".join(f"Vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}\n" for k in range(3))
    return f"""Vdd vdd 0 {{vdd}}
Vdds vdds 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6f}
{bits}* the input starts high: its first edge falls, so the band capacitors start at their steady charge
Vck ck 0 pulse({{vdd}} 0 20p 15p 15p {c.T / 2 - 15e-12:.6g} {c.T:.6g})
Nd1n ckb ck 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd1p ckb ck vdd vdd pmos_lvt l=21n nfin=4 nf=1
Nd2n in ckb 0 0 nmos_lvt l=21n nfin=4 nf=1
Nd2p in ckb vdd vdd pmos_lvt l=21n nfin=4 nf=1
Cl0 p0 0 {{{TAP_LOAD}*cscale}}
Cl1 p1 0 {{{TAP_LOAD}*cscale}}
Cl2 p2 0 {{{TAP_LOAD}*cscale}}
""" + "".join(f"Cw_{n} {n} 0 {{cwire}}\n" for n in
              ("ck", "ckb", "in", "n0", "n1", "n2", "p0", "p1", "p2", "vbn", "vbp", "vctrl", "ibn", "b0", "b1",
               "b2"))


def tstop_for(c: loop.Corner, dstage: float) -> float:
    """The run ends TAIL stage delays after the rising edge launched one period in (input rises at
    1.5 T + 20 ps)."""
    return 1.5 * c.T + 35e-12 + TAIL * dstage


def tran(c: loop.Corner, tstop: float) -> str:
    return f".option method=trap rshunt=1e10\n.tran {STEP:.3g} {tstop:.6g} 0 {STEP:.3g}\n"


def run_point(c: loop.Corner, deck: Deck, band: int, vctrl: float, dguess: float, name: str) -> dict:
    """One run of the deck at (band, vctrl): rising and falling stage delays of xs, its mean supply
    current over the last period."""
    tstop = tstop_for(c, dguess)
    body = f"* stage under test: band {band}, vctrl {vctrl:.6f} V\n" + bench_lines(c, band, vctrl) \
        + device_lines(deck, False) + tran(c, tstop)
    r = runner.run(runner.build_deck(body), c.folder / name, vectors=["v(n0)", "v(n1)", "i(vdds)"], tstop=tstop)
    t = r["time"]
    rise = stage_delay(t, r["v(n0)"], r["v(n1)"], c.vdd / 2, c.T, c.T, True)
    fall = stage_delay(t, r["v(n0)"], r["v(n1)"], c.vdd / 2, c.T, c.T, False)
    m = t >= t[-1] - c.T
    isup = -float(np.trapezoid(r["i(vdds)"][m], t[m]) / (t[m][-1] - t[m][0]))
    return {"rise": rise, "fall": fall, "isup": isup}


def band_ends(c, deck, vlo, vhi) -> tuple[np.ndarray, np.ndarray]:
    """Rising stage delay of every band at both compliance ends (NaN where the edge does not pass)."""
    jobs, keys = [], []
    for b in range(8):
        for j, v in enumerate((vlo, vhi)):
            jobs.append((_end, (c, deck, b, v, f"end_b{b}_{'lo' if j == 0 else 'hi'}")))
            keys.append((b, j))
    res = fit.parallel(jobs)
    d = np.full((8, 2), np.nan)
    for (b, j), x in zip(keys, res):
        d[b, j] = x
    return d[:, 0], d[:, 1]


def _end(c, deck, band, v, name):
    try:
        return run_point(c, deck, band, v, MAX_STAGE_T * c.T, name)["rise"]
    except MismatchError as exc:
        print(f"mismatch: band {band} at {v:.4f} V passes no edge ({exc})", flush=True)
        return np.nan


def bracket_next(points: list[tuple[float, float]], target: float) -> float:
    """The next control voltage of a bracketed search for D = target from its points (vctrl, D): the
    nearest point on each side of the target, the secant between them, kept inside the middle half of
    the bracket (a bisection where the secant would crowd one end: D is convex in vctrl, and a plain secant
    can step out of the band). MismatchError if the points do not bracket the target."""
    below = [p for p in points if p[1] < target]
    above = [p for p in points if p[1] > target]
    if not below or not above:
        raise MismatchError(f"the points {points} do not bracket {target}")
    va, da = min(below, key=lambda p: target - p[1])
    vb, db = min(above, key=lambda p: p[1] - target)
    v = va + (target - da) * (vb - va) / (db - da)
    lo, hi = min(va, vb), max(va, vb)
    return float(np.clip(v, lo + 0.25 * (hi - lo), hi - 0.25 * (hi - lo)))


def lock_search(c, deck, band, v0, d_lo, d_hi, vlo, vhi) -> tuple[float, dict, list]:
    """vctrl in `band` where 8 d = T within LOCK_TOL_PS: a bracketed secant (bracket_next) from the band's
    two ends, starting at the straight line between them."""
    pts = [(vlo, 8 * d_lo), (vhi, 8 * d_hi)]
    v = v0
    for k in range(LOCK_RUNS):
        r = run_point(c, deck, band, v, c.T / 8, f"lock{k}")
        pts.append((v, 8 * r["rise"]))
        print(f"mismatch: lock search run {k}: band {band}, {v:.6f} V, 8 d = {8 * r['rise'] * 1e12:.3f} ps",
              flush=True)
        if abs(8 * r["rise"] - c.T) <= LOCK_TOL_PS * 1e-12:
            return v, r, pts
        v = bracket_next(pts, c.T)
    raise MismatchError(f"8 d did not reach T within {LOCK_TOL_PS} ps in {LOCK_RUNS} runs in band {band}: "
                        + ", ".join(f"{pv:.5f} V {pd * 1e12:.3f} ps" for pv, pd in pts))


def inner_node(stage: taps.Subckt) -> str:
    """The stage's inner node: the one net other than the rails on the drains of the devices driven by the
    stage's input (its first port), the node between its two inverters."""
    src = stage.ports[0]
    nets = {n for e in stage.elements if e.kind == "N" and e.nodes[1] == src
            for n in (e.nodes[0], e.nodes[2])} - set(stage.ports)
    gates = {e.nodes[1] for e in stage.elements if e.kind == "N"}
    inner = sorted(nets & gates)
    if len(inner) != 1:
        raise taps.DeckError(f"{stage.where}: vcdl_stage has no single inner node for the current probe "
                             f"(input-driven nets that gate a device: {inner})")
    return inner[0]


def probes(lib, c: loop.Corner, band: int, vctrl: float) -> dict:
    """vbn, vbp and the stage's starve currents at (band, vctrl): an operating point of the bias with two
    copies of the stage, their inner node held at vdd/2 (input high: the nmos path; input low: the pmos)."""
    E = taps.Element
    w = "probe deck"
    stage = lib["vcdl_stage"]
    inner = inner_node(stage)
    bnd = ["b0", "b1", "b2"]
    top = taps.Subckt("probe_top", [], [
        E("X", BIAS, ["vctrl", "ibn", "vbn", "vbp", "vdd", "0"], "bias", {}, w),
        E("X", "xpn", ["vdd", "0", "vbn", "vbp", *bnd, "vdd", "0"], "vcdl_stage", {}, w),
        E("X", "xpp", ["0", "vdd", "vbn", "vbp", *bnd, "vdd", "0"], "vcdl_stage", {}, w)])
    flat = taps.flatten(lib, top, set())
    bits = "".join(f"Vb{k} b{k} 0 {c.vdd if (band >> k) & 1 else 0}\n" for k in range(3))
    body = (f"* bias and the stage's starve currents at band {band}, vctrl {vctrl:.6f} V\n"
            f"Vdd vdd 0 {{vdd}}\nVctrl vctrl 0 {vctrl:.6f}\n{bits}"
            f"Vpn xpn.{inner} 0 {{vdd/2}}\nVpp xpp.{inner} 0 {{vdd/2}}\n"
            + "\n".join(t for t, _ in flat.lines) + f"\n.option rshunt=1e10\n.dc Vctrl {vctrl:.6f} {vctrl:.6f} 0.001\n")
    r = fit.run_dc(runner.build_deck(body), c.folder / "probe", "run",
                   ["v(vbn)", "v(vbp)", "i(vpn)", "i(vpp)", "i(vdd)"])
    out = {"vbn": float(r["v(vbn)"][0]), "vbp": float(r["v(vbp)"][0]),
           "in": -float(r["i(vpn)"][0]), "ip": float(r["i(vpp)"][0])}
    if out["in"] <= 0 or out["ip"] <= 0:
        raise MismatchError(f"a starve path carries no current at the lock point: n {out['in']:.3g} A, "
                            f"p {out['ip']:.3g} A")
    return out


def sensitivities(c, deck: Deck, band: int, vctrl: float, which: list[int], name: str) -> tuple[float, dict]:
    """Rising stage delay, nominal and with each listed device at +1 sigma, in one ngspice process."""
    folder = c.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    tstop = tstop_for(c, c.T / 8)
    params = [deck.params[i] for i in which]
    sig = [float(taps.sigma(deck.devices[i].fins)) for i in which]
    raws = [f"dev{i}.raw" for i in which]
    vectors = ["v(n0)", "v(n1)"]
    body = (f"* sensitivities: {len(which)} devices at +1 sigma in turn, band {band}, vctrl {vctrl:.6f} V\n"
            + bench_lines(c, band, vctrl) + device_lines(deck, True) + tran(c, tstop))
    text = runner.build_deck(body) + "\n" + sensitivity_control(params, sig, raws, "nominal.raw", vectors)
    for stale in [folder / r for r in raws] + [folder / "nominal.raw", folder / "run.log"]:
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(runner.spiceinit())
    (folder / "run.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    if proc.returncode != 0:
        raise runner.RunError(f"ngspice exited {proc.returncode} on {folder / 'run.sp'}")
    runner.check_log(log, str(folder / "run.log"))

    def delay(raw):
        try:
            d = read_raw(folder / raw)
        except (RawFileError, OSError) as exc:
            raise runner.RunError(f"{folder / raw}: {exc}") from exc
        for v in ["time"] + vectors:
            if v not in d:
                raise runner.RunError(f"{folder / raw} lacks {v}")
        runner.check_tstop(d["time"], tstop, str(folder / raw))
        return stage_delay(d["time"], d["v(n0)"], d["v(n1)"], c.vdd / 2, c.T, c.T, True)

    nom = delay("nominal.raw")
    return nom, {deck.devices[i].name: delay(r) for i, r in zip(which, raws)}


def short(name: str, inst: str) -> str:
    """The device's name in its cell (Nxs_N2 -> N2)."""
    return name.split(f"{inst}_", 1)[1] if f"{inst}_" in name else name


# ------------------------------------------------------------------------------------------------

def bench(c: loop.Corner) -> int:
    start = time.monotonic()
    lib = load_library()
    deck = build(lib)
    pump = fit.sim_pump(c)
    vlo, vhi = fit.compliance(pump["v"], pump["iup"], pump["idn"])
    print(f"compliance_lo_v = {vlo:.4f}")
    print(f"compliance_hi_v = {vhi:.4f}")
    d_lo, d_hi = band_ends(c, deck, vlo, vhi)
    for b in range(8):
        print(f"mismatch: band {b}: 8 d = {8 * d_lo[b] * 1e12:.2f} ps at {vlo:.4f} V, "
              f"{8 * d_hi[b] * 1e12:.2f} ps at {vhi:.4f} V", flush=True)
    fast_hi = bool(np.nanmedian(d_hi - d_lo) < 0)
    dfast, dslow = (d_hi, d_lo) if fast_hi else (d_lo, d_hi)
    vfast, vslow = (vhi, vlo) if fast_hi else (vlo, vhi)
    try:
        band, v0 = delay_line.holding_band(8 * dfast, 8 * dslow, c.T, vfast, vslow)
    except delay_line.NotMeasured as exc:
        raise MismatchError(str(exc)) from exc
    v, r, pts = lock_search(c, deck, band, v0, d_lo[band], d_hi[band], vlo, vhi)
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {v:.5f}")
    print(f"stage_rise_ps = {r['rise'] * 1e12:.4f}")
    print(f"stage_fall_ps = {r['fall'] * 1e12:.4f}")
    print(f"stage_supply_ua = {r['isup'] * 1e6:.3f}")
    kdr = fit.parallel([(run_point, (c, deck, band, v - KD_DV, c.T / 8, "kd_lo")),
                        (run_point, (c, deck, band, v + KD_DV, c.T / 8, "kd_hi"))])
    kd = -8 * (kdr[1]["rise"] - kdr[0]["rise"]) / (2 * KD_DV)
    print(f"kd_ps_per_v = {kd * 1e12:.2f}")
    p = probes(lib, c, band, v)
    print(f"vbn_v = {p['vbn']:.4f}")
    print(f"vbp_v = {p['vbp']:.4f}")
    print(f"istarve_n_ua = {p['in'] * 1e6:.3f}")
    print(f"istarve_p_ua = {p['ip'] * 1e6:.3f}")
    sidx = [i for i, d in enumerate(deck.devices) if d.name.lower().startswith(f"n{UNDER_TEST}_")]
    bidx = [i for i, d in enumerate(deck.devices) if d.name.lower().startswith(f"n{BIAS}_")]
    (ns, ms), (nb, mb) = fit.parallel([(sensitivities, (c, deck, band, v, sidx, "sens_stage")),
                                       (sensitivities, (c, deck, band, v, bidx, "sens_bias"))])
    for nom in (ns, nb):
        if abs(nom - r["rise"]) > 0.02e-12:
            raise MismatchError(f"the sensitivity run's nominal stage delay {nom * 1e12:.4f} ps differs from the "
                                f"lock run's {r['rise'] * 1e12:.4f} ps")
    fins = {d.name: d.fins for d in deck.devices}
    st = shifts(ns, ms)
    for name, x in st.items():
        print(f"mismatch: stage {short(name, UNDER_TEST)} ({fins[name]:g} fins, "
              f"{1e3 * taps.sigma(fins[name]):.2f} mV): {x * 1e12:+.4f} ps")
        print(f"stage_{short(name, UNDER_TEST)}_ps = {x * 1e12:.4f}")
    bs = {k: 100 * x / nb for k, x in shifts(nb, mb).items()}
    for name, x in bs.items():
        print(f"mismatch: bias {short(name, BIAS)} ({fins[name]:g} fins, "
              f"{1e3 * taps.sigma(fins[name]):.2f} mV): {x:+.3f}% of the line's delay")
        print(f"bias_{short(name, BIAS)}_pct = {x:.4f}")
    sig = rss([x * 1e12 for x in st.values()])
    print(f"stage_sigma_ps = {sig:.4f}")
    print(f"stage_sigma_pct = {100 * sig / (ns * 1e12):.4f}")
    print(f"bias_sigma_pct = {rss(list(bs.values())):.4f}")
    top = sorted(st, key=lambda k: -abs(st[k]))[:3]
    print("mismatch: largest in the stage: " + ", ".join(f"{short(k, UNDER_TEST)} {st[k] * 1e12:+.3f} ps"
                                                         for k in top))
    top = sorted(bs, key=lambda k: -abs(bs[k]))[:3]
    print("mismatch: largest in the bias: " + ", ".join(f"{short(k, BIAS)} {bs[k]:+.3f}%" for k in top))
    print(f"mismatch: bench time {(time.monotonic() - start) / 60:.2f} minutes", flush=True)
    return 0


def main(argv=None) -> int:
    c = loop.Corner()
    try:
        return bench(c)
    except (runner.RunError, fit.FitError, taps.DeckError) as exc:
        print(f"mismatch: simulation failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    except (MismatchError, delay_line.NotMeasured, ValueError) as exc:
        print(f"mismatch: not measured at {c.name}: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
