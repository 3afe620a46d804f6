"""The loop bench: the whole transistor deck of pohtap, started as after band search, run to lock.

    python3 -m pohtap.loop loop          (signoff's `loop` bench; every leaf in its `cell`)

Steps, all in this corner's own folder ($SIGNOFF_DIR), sharing nothing with another bench:
1. forced points: the pump cell with ffast (then fslow) held high gives V_fast and V_slow, the inset ends
   of the control range that the start-up forces;
2. band choice: the receiver and the delay line in every band, at V_fast and at V_slow, give the tuning
   table D(band, end); the band kept is the architecture's: its fast end below T and its slow end above
   it, and of two such bands the one whose lock point (interpolated) lies nearer mid-range;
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
SETTLE_CYCLES = 150            # acquisition budget before the window (g ~ 0.06: about 40 cycles from a band end)
BAND_CYCLES = 6                # cycles of the tuning run
T_FORCE_CYCLES = 4             # vctrl held at V_fast this long (the loop cap is also started there)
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


def forced_points(c: Corner) -> tuple[float, float]:
    """V_fast and V_slow from the pump cell's own force switches (DC operating point)."""
    body = f"""* forced points of the pump
Vdd vdd 0 {{vdd}}
xb1 0 ibn1 vbn1 vbp1 vdd 0 bias
xf 0 vdd 0 vdd 0 vdd 0 ibn1 vf vdd 0 cp
xb2 0 ibn2 vbn2 vbp2 vdd 0 bias
xs 0 vdd 0 vdd 0 0 vdd ibn2 vs vdd 0 cp
.tran {c.step:.4g} 20p
"""
    deck = runner.build_deck(body)
    v = runner.run(deck, c.folder / "forced", vectors=["v(vf)", "v(vs)"], tstop=20e-12)
    return float(v["v(vf)"][0]), float(v["v(vs)"][0])


def band_table(c: Corner, vfast: float, vslow: float) -> dict[tuple[int, str], float]:
    """D = t(P8) - t(P0) of the line in each band at both forced points (one run, sixteen lines)."""
    lines = []
    vecs = []
    for b in range(8):
        bits = " ".join("vdd" if (b >> k) & 1 else "0" for k in range(3))
        for end, vb in (("fast", "f"), ("slow", "s")):
            name = f"b{b}{end[0]}"
            taps = " ".join(f"{name}_p{k}" for k in range(9))
            lines.append(f"x{name} ck vbn{vb} vbp{vb} {bits} {taps} vdd 0 vcdl")
            vecs += [f"v({name}_p0)", f"v({name}_p8)"]
    tstop = BAND_CYCLES * c.T
    body = f"""* tuning of the line: every band at both forced points
.include {SPICE / 'vcdl.spice'}
Vdd vdd 0 {{vdd}}
{_input_sources(c)}xrx ckp ckn ck vdd 0 rx
Vf vctrlf 0 {vfast:.6g}
Vs vctrls 0 {vslow:.6g}
xbf vctrlf ibnf vbnf vbpf vdd 0 bias
xbs vctrls ibns vbns vbps vdd 0 bias
{chr(10).join(lines)}
.option method=trap
.tran {2 * c.step:.4g} {tstop:.6g} 0 {2 * c.step:.4g}
"""
    deck = runner.build_deck(body)
    v = runner.run(deck, c.folder / "bands", vectors=vecs, tstop=tstop)
    t = v["time"]
    table = {}
    for b in range(8):
        for end in ("fast", "slow"):
            name = f"b{b}{end[0]}"
            p0 = edges.crossings(t, v[f"v({name}_p0)"], c.vdd / 2)
            p8 = edges.crossings(t, v[f"v({name}_p8)"], c.vdd / 2)
            # the line starts at rest: the k-th P8 edge is launched by the k-th P0 edge
            n = min(len(p0), len(p8))
            if n < 2:
                raise runner.RunError(f"band {b} at the {end} end: too few edges to read its delay")
            table[(b, end)] = float(p8[n - 1] - p0[n - 1])
    return table


def choose_band(table, c: Corner, vfast: float, vslow: float) -> tuple[int, float]:
    """The architecture's rule; returns the band and its interpolated lock point."""
    mid = 0.5 * (vfast + vslow)
    best = None
    for b in range(8):
        dfast, dslow = table[(b, "fast")], table[(b, "slow")]
        if dfast < c.T < dslow:
            vlock = vfast + (c.T - dfast) / (dslow - dfast) * (vslow - vfast)
            if best is None or abs(vlock - mid) < abs(best[1] - mid):
                best = (b, vlock)
    if best is None:
        raise runner.RunError("no band brackets T between its forced points: the line does not cover fin here")
    return best


def loop_deck(c: Corner, band: int, vfast: float) -> tuple[str, float]:
    T = c.T
    t_release = T_FORCE_CYCLES * T
    t_arm = t_release + 0.5 * T
    ncyc = T_FORCE_CYCLES + SETTLE_CYCLES + LOCK_CYCLES + 2
    tstop = ncyc * T
    vdd = c.vdd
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
.ic v(vctrl)={vfast:.6g}
.option method=trap
.tran {c.step:.4g} {tstop:.6g} 0 {c.step:.4g}
"""
    return body, tstop


def run_loop(c: Corner):
    vfast, vslow = forced_points(c)
    print(f"loop: {c.name}: forced points V_fast = {vfast:.4f} V, V_slow = {vslow:.4f} V")
    table = band_table(c, vfast, vslow)
    for b in range(8):
        print(f"loop: band {b}: D = {table[(b, 'fast')] * 1e12:.1f} ps at V_fast, "
              f"{table[(b, 'slow')] * 1e12:.1f} ps at V_slow")
    band, vlock = choose_band(table, c, vfast, vslow)
    print(f"loop: band {band} kept (lock point about {vlock:.3f} V)")
    body, tstop = loop_deck(c, band, vfast)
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
    window = measure.lock_window(e, LOCK_CYCLES)
    t0, t1 = float(tp8[window][0]), float(tp8[window][-1])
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
