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
in a clean clone of commit 367166d, 2026-12-22: 64.5 minutes in all, exit 0, ending SIGNOFF OPEN (every
failing item is on `signoff/pending`); pytest 489 passed, the reset test PASS, the spec stage 2,964 s, the
three planted faults caught (868 s). The commits after it change README.md, doc/ and
`signoff/pending` (rows met in it taken off, texts to its figures) only. Signoff's table `build/signoff/pohtap/spec/table.md` of that run, copied as it was
written:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shortest line delay: fastest band, control at the fast end of the charge pump's compliance | at most 333 | 317.1 | ps | ss | 206.51 | 317.1 | met |
| Longest line delay: slowest band, control at the slow end of the charge pump's compliance | at least 500 | 596.97 | ps | ff | 596.97 | 1064.8 | met |
| Least overlap of two adjacent bands | at least 5 |  | % |  |  |  | not measured |
| Tap position error, peak over the taps, mean plus 3 sigma over 30 mismatch samples, untrimmed | at most 3 |  | ps |  |  |  | not measured |
| Rotator INL over 256 positions, endpoint fit, after gain trim | at most 1 |  | LSB |  |  |  | not measured |
| Rotator DNL at the eight phase boundaries, after gain trim | at most 0.5 |  | LSB |  |  |  | not measured |
| Static phase error in lock, untrimmed (transistors) | at most 4 | 1.3143 | ps | ss | 0.1878 | 1.3143 | met |
| Deterministic jitter at the last tap in lock, peak to peak (transistors) | at most 2 | 0.2754 | ps | ss_cold | 0.1216 | 0.2754 | met |
| Supply power in lock with one rotator driving its lane load (transistors) | at most 1.2 | 0.5933 | mW | tt | 0.5933 | 0.5933 | met |
| Model against transistors: response to a 20 ps input phase step | at most 20 | 11.98 | % | ss | 6.28 | 11.98 | met |
| Lock from cold start, phase error settled inside 4 ps (model) | at most 400 | 321.42 | ns | ss fin=2000000000.0 | 122.91 | 321.42 | met |
| Failed checks of the logic's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock period that the flow's constraints time (375 MHz) | at most 2.667 |  | ns |  |  |  | not measured |
| Worst setup slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Supply-induced jitter at the last tap, 20 mV peak to peak ripple at 100 MHz | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Random jitter of the DLL and one rotator, 10 kHz to 1.25 GHz (estimate) | at most 1 |  | ps |  |  |  | not measured (stretch) |

The loop bench of that run (its logs: `build/signoff/pohtap/spec/loop/<corner>/command.log`; the whole
transistor deck in lock; g fitted to the tail of each step response, transistors on the DLL deck and the model
fitted at that corner; the lock detector is the logic's, through d_cosim in the whole deck, reading the
samplers and the pump cell's two comparators; CPU-minutes as the bench prints them):

| Corner | Band, lock vctrl | Window means (first / last 32) | Static phase error (ps) | DJ pp (ps) | Power (mW) | step_error_pct | g: transistors / model (tail) / model (fit) | Comparators after arming | Lock detector at the end | CPU-min |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2, 0.3523 V | +0.538 / +0.510 ps | 0.5171 | 0.2300 | 0.5933 | 6.94 | 0.0971 / 0.0875 / 0.0839 | never set | locked 1, count 10 of 10 | 37.86 |
| ss | 1, 0.3497 V | +1.318 / +1.314 ps | 1.3143 | 0.1867 | not a row | 11.98 | 0.0803 / 0.0738 / 0.0697 | never set | locked 1, count 10 of 10 | 35.81 |
| ss_cold | 0, 0.3517 V | +0.417 / +0.354 ps | 0.3720 | 0.2754 | not a row | 6.28 | 0.0612 / 0.0554 / 0.0532 | never set | locked 1, count 10 of 10 | 37.35 |
| ff | 5, 0.4285 V | +0.196 / +0.185 ps | 0.1878 | 0.1216 | not a row | 10.10 | 0.1042 / 0.0957 / 0.0940 | never set | locked 1, count 10 of 10 | 40.78 |

The model bench of that run (`model.lock_ns`, cold start with the logic from reset through its band search with
the inner forced points; each run fits its own corner and fin; the fit's CPU-minutes in brackets):

| Corner | 2.0 GHz | 2.5 GHz | 3.0 GHz |
|---|---|---|---|
| tt | 184.05 ns (2.98) | 172.59 ns (2.78) | 200.37 ns (2.51) |
| ss | 321.42 ns (2.49) | 191.92 ns (2.44) | 155.11 ns (2.22) |
| ss_cold | 220.67 ns (2.85) | 199.59 ns (2.75) | 183.49 ns (2.56) |
| ff | 243.46 ns (4.63) | 149.95 ns (4.13) | 122.91 ns (3.22) |

The delay-line bench of that run (`build/signoff/pohtap/spec/delay_line/<corner>/command.log`; the taps
bench's deck, every tap on its product load, no mismatch; a figure it could not measure is marked so):

| corner | compliance (V) | delay_min_ps | delay_max_ps | band_overlap_pct | lock band, vctrl | kd_lock_band_ps_per_v | tap_error_det_ps (worst tap; the line alone) | line / rest of the DLL (uW) | CPU-min |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1983 to 0.5360 | 254.052 | 758.472 | 29.633 | 2, 0.35256 V | 562.3 | 0.4430 (P1; 0.3927) | 154.5 / 173.4 | 10.37 |
| ss | 0.2167 to 0.4461 | 317.102 | 899.215 | 10.700 | 1, 0.34994 V | 546.6 | 0.3225 (P1; 0.3162) | 130.0 / 155.2 | 15.81 |
| ss_cold | 0.1726 to 0.5378 | 305.678 | 1064.777 | not measured (bands 4 and 6 not settled at their slow ends) | 0, 0.35150 V | 629.3 | 0.3187 (P1; 0.3111) | 110.7 / 123.5 | 14.94 |
| ff | 0.1714 to 0.6117 | 206.513 | 596.973 | 45.011 | 4, 0.39163 V | 586.7 | 0.6264 (P1; 0.5309) | 206.1 / 214.5 | 11.60 |

The taps bench of that run (`build/signoff/pohtap/spec/taps/<corner>/command.log`; 30 seeds of delvtrand on the
receiver, the line with its tap buffers and the bias, every tap on its product load): no figure at any corner,
since some seeds lock in no band (the bias's mismatch, signoff/pending bias-mismatch): seeds 7, 13, 24, 30 (tt),
4, 7, 13, 23, 28 (ss), 4, 7, 13, 23, 28, 30 (ss_cold), 3, 8, 24, 30 (ff). Over the seeds that locked (not the
row) the peaks' mean + 3 sigma reads 10.13 / 8.13 / 10.36 / 12.36 ps (tt / ss / ss_cold / ff) against 3 ps;
27.0 / 31.5 / 29.2 / 29.7 CPU-minutes.

The logic bench of that run: 122 checks, 0 failures. The three planted faults were caught: lockdet_dwell and
logic_vhi_ignored by the logic bench, cp_sink_quarter by lock_time (the patched pump's detector and pump do not
balance within the fit's skews, and no lock_ns is printed). Each bench's cost against its budget:
`doc/failures.md`, cost of the sign-off run.

## Where the figures come from

- Rows: `signoff run signoff/pohtap.toml` as `make test` runs it (every row's bench at tt, ss, ss_cold and ff;
  the leaf decks serve design and run with `signoff sim`).
- Leaf figures (`benches/*.sp`): `signoff sim signoff/pohtap.toml BENCH --corner C` prints them; the figures
  quoted in `doc/failures.md` and `signoff/pending` name the runs that made them.
- Tuning curves: `doc/tuning.png`, drawn by `pohtap/plots.py tuning` from `make tuning` (the `delay_line`
  bench's tuning mode, five points a band over the pump's compliance range, every tap on its product load) at
  tt and ss_cold on tree 4e2bfaa, the run named under each panel.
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
make tuning   # doc/tuning.png from the delay-line bench's tuning mode at tt and ss_cold (about 50 CPU-minutes)
signoff sim signoff/pohtap.toml taps --corner tt -j 1   # the taps bench (30 mismatch seeds) alone at one corner
make rotator  # the rotator bench (trim, 256 positions) at CORNER: not in make test yet (signoff/pending)
make rotator-trim  # the same to the trim only, with a run of codes 0 and 31 for the residue
```

Each prints its progress as it runs (the fits, the logic's state changes, each tenth of a long transient).
`make` and `make test` make the project's own Python venv first (`build/venv`, from `pyproject.toml`: numpy,
scipy, matplotlib, pytest) and put it first on PATH for the benches. `.ci/run` installs Debian's make and g++,
checks that the machine's tools are there, and calls `make test`.

## Tools the project needs

- **signoff** (on this machine's PATH): the project's sign-off. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`.
- ngspice 45 with the ASAP7 BSIM-CMG model (`$PDK_ROOT/asap7`), xschem 3.4, OpenVAF (the model's Verilog-A),
  Icarus Verilog (the reset test, the model's logic), Verilator with g++ (the logic bench, through
  `ngspice vlnggen`), Yosys with read_slang (the logic's lint), Python 3.11 with numpy, scipy, matplotlib and
  pytest, GNU make.
