# pohtap

A multiphase delay-locked clock for the receive side of a many-lane forwarded-clock die-to-die link:
2.5 GHz (2.0 to 3.0 GHz) on ASAP7 low-threshold FinFETs, 0.7 V ±5%, -40 to 125 °C, pre-layout on predictive
models. The DLL hands eight phases 50 ps apart to a per-lane rotator: an 8:1 phase selector and a 5-bit
constant-slope capacitor-DAC digital-to-time converter with a 1.5625 ps step (256 positions a period).
The requirement and its check: `../shared/specification.md` and `signoff/pohtap.limits.toml` (locked);
the plan: `../shared/architecture.md`; the faults of its review and their tests: `doc/review.md`,
`doc/design_review.rst`.

This is a first cut: every block is a transistor circuit that works in the loop, and the loop is closed at the
typical corner. What is not met or not built yet is listed, with its reason, in `signoff/pending`.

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
   lane vs replica ─►[arb]─ calq;   pos<7:0> ─►[tapff ×8] on P4
```

Leaf cells are xschem schematics in `cells/` (one block a file, the reason for each size beside its device);
the levels above are hand-written SPICE in `spice/` (`vcdl.spice`, `dll.spice`, `rotator.spice`,
`pohtap.spice`). Each leaf has its ngspice deck in `benches/`. `behav/` holds the behavioural stand-ins with the
leaves' names and ports, on which the loop was first closed. `pohtap/` is the Python: the ngspice runner, the
raw-file reader, edge extraction, the specification's measurements, the loop bench and the plots.

## Results

<!-- results: copied from spec/table.md of the run named below; see "Where the figures come from" -->
The table is signoff's own (`build/signoff/pohtap/spec/table.md`), from the run named under it.

RESULTS_TABLE

## Where the figures come from

- Rows: `signoff run signoff/pohtap.toml` as `make test` runs it (every bench at tt, ss and ff).
- Leaf figures (`benches/*.sp`): `signoff sim signoff/pohtap.toml BENCH --corner C` prints them; the first-cut
  figures quoted in `doc/failures.md` and `signoff/pending` come from those runs of this issue.
- Lock transient: `doc/lock_transient.png`, drawn by `pohtap/plots.py` from the loop bench's run at tt
  (`make`).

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
