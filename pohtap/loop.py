"""The loop bench: the whole transistor deck of pohtap, started as after band search, run to lock.

    python3 -m pohtap.loop loop          (signoff's `loop` bench; every leaf in its `cell`)

Steps, all in this corner's own folder ($SIGNOFF_DIR), sharing nothing with another bench:
1. forced points: the pump cell with ffast (then fslow) held high gives V_fast and V_slow, the inset ends
   of the control range that the start-up forces;
2. band search (the architecture's, loop open, on the transistor receiver, bias and line): binary over
   the bands, each run at V_fast and at V_slow; a band qualifies when its fast end is below T and its slow
   end above it, and of two qualifying neighbours the one whose lock point (interpolated) lies nearer
   mid-range is kept (second review, case 6, asks the logic for more: doc/design_review.rst);
3. the whole deck (spice/pohtap.spice: receiver, line, bias, detector, pump, divider, samplers, rotator
   with its lane load), logic settings held by ideal sources: vctrl forced to V_fast, released, the
   detector armed between ref edges, the pump enabled; the rotator held at a fixed position;
4. the specification's measurements over the last 128 cycles (pohtap.measure): lock is shown when
   e(n) = t(P8, n) - t(P0, n+1) stays within 4 ps for all of them; only then are static_phase_error_ps,
   dj_pp_ps and (at tt) power_mw printed. A run that never locks says so and prints none of them.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import edges, measure, runner

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

# Run lengths by count (cycles and steps), not by seconds.
STEPS_PER_CYCLE = 200          # the specification's least for jitter and sub-picosecond timing
LOCK_CYCLES = 128              # the specification's lock window
SETTLE_CYCLES = 55             # acquisition before the window: g = 0.048 (ss) to 0.067 (ff) takes a 23 ps (ss)
                               # or 65 ps (ff) start to about 1.5 ps in 55 cycles; the window then asks 128
                               # cycles inside 4 ps
BAND_CYCLES = 6                # cycles of the tuning run (it starts from its operating point)
T_FORCE_CYCLES = 20            # vctrl held at V_fast after start: the bias and the pump start at their operating
                               # point, but the line, starting from zero, kicks vbp by some 70 mV through its
                               # starve gates, which takes some 6 ns to recover
POSITION = 16                  # rotator position held in the loop deck (phase 0, code 16)
TRIM = 32                      # trim word held (mid-range)


class Corner:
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


def _input_sources(c: Corner) -> str:
    """The forwarded clock: two ideal sources, 0.3 V pp around vdd/2, antiphase, 50% duty, 30 ps edges."""
    T = c.T
    lo, hi = c.vdd / 2 - 0.15, c.vdd / 2 + 0.15
    td = T / 4
    pw = T / 2 - 30e-12
    return (f"Vckp ckp 0 pulse({lo:.6g} {hi:.6g} {td:.6g} 30p 30p {pw:.6g} {T:.6g})\n"
            f"Vckn ckn 0 pulse({hi:.6g} {lo:.6g} {td:.6g} 30p 30p {pw:.6g} {T:.6g})\n")


def _bits(prefix: str, value: int, n: int, vdd: float) -> str:
    return "".join(f"V{prefix}{k} {prefix}{k} 0 {vdd if (value >> k) & 1 else 0}\n" for k in range(n))


def subckt_nets(name: str) -> tuple[list[str], list[str]]:
    """The ports and the inner nets of a leaf cell, read from the netlist signoff gives this run."""
    try:
        top = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError:
        raise runner.RunError("SIGNOFF_NETLIST is not set") from None
    files, text = [top], []
    for f in files:
        for line in f.read_text().splitlines():
            if line.lower().startswith(".include"):
                files.append(Path(line.split(None, 1)[1].strip().strip('"').strip("'")))
            else:
                text.append(line)
    ports, nets, inside = None, [], False
    for line in text:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0].upper() in "NCR":
            nets += words[1:5] if words[0][0].upper() == "N" else words[1:3]
    if ports is None:
        raise runner.RunError(f"cell {name} is not in the netlist of this run")
    inner = sorted({n for n in nets if n not in ports and n not in ("0", "vss", "vdd")})
    return ports, inner


def forced_points(c: Corner) -> dict:
    """V_fast and V_slow from the pump cell's own force switches, with the bias cell's and the pump's
    operating point at V_fast (pump disabled, ffast high: the state in which the loop deck starts). The
    loop deck starts from zero (the detector has no DC operating point) and takes the bias's and the
    pump's nodes from here, so that their decoupling and amplifiers need not settle from zero."""
    body = f"""* forced points of the pump, and the bias at each
Vdd vdd 0 {{vdd}}
xb1 vf ibn1 vbnf vbpf vdd 0 bias
xf 0 vdd 0 vdd 0 vdd 0 ibn1 vf vdd 0 cp
xb2 vs ibn2 vbns vbps vdd 0 bias
xs 0 vdd 0 vdd 0 0 vdd ibn2 vs vdd 0 cp
.tran {c.step:.4g} 20p
"""
    deck = runner.build_deck(body)
    names = ["vf", "vs", "vbnf", "vbpf", "vbns", "vbps", "ibn1"]
    inner = {"xb1": subckt_nets("bias")[1], "xf": subckt_nets("cp")[1]}
    vecs = [f"v({n})" for n in names] + [f"v({x}.{n})" for x, nets in inner.items() for n in nets]
    v = runner.run(deck, c.folder / "forced", vectors=vecs, tstop=20e-12)
    fp = {n: float(v[f"v({n})"][0]) for n in names}
    # initial conditions of the loop deck: the same nodes under the loop deck's names
    where = {"xb1": "xtop.xdll.xbias", "xf": "xtop.xdll.xcp"}
    ic = {f"xtop.xdll.xbias.{n}": float(v[f"v(xb1.{n})"][0]) for n in inner["xb1"]}
    ic.update({f"{where['xf']}.{n}": float(v[f"v(xf.{n})"][0]) for n in inner["xf"]})
    ic.update({"vctrl": fp["vf"], "xtop.vbn": fp["vbnf"], "xtop.vbp": fp["vbpf"], "xtop.xdll.ibn": fp["ibn1"]})
    fp["ic"] = ic
    return fp


def band_delays(c: Corner, fp: dict[str, float], band: int) -> tuple[float | None, float | None]:
    """D = t(P8) - t(P0) of the line in one band at V_fast and at V_slow (one run, two lines, each
    with its own receiver as in the loop). None where no edge is followed through the line: it loses
    pulses where D nears 2T, and such an end is no candidate."""
    bits = " ".join("vdd" if (band >> k) & 1 else "0" for k in range(3))
    tstop = BAND_CYCLES * c.T
    lines, vecs = [], []
    for end in ("f", "s"):
        taps = " ".join(f"{end}_p{k}" for k in range(9))
        lines.append(f"xrx{end} ckp ckn ck{end} vdd 0 rx")
        lines.append(f"xl{end} ck{end} vbn{end} vbp{end} {bits} {taps} vdd 0 vcdl")
        vecs += [f"v({end}_p{k})" for k in range(9)]
    body = f"""* tuning of the line: band {band} at both forced points
.include {SPICE / 'vcdl.spice'}
Vdd vdd 0 {{vdd}}
{_input_sources(c)}Vf vctrlf 0 {fp["vf"]:.6g}
Vs vctrls 0 {fp["vs"]:.6g}
xbf vctrlf ibnf vbnf vbpf vdd 0 bias
xbs vctrls ibns vbns vbps vdd 0 bias
{chr(10).join(lines)}
.option method=trap
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    deck = runner.build_deck(body)
    v = runner.run(deck, c.folder / f"band{band}", vectors=vecs, tstop=tstop)
    t = v["time"]
    out = []
    for end in ("f", "s"):
        taps = [edges.crossings(t, v[f"v({end}_p{k})"], c.vdd / 2) for k in range(9)]
        out.append(_walk_delay(taps, c.T))
    return out[0], out[1]


def _walk_delay(taps: list[np.ndarray], T: float) -> float | None:
    """D of the latest P0 edge whose edge reached P8, followed tap by tap: a stage is far shorter
    than T/2, so each tap's edge is the first edge of the next tap after it. None if no edge made it
    through, or if a hop is not shorter than T/2 (a pulse lost or a runt in the line)."""
    for t0 in taps[0][::-1]:
        t_k, ok = t0, True
        for nxt in taps[1:]:
            later = nxt[nxt > t_k]
            if len(later) == 0 or later[0] - t_k >= T / 2:
                ok = False
                break
            t_k = later[0]
        if ok:
            return float(t_k - t0)
    return None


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


def loop_deck(c: Corner, band: int, fp: dict[str, float]) -> tuple[str, float]:
    T = c.T
    t_release = T_FORCE_CYCLES * T
    t_arm = t_release + 0.5 * T
    ncyc = T_FORCE_CYCLES + SETTLE_CYCLES + LOCK_CYCLES + 2
    tstop = ncyc * T
    vdd = c.vdd
    ic = "".join(f".ic v({n})={x:.6g}\n" for n, x in fp["ic"].items())
    body = f"""* pohtap: the whole transistor deck in lock (loop bench)
.include {SPICE / 'pohtap.spice'}
Vdd_dll vdd 0 {{vdd}}
Vdd_rot vddr 0 {{vdd}}
{_input_sources(c)}* logic settings, held by ideal sources: vctrl forced to V_fast, released, detector armed, pump on
Vffast ffast 0 pwl(0 {vdd} {t_release:.6g} {vdd} {t_release + 20e-12:.6g} 0)
Vfslow fslow 0 0
Varm arm 0 pwl(0 0 {t_arm:.6g} 0 {t_arm + 20e-12:.6g} {vdd})
Vcpen cp_en 0 pwl(0 0 {t_arm:.6g} 0 {t_arm + 20e-12:.6g} {vdd})
Vrstb rstb 0 pwl(0 0 {T:.6g} 0 {T + 20e-12:.6g} {vdd})
{_bits('b', band, 3, vdd)}{_bits('pos', POSITION, 8, vdd)}{_bits('t', TRIM, 6, vdd)}Vld ld 0 0
Vdcal dcal 0 0
Vcalen cal_en 0 0
Vchop chop 0 0
xtop ckp ckn arm cp_en ffast fslow b0 b1 b2 rstb pos0 pos1 pos2 pos3 pos4 pos5 pos6 pos7 ld
+ t0 t1 t2 t3 t4 t5 dcal cal_en chop p0 p8 vctrl lane calq ckl vdd vddr 0 pohtap
.ic v(vdd)={c.vdd:.6g} v(vddr)={c.vdd:.6g}
{ic}.ic v(xtop.xrot.xdl.vbl)={fp["vbnf"]:.6g} v(xtop.xrot.xdr.vbl)={fp["vbnf"]:.6g}
.option method=trap klu
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g} uic
"""
    return body, tstop


def run_loop(c: Corner):
    fp = forced_points(c)
    vfast, vslow = fp["vf"], fp["vs"]
    print(f"loop: {c.name}: forced points V_fast = {vfast:.4f} V, V_slow = {vslow:.4f} V")
    band, vlock, table = band_search(c, fp)

    def ps(d):
        return "unreadable (pulses lost in the line)" if d is None else f"{d * 1e12:.1f} ps"
    for b in sorted(table):
        print(f"loop: band {b}: D = {ps(table[b][0])} at V_fast, {ps(table[b][1])} at V_slow")
    print(f"loop: band {band} kept (lock point about {vlock:.3f} V)")
    body, tstop = loop_deck(c, band, fp)
    deck = runner.build_deck(body)
    vecs = ["v(ckp)", "v(p0)", "v(p8)", "v(vctrl)", "i(vdd_dll)", "i(vdd_rot)"]
    v = runner.run(deck, c.folder / "loop", vectors=vecs, tstop=tstop)
    t = v["time"]
    half = c.vdd / 2
    t_in = edges.crossings(t, v["v(ckp)"], half)
    t_p0 = edges.crossings(t, v["v(p0)"], half)
    t_p8 = edges.crossings(t, v["v(p8)"], half)
    tp8, e = measure.loop_errors(t_p8, t_p0, c.fin)
    np.savez(c.folder / "loop_trace.npz", t=t[:: max(1, len(t) // 20000)],
             vctrl=v["v(vctrl)"][:: max(1, len(t) // 20000)], tp8=tp8, e=e, fin=c.fin,
             corner=c.name, band=band)
    try:
        spe = measure.static_phase_error_ps(t_p8, t_p0, c.fin)
    except measure.NotLocked as exc:
        last = e[-LOCK_CYCLES:] if len(e) else e
        worst = float(np.max(np.abs(last)) * 1e12) if len(last) else float("nan")
        print(f"loop: no lock shown at {c.name}: e(n) left the 4 ps window within the last "
              f"{LOCK_CYCLES} cycles (largest |e| there {worst:.2f} ps); no figure is printed ({exc})")
        return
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
    inside = np.flatnonzero(np.abs(e) > 4e-12)
    t_lock = float(tp8[inside[-1] + 1]) if len(inside) else float(tp8[0])
    print(f"loop: inside 4 ps from {t_lock * 1e9:.2f} ns to the end ({tstop * 1e9:.1f} ns)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=["loop"], help="loop: the whole transistor deck")
    args = ap.parse_args(argv)
    c = Corner()
    try:
        run_loop(c)
    except runner.RunError as exc:
        print(f"loop: simulation failed at {c.name}: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
