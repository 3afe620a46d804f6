# pohtap

A multiphase delay-locked clock for the receive side of a many-lane forwarded-clock die-to-die link:
2.5 GHz (2.0 to 3.0 GHz) on ASAP7 low-threshold FinFETs, 0.7 V ±5%, -40 to 125 °C, pre-layout on predictive
models. The DLL hands eight phases 50 ps apart to a per-lane rotator: an 8:1 phase selector and a 5-bit
constant-slope capacitor-DAC digital-to-time converter with a 1.5625 ps step (256 positions a period).
The forwarded clock is specified at 50% duty. At lock the samplers read P0 just after its fall, so a duty a
few percent above 50% stops the logic from declaring lock: a 53% input at ff, 2.5 GHz, fails (doc/failures.md,
lock detection at an input duty above 50%). As built, a position step can drop a lane edge: down-steps across
a phase boundary (for example 128 to 127, or 0 to 255) fail at tt (doc/failures.md, position steps as built).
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
in a clean clone of commit 14dd427, 2026-12-22: 53.2 minutes in all on an otherwise idle machine; pytest 498
passed, the reset test PASS, the spec stage 2,401 s, the four planted faults caught (764 s); it ended SIGNOFF
OPEN, every failing item on `signoff/pending`. Every row's figure equals that of the run of 020e1fb before it.
The commits after 14dd427 change docs, signoff/pending, comments in rtl/ and the rotator bench (outside
`make test`) with its test. `.ci/run` on a clean clone of 2015d09, 2026-12-24, empty HOME, printed the same
table (pytest 498 passed, the four faults caught, SIGNOFF OPEN) in 115.4 minutes: the spec stage 5,163 s and
the faults 1,692 s, every bench at about twice its CPU-minutes of the 14dd427 run (doc/failures.md, cost of
the sign-off run), and the lock check not made (no ../shared beside that clone).
Signoff's table `build/signoff/pohtap/spec/table.md` of that run, copied as it was
written:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Shortest line delay: fastest band, control at the fast end of the charge pump's compliance | at most 333 | 321.3 | ps | ss | 218.31 | 321.3 | met |
| Longest line delay: slowest band, control at the slow end of the charge pump's compliance | at least 500 | 618.17 | ps | ff | 618.17 | 1026.7 | met |
| Least overlap of two adjacent bands | at least 5 | 7.68 | % | ss | 7.68 | 41.289 | met |
| Tap position error, peak over the taps, mean plus 3 sigma over 30 mismatch samples, untrimmed | at most 3 | 11.022 | ps | ff | 7.7402 | 11.022 | missed |
| Rotator INL over 256 positions, endpoint fit, after gain trim | at most 1 |  | LSB |  |  |  | not measured |
| Rotator DNL at the eight phase boundaries, after gain trim | at most 0.5 |  | LSB |  |  |  | not measured |
| Static phase error in lock, untrimmed (transistors) | at most 4 | 1.3046 | ps | ss | 0.2205 | 1.3046 | met |
| Deterministic jitter at the last tap in lock, peak to peak (transistors) | at most 2 | 0.2328 | ps | ss_cold | 0.129 | 0.2328 | met |
| Supply power in lock with one rotator driving its lane load (transistors) | at most 1.2 | 0.5741 | mW | tt | 0.5741 | 0.5741 | met |
| Model against transistors: response to a 20 ps input phase step | at most 20 | 13.3 | % | tt | 6.19 | 13.3 | met |
| Lock from cold start, phase error settled inside 4 ps (model) | at most 400 | 322.11 | ns | ss fin=2000000000.0 | 149.67 | 322.11 | met |
| Failed checks of the logic's bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock period that the flow's constraints time (375 MHz) | at most 2.667 |  | ns |  |  |  | not measured |
| Worst setup slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack after routing, over the flow's corners | at least 0 |  | ns |  |  |  | not measured |
| Rule violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Supply-induced jitter at the last tap, 20 mV peak to peak ripple at 100 MHz | at most 3 |  | ps |  |  |  | not measured (stretch) |
| Random jitter of the DLL and one rotator, 10 kHz to 1.25 GHz (estimate) | at most 1 |  | ps |  |  |  | not measured (stretch) |

Per corner in that run (`build/signoff/pohtap/spec/<bench>/<corner>/command.log`; CPU-minutes as each bench
prints them):

| Corner | delay_min / delay_max (ps) | band_overlap (%) | tap_error_det (ps) | line power (uW) | tap_error 3 sigma / max (ps) | static phase error (ps) | DJ pp (ps) | step_error_pct | lock_ns 2.0 / 2.5 / 3.0 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 259.766 / 756.918 | 26.311 | 0.4401 | 154.53 | 8.6452 / 8.1060 | 0.5053 | 0.1290 | 13.30 | 184.49 / 173.11 / 200.75 |
| ss | 321.298 / 885.494 | 7.680 | 0.3224 | 130.09 | 7.7402 / 7.1596 | 1.3046 | 0.2315 | 6.19 | 322.11 / 192.68 / 152.79 |
| ss_cold | 304.730 / 1026.699 | 24.530 | 0.3218 | 110.72 | 10.4966 / 9.2831 | 0.3409 | 0.2328 | 9.44 | 222.94 / 201.82 / 185.91 |
| ff | 218.307 / 618.166 | 41.289 | 0.6466 | 206.05 | 11.0216 / 9.3642 | 0.2205 | 0.1837 | 12.43 | 241.37 / 149.67 / 182.41 |

Power at tt 0.5741 mW. The loop bench's logic reads locked = 1, dwell 10 of 10, at every corner. Every taps seed
locks in a band at every corner; the tap error stays far over its 3 ps from the delay stage's own mismatch
(design review H1, `signoff/pending`). The logic bench: 122 checks, 0 failures. The four planted faults were
caught: lockdet_dwell and logic_vhi_ignored by the logic bench, cp_sink_quarter by lock_time, band_bits_swapped
by band_overlap. The rotator bench is not in that run (`signoff/pending`, bench-rotator, for its cost); the
sweep edges of `make rotator` at each corner, read again by the bench's `--edges` after its p0 count was mended,
give inl_lsb 0.1884 / 0.3831 / 0.1452 / 0.3214 and dnl_boundary_lsb 0.1662 / 0.3245 / 0.0987 / 0.2318 (tt / ss /
ss_cold / ff; trims 21 / 40 / 51 / 8; doc/failures.md, the rotator bench's start). Each bench's cost against its budget:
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
  sweep edges of its run at tt (`make rotator CORNER=tt` on 14dd427's tree before its p0 count was mended),
  read again by the bench's `--edges` on 14dd427: trim 21, INL 0.1884 LSB, boundary DNL 0.1662 LSB
  (doc/failures.md, the rotator bench's start).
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
