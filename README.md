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
   each dtc takes its three edges through a gate (dtcgate): the lane's always on, the replica's on cal_en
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
(`logic.py`), the loop bench (`loop.py`), the delay-line bench (`delay_line.py`), the tap-error and rotator
measurements (`taperr.py`, `rotmeas.py`) and the plots.

## Results

Run: `bash .ci/run` (which calls `make test`, hence `signoff run -j 8 signoff/pohtap.toml`) with an empty HOME
in a clean clone of commit 5203140, 2026-12-21: 81 minutes in all, ending SIGNOFF OPEN (every failing item is
on `signoff/pending`; the commits after it change docs, the texts of pending rows and comments in
`signoff/pohtap.toml` only). Signoff's table
`build/signoff/pohtap/spec/table.md` of that run, copied as it was written:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shortest line delay: fastest band, control at the fast end of the charge pump's compliance | at most 333 | 311.73 | ps | ss | 204.57 | 311.73 | met |
| Longest line delay: slowest band, control at the slow end of the charge pump's compliance | at least 500 |  | ps |  |  |  | not measured |
| Least overlap of two adjacent bands | at least 5 |  | % |  |  |  | not measured |
| Tap position error, peak over the taps, mean plus 3 sigma over 30 mismatch samples, untrimmed | at most 3 |  | ps |  |  |  | not measured |
| Rotator INL over 256 positions, endpoint fit, after gain trim | at most 1 |  | LSB |  |  |  | not measured |
| Rotator DNL at the eight phase boundaries, after gain trim | at most 0.5 |  | LSB |  |  |  | not measured |
| Static phase error in lock, untrimmed (transistors) | at most 4 | 1.1931 | ps | ss | 0.0993 | 1.1931 | met |
| Deterministic jitter at the last tap in lock, peak to peak (transistors) | at most 2 | 0.4269 | ps | ss | 0.2007 | 0.4269 | met |
| Supply power in lock with one rotator driving its lane load (transistors) | at most 1.2 | 0.5532 | mW | tt | 0.5532 | 0.5532 | met |
| Model against transistors: response to a 20 ps input phase step | at most 20 | 18.95 | % | ss_cold | 4.22 | 18.95 | met |
| Lock from cold start, phase error settled inside 4 ps (model) | at most 400 | 184.82 | ns | ff fin=2000000000.0 | 81.87 | 184.82 | met |
| Failed checks of the logic's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock period that the flow's constraints time (375 MHz) | at most 2.667 |  | ns |  |  |  | not measured |
| Worst setup slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Supply-induced jitter at the last tap, 20 mV peak to peak ripple at 100 MHz | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Random jitter of the DLL and one rotator, 10 kHz to 1.25 GHz (estimate) | at most 1 |  | ps |  |  |  | not measured (stretch) |

The loop bench of that run (its logs: `build/signoff/pohtap/spec/loop/<corner>/command.log`; g fitted to the
tail of each step response, transistors on the DLL deck and the model fitted at that corner, and the model's
own Icp·KD/Cloop; the lock detector is the logic's, through d_cosim in the whole deck; the bench's time from
the file times of its command and its log, the four corners side by side with the delay-line bench's four and
the model's runs, eight benches at a time on eight cores, so each took longer than it does alone):

| Corner | Band | First e after arming | Window means (first / last 32) | Static phase error | DJ pp | Power | step_error_pct | g: transistors / model (tail) / model (fit) | Lock detector at the end | Bench time (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2 | +0.04 ps | +0.555 / +0.532 ps | 0.5384 | 0.2007 | 0.5532 | 4.22 | 0.0848 / 0.0862 / 0.0826 | locked 0, count 15 | 46.9 |
| ss | 1 | -2.34 ps | +1.258 / +1.169 ps | 1.1931 | 0.4269 | 0.4830 (not a row) | 8.12 | 0.0752 / 0.0708 / 0.0670 | locked 0, count 15 | 45.1 |
| ss_cold | 0 | -2.33 ps | +0.533 / +0.425 ps | 0.4562 | 0.3887 | 0.3679 (not a row) | 18.95 | 0.0675 / 0.0532 / 0.0527 | locked 0, count 15 | 48.9 |
| ff | 4 | +0.25 ps | +0.124 / +0.091 ps | 0.0993 | 0.2338 | 0.6797 (not a row) | 12.89 | 0.0739 / 0.0944 / 0.0928 | locked 0, count 15 | 51.6 |

The model bench of that run (`model.lock_ns`, cold start with the logic from reset; each run's time in
brackets; at 2.5 GHz the fit is the one the loop bench made at that corner, shared in the run):

| Corner | 2.0 GHz | 2.5 GHz | 3.0 GHz |
|---|---|---|---|
| tt | 127.29 ns (9.7 min) | 126.80 ns (0.6 min shared fit) | 125.23 ns (7.2 min) |
| ss | 154.86 ns (9.9 min) | 145.20 ns (0.1 min shared fit) | 138.96 ns (8.6 min) |
| ss_cold | 162.44 ns (10.1 min) | 153.16 ns (0.1 min shared fit) | 147.54 ns (8.2 min) |
| ff | 184.82 ns (13.2 min) | 104.59 ns (0.1 min shared fit) | 81.87 ns (10.1 min) |

The delay-line bench of that run (its logs: `build/signoff/pohtap/spec/delay_line/<corner>/command.log`;
every tap on its product load, the pohtap level held open; a figure it could not measure is marked so, and
signoff then finds no value for that row at that corner):

| corner | compliance (V) | delay_min_ps | delay_max_ps | band_overlap_pct | lock band, vctrl | kd_lock_band_ps_per_v | tap_error_det_ps (worst tap) | DLL supply (uW) | bench time (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1984 to 0.5357 | 250.525 | 844.072 | 31.883 | 2, 0.39322 V | 584.6 | 4.7784 (P4) | 285.41 | 36.8 |
| ss | 0.2168 to 0.4459 | 311.732 | not measured | not measured | 1, 0.37383 V | 552.2 | 6.6730 (P4) | 245.97 | 42.4 |
| ss_cold | 0.1727 to 0.5376 | 300.101 | not measured | not measured | 0, 0.33954 V | 612.0 | 5.2560 (P4) | 195.39 | 43.0 |
| ff | 0.1715 to 0.6115 | 204.574 | 658.077 | 47.108 | 4, 0.42607 V | 593.4 | 3.4962 (P4) | 366.64 | 36.5 |

The logic bench of that run (`build/signoff/pohtap/spec/logic/*/command.log`): 83 checks,
0 failures. Both planted faults were caught (lockdet_dwell by the logic bench, cp_sink_quarter
by lock_time: the patched pump's detector and pump do not balance within the fit's skews, and no lock_ns is
printed).

## Where the figures come from

- Rows: `signoff run signoff/pohtap.toml` as `make test` runs it (every row's bench at tt, ss, ss_cold and ff;
  the leaf decks serve design and run with `signoff sim`).
- Leaf figures (`benches/*.sp`): `signoff sim signoff/pohtap.toml BENCH --corner C` prints them; the figures
  quoted in `doc/failures.md` and `signoff/pending` name the runs that made them.
- Tuning curves: `doc/tuning.png`, drawn by `pohtap/plots.py tuning` (`make tuning`) from the `delay_line`
  bench's `tuning.csv` of `signoff sim signoff/pohtap.toml delay_line --corner C` at tt and ss_cold on commit
  cd9b160 (every tap on its product load, each band over the pump's compliance range).
- Lock transient: `doc/lock_transient.png`, drawn by `pohtap/plots.py lock` from the tt trace
  (`loop_trace.npz`) of the run named under Results; `make loop` draws it anew from its own loop run.
- Rotator INL and DNL: `doc/rotator_inl.png`, drawn by `pohtap/plots.py rotator` from the rotator bench's
  sweep edges of its run at tt on commit 7cd46b8 (`signoff sim` of the bench, now `make rotator`), measured
  again by the bench's `--edges` on commit c3fe91e: the trim had failed (signoff/pending, trim-dcal), INL
  6.01 LSB, boundary DNL 6.23 LSB.
- Cold start: `doc/cold_start.png`, drawn by `pohtap/plots.py cold` from the model bench's trace at tt,
  2.5 GHz (`model_trace.npz`) of the run named under Results; `make` draws it anew from its own run.

## Commands

```
make          # netlists the leaves, runs the model bench at tt (block fits, then the fitted model's cold start
              # with the logic through d_cosim at 2.0, 2.5 and 3.0 GHz), draws doc/cold_start.png: minutes
make loop     # the whole transistor loop at tt (the loop bench, about half an hour), draws the lock transient
make test     # the logic's lint and Icarus reset test, pytest, signoff run signoff/pohtap.toml, signoff/pending
signoff sim signoff/pohtap.toml taps --corner tt -j 1   # the taps bench (30 mismatch seeds) alone at one corner
make rotator  # the rotator bench (trim, 256 positions) at CORNER: not in make test yet (signoff/pending)
make rotator-trim  # the same to the trim only, with a run of codes 0 and 31 for the residue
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
