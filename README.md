# pohtap

A multiphase delay-locked clock for the receive side of a many-lane forwarded-clock die-to-die link:
2.5 GHz (2.0 to 3.0 GHz) on ASAP7 low-threshold FinFETs, 0.7 V ±5%, -40 to 125 °C, pre-layout on predictive
models. The DLL hands eight phases 50 ps apart to a per-lane rotator: an 8:1 phase selector and a 5-bit
constant-slope capacitor-DAC digital-to-time converter with a 1.5625 ps step (256 positions a period).
The requirement and its check: the pohtap specification and its locked limits, `signoff/pohtap.limits.toml`;
the plan: the pohtap architecture; the faults found in it and in the first loop, with their tests:
`doc/design_review.rst` (after the Design review of the plan).

This is a first cut: every block is a transistor circuit. The whole transistor deck locks at tt and ff in a
settled window; at ss and ss_cold its static error, about 4 ps, leaves the lock window (see Results). What is
not met or not built yet is listed, with its reason, in `signoff/pending`.

## Block diagram

```
 ckp,ckn ─►[rx]─ck─►[dummy stage]─n0─►[stage 1]─n1─► … ─►[stage 8]─n8─►[dummy stage load]
                 │               │              │                │
                 │           [tapbuf]─P0    [tapbuf]─P1  …   [tapbuf]─P8     every tap a side branch (F8)
                 └─►[div8]─ckl (fin/8, to the logic)
   P0 ──ref──►[pfd]◄──fb── P8    up/dn ─►[cp + Cloop 0.4 pF]─vctrl─►[bias]─vbn,vbp─► stages, DTC ramps
   arm (start-up guard), cp_en, ffast/fslow (forced inset ends of vctrl), band<2:0>: from the logic
   P0..P7 ─►[tapff ×8] on P4 + one buffer ─ tq<7:0>;   P8 ─►[tapff] on P0 ─ pq
 rotator (one lane), taps wired to every selector in a cyclic Gray order:
   P(s) ─[sel8]─►[dtc]─►[obuf]─► lane (20 fF)          P(s+5), P(s+6) ─[sel8 ×2]─► lane DTC preset, share
   P(s+1) ─[sel8]─►[dtc]─►[obuf]─► 20 fF dummy          P(s+6), P(s+7) ─[sel8 ×2]─► replica preset, share
   pos<7:0> ─►[tapff ×8] on P4 ─ s<2:0> ─►[seldec]─ e<7:0>, eb<7:0> ─► all six sel8 (one decode)
   vbn ─► each dtc's own bias copy (vbl, 1 pF);   lane vs replica ─►[arb]─ calq
```

Leaf cells are xschem schematics in `cells/` (one block a file, the reason for each size beside its device);
the levels above are hand-written SPICE in `spice/` (`vcdl.spice`, `dll.spice`, `rotator.spice`,
`pohtap.spice`). Each leaf has its ngspice deck in `benches/`. `behav/` holds the behavioural stand-ins with the
leaves' names and ports, on which the loop was first closed. `pohtap/` is the Python: the ngspice runner, the
raw-file reader, edge extraction, the specification's measurements, the loop bench and the plots.

## Results

Loop bench runs of this design (`signoff sim signoff/pohtap.toml loop --corner tt`, and the same script with
the ss, ss_cold and ff settings; the four run side by side, 2026-12-20). The table of every row from a whole
`signoff run` follows below when CI has run it.

| Corner | Band | First e after arming | Window means, first / last 32 cycles | Static phase error | DJ pp | Power | Bench time |
|---|---|---|---|---|---|---|---|
| tt | 2 | −4.80 ps | +3.02 / +3.01 ps | 3.01 ps | 0.16 ps | 0.432 mW | 27.8 min |
| ss | 1 | −5.62 ps | +3.75 / +3.85 ps | no lock (largest \|e\| 4.00 ps) | | | 25.1 min |
| ss_cold | 0 | −7.62 ps | +4.10 / +4.08 ps | no lock (largest \|e\| 4.21 ps) | | | 26.6 min |
| ff | 3 | −3.93 ps | +2.67 / +2.67 ps | 2.67 ps | 0.09 ps | 0.547 mW (not a row) | 28.2 min |

Those runs settled 28 cycles before the window; the bench now settles 26 (its time at 30 minutes or less).
Power at tt: 276 µW for the DLL, 156 µW for the rotator with its lane load, against the limit of 1.2 mW.
`doc/lock_transient.png` is the tt trace.

## Where the figures come from

- Rows: `signoff run signoff/pohtap.toml` as `make test` runs it (every bench at tt, ss, ss_cold and ff).
- Leaf figures (`benches/*.sp`): `signoff sim signoff/pohtap.toml BENCH --corner C` prints them; the figures
  quoted in `doc/failures.md` and `signoff/pending` name the runs that made them.
- Tuning curves: `doc/tuning.png`, drawn by `pohtap/plots.py tuning` from the `vcdl` bench's logs of
  `signoff sim signoff/pohtap.toml vcdl --corner C` at tt, ss and ff on commit eef53b8's cells.
- Lock transient: `doc/lock_transient.png`, drawn by `pohtap/plots.py lock` from the tt trace
  (`loop_trace.npz`) of the run named under Results; `make` draws it anew from its own loop run.

## Commands

```
make          # netlists the leaves (xschem, then {cwire} on every net), runs the loop bench at tt, draws the lock transient
make test     # pytest, then signoff run signoff/pohtap.toml, then prints signoff/pending
```

`.ci/run` installs what the project uses (Debian's make, and numpy, scipy, matplotlib and pytest in a venv of
its own) and calls `make test`.

## Tools the project needs

- **signoff** (on this machine's PATH): the project's sign-off. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with the ASAP7 BSIM-CMG model (`$PDK_ROOT/asap7`), xschem 3.4, Python 3.11 with numpy, scipy,
  matplotlib and pytest, GNU make.
