# pohtap

A multiphase delay-locked clock for the receive side of a many-lane forwarded-clock die-to-die link:
2.5 GHz (2.0 to 3.0 GHz) on ASAP7 low-threshold FinFETs, 0.7 V ±5%, -40 to 125 °C, pre-layout on predictive
models. The DLL hands eight phases 50 ps apart to a per-lane rotator: an 8:1 phase selector and a 5-bit
constant-slope capacitor-DAC digital-to-time converter with a 1.5625 ps step (256 positions a period).
The requirement and its check: the pohtap specification and its locked limits, `signoff/pohtap.limits.toml`;
the plan: the pohtap architecture; the faults found in it and in the first loop, with their tests:
`doc/design_review.rst` (after the Design review of the plan).

This is a first cut: every block is a transistor circuit, the control logic is synthesisable SystemVerilog
(`rtl/`), and a behavioural model (`model/`), fitted at each corner to block simulations that its bench runs,
carries cold start, band search and trim with the logic through ngspice's d_cosim. Results and what they come
from: Results below. What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Block diagram

```
 ckp,ckn ─►[rx]─ck─►[dummy stage]─n0─►[stage 1]─n1─► … ─►[stage 8]─n8─►[dummy stage load]
                 │               │              │                │
                 │           [tapbuf]─P0    [tapbuf]─P1  …   [tapbuf]─P8     every tap a side branch (F8)
                 └─►[div8]─ckl (fin/8, to the logic)
   P0 ──ref──►[pfd]◄──fb── P8    up/dn ─►[cp + Cloop 0.4 pF]─vctrl─►[bias]─vbn,vbp─► stages, DTC ramps
   [bias]: PTAT reference ─ibn─► pump currents (loop gain independent of vdd and R)
   arm (start-up guard), cp_en, ffast/fslow (forced inset ends of vctrl), band<2:0>: from the logic
   P0..P7 ─►[tapff ×8] on P4 + one buffer ─ tq<7:0>;   P8 ─►[tapff] on P0 ─ pq
   P8 also drives a dummy sampler clock pin and a dummy sel8's six inputs: the detector's inputs carry equal loads
 rotator (one lane), taps wired to every selector in a cyclic Gray order:
   P(s) ─[sel8]─►[dtc]─►[obuf]─► lane (20 fF)          P(s+5), P(s+6) ─[sel8 ×2]─► lane DTC preset, share
   P(s+1) ─[sel8]─►[dtc]─►[obuf]─► 20 fF dummy          P(s+6), P(s+7) ─[sel8 ×2]─► replica preset, share
   pos<7:0> ─►[tapff ×8] on P4 ─ s<2:0> ─►[seldec]─ e<7:0>, eb<7:0> ─► all six sel8 (one decode)
   vbn ─► each dtc's own bias copy (vbl, 1 pF);   lane vs replica ─►[arb]─ calq
 logic (rtl/, clock ckl): reset ─► force fast ─► band search ─► pump on ─► arm ─► lock (the word's dwell)
   ─► chopped gain trim ─► run (the word watched: re-acquire, harmonic restart); registers; position walk
```

Leaf cells are xschem schematics in `cells/` (one block a file, the reason for each size beside its device);
the levels above are hand-written SPICE in `spice/` (`vcdl.spice`, `dll.spice`, `rotator.spice`,
`pohtap.spice`). Each leaf has its ngspice deck in `benches/`. `behav/` holds the behavioural stand-ins with the
leaves' names and ports, on which the loop was first closed. `rtl/` is the control logic, one module a file
(`pohtap_ctrl.sv` the top; `seq.sv`, `lockdet.sv`, `trim.sv`, `regs.sv`, `poswalk.sv` and their helpers; the
d_cosim wrappers `pohtap_ctrl_cosim.sv` and `pohtap_ctrl_cosim32.sv`); `tests/rtl/tb_reset.sv` is its Icarus
reset test. `model/` is the behavioural loop: Verilog-A blocks through OpenVAF (`line.va`, `pump.va`,
`observe.va`, `dtc.va`) joined in `analog.cir` and closed around the logic in `loop.cir` (`model/README.md`
gives its equations). `pohtap/` is the Python: the ngspice runner, the raw-file reader, edge extraction, the
specification's measurements, the block fits (`fit.py`), the model bench (`model.py`), the logic bench
(`logic.py`), the loop bench (`loop.py`) and the plots.

## Results

Run: `bash .ci/run` (which calls `make test`, hence `signoff run signoff/pohtap.toml`) with an empty HOME in a
clean clone of commit 2287e4f, 2026-12-20: 26.9 minutes in all, ending SIGNOFF OPEN (every failing item is on
`signoff/pending`). Signoff's table `build/signoff/pohtap/spec/table.md` of that run, copied as it was written:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shortest line delay: fastest band, control at the fast end of the charge pump's compliance | at most 333 |  | ps |  |  |  | not measured |
| Longest line delay: slowest band, control at the slow end of the charge pump's compliance | at least 500 |  | ps |  |  |  | not measured |
| Least overlap of two adjacent bands | at least 5 |  | % |  |  |  | not measured |
| Tap position error, peak over the taps, mean plus 3 sigma over 30 mismatch samples, untrimmed | at most 3 |  | ps |  |  |  | not measured |
| Rotator INL over 256 positions, endpoint fit, after gain trim | at most 1 |  | LSB |  |  |  | not measured |
| Rotator DNL at the eight phase boundaries, after gain trim | at most 0.5 |  | LSB |  |  |  | not measured |
| Static phase error in lock, untrimmed (transistors) | at most 4 |  | ps |  |  |  | not measured |
| Deterministic jitter at the last tap in lock, peak to peak (transistors) | at most 2 |  | ps |  |  |  | not measured |
| Supply power in lock with one rotator driving its lane load (transistors) | at most 1.2 | 0.4308 | mW | tt | 0.4308 | 0.4308 | met |
| Model against transistors: response to a 20 ps input phase step | at most 20 |  | % |  |  |  | not measured |
| Lock from cold start, phase error settled inside 4 ps (model) | at most 400 |  | ns |  |  |  | not measured |
| Failed checks of the logic's bench | at most 0 |  |  |  |  |  | not measured |
| Clock period that the flow's constraints time (375 MHz) | at most 2.667 |  | ns |  |  |  | not measured |
| Worst setup slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Supply-induced jitter at the last tap, 20 mV peak to peak ripple at 100 MHz | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Random jitter of the DLL and one rotator, 10 kHz to 1.25 GHz (estimate) | at most 1 |  | ps |  |  |  | not measured (stretch) |

The loop bench of that run (its logs: `build/signoff/pohtap/spec/loop/<corner>/command.log`; the bench's time
from the file times of its command and its log, the four corners side by side):

| Corner | Band | First e after arming | Window means, first / last 32 cycles | Static phase error | DJ pp | Power | Bench time |
|---|---|---|---|---|---|---|---|
| tt | 2 | −4.80 ps | +3.024 / +3.006 ps | 3.01 ps | 0.16 ps | 0.431 mW | 25.9 min |
| ss | 1 | −5.62 ps | +3.731 / +3.846 ps | no lock: largest \|e\| 4.00 ps | | | 23.7 min |
| ss_cold | 0 | −7.62 ps | +4.090 / +4.084 ps | no lock: largest \|e\| 4.21 ps | | | 25.2 min |
| ff | 3 | −3.93 ps | +2.665 / +2.666 ps | 2.67 ps | 0.09 ps | 0.545 mW (not a row) | 26.0 min |

Lock is shown at tt and ff. At ss and ss_cold the loop settles, but its static error (about +3.8 and +4.1 ps)
leaves the 4 ps window, so those corners print no figure (`signoff/pending`, G7). Power at tt: 276 µW for the
DLL, 155 µW for the rotator with its lane load. `doc/lock_transient.png` is that run's tt trace.

## Where the figures come from

- Rows: `signoff run signoff/pohtap.toml` as `make test` runs it (every row's bench at tt, ss, ss_cold and ff;
  the leaf decks serve design and run with `signoff sim`).
- Leaf figures (`benches/*.sp`): `signoff sim signoff/pohtap.toml BENCH --corner C` prints them; the figures
  quoted in `doc/failures.md` and `signoff/pending` name the runs that made them.
- Tuning curves: `doc/tuning.png`, drawn by `pohtap/plots.py tuning` from the `vcdl` bench's logs of
  `signoff sim signoff/pohtap.toml vcdl --corner C` at tt, ss, ss_cold and ff on commit 2287e4f's cells.
- Lock transient: `doc/lock_transient.png`, drawn by `pohtap/plots.py lock` from the tt trace
  (`loop_trace.npz`) of the run named under Results; `make` draws it anew from its own loop run.

## Commands

```
make          # netlists the leaves, runs the model bench at tt (block fits, then the fitted model's cold start
              # with the logic through d_cosim at 2.0, 2.5 and 3.0 GHz), draws doc/cold_start.png: minutes
make loop     # the whole transistor loop at tt (the loop bench, about half an hour), draws the lock transient
make test     # the logic's lint and Icarus reset test, pytest, signoff run signoff/pohtap.toml, signoff/pending
```

Each prints its progress as it runs (the fits, the logic's state changes, each tenth of a long transient).
`.ci/run` installs what the project uses (Debian's make and g++, and numpy, scipy, matplotlib and pytest in a
venv of its own), checks that the machine's tools are there, and calls `make test`.

## Tools the project needs

- **signoff** (on this machine's PATH): the project's sign-off. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with the ASAP7 BSIM-CMG model (`$PDK_ROOT/asap7`), xschem 3.4, OpenVAF (the model's Verilog-A),
  Icarus Verilog (the reset test, the model's logic), Verilator with g++ (the logic bench, through
  `ngspice vlnggen`), Yosys with read_slang (the logic's lint), Python 3.11 with numpy, scipy, matplotlib and
  pytest, GNU make.
