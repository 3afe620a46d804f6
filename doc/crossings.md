# Crossings

A crossing is a combination of conditions inside the specification's ranges (0.7 V ±5%, −40 to 125 °C, ideal
R and C ±15%, the tt, ss and ff processes) that none of the four locked corners holds. The locked corners move
process, supply, temperature and passives together, the way the slowest and fastest line would have them; a
block whose figure turns on one of them alone can miss at a point between. Three kinds were chosen for what they
separate. Slow and cold at low supply (ss, 0.665 V, −40 °C) is the temperature inversion of ASAP7 at 0.665 V:
it was a crossing until it became the locked corner ss_cold (design review G3), and is run here with the
others. Fast and hot at low supply (ff, 0.665 V, 125 °C) is inversion's other side: fast devices at the most
leakage and the least headroom. Passives against transistors (rscale and cscale at 0.85 with ss at 0.665 V and
125 °C, and at 1.15 with ff at 0.735 V and −40 °C) turn the locked corners' pairing round: every current set
by a resistor (the line's bias, the pump's PTAT reference) moves the other way from the devices, and the loop
capacitor with it.

## How they were set

`signoff sim signoff/pohtap.toml BENCH --corner C --at ...` could not set them:

- `--at vdd=0.665` stops with `SIGNOFF ERROR: tapbuf has no schematic: set it in [library] or its [[cell]]`
  (this configuration gives the cells as netlists, not schematics, and a supply given through `--at`
  seems to ask for the cells to be netlisted again);
- `--at rscale=0.85` stops with `SIGNOFF ERROR: the deck of bench pfdcp never uses {rscale}, which this row or
  its corners set`, on every deck whose text does not name the parameter, even where its cells use it (pfdcp,
  bias and cp carry rscale only inside `cells/bias.sch` and `cells/cp.sch`).

So each crossing is a corner of a configuration that includes `signoff/pohtap.toml` and adds three
`[[corner]]` tables, written by `make crossings` into `build/crossings/pohtap.toml` (not committed). signoff's
header for such a corner is the same as for a locked one: the process's model file, `.temp`, `.param vdd`,
`fin`, `rscale`, `cscale`, `cwire`.

| Name here | Process | vdd (V) | T (°C) | rscale, cscale | fin (GHz) | Nearest locked corner |
|---|---|---|---|---|---|---|
| ss_cold (locked) | ss | 0.665 | −40 | 1.15 | 2.5 | ss (the same but for temperature) |
| ff_lowv_hot | ff | 0.665 | 125 | 0.85 (ff's) | 2.5 | ff (process and passives); ss shares its supply and temperature |
| ss_rc_low | ss | 0.665 | 125 | 0.85 | 2.5 | ss (the same but for the passives) |
| ff_rc_high | ff | 0.735 | −40 | 1.15 | 2.5 | ff (the same but for the passives) |

Fast and hot at low supply fixes process, supply and temperature only; it keeps ff's passives (0.85), as the
locked ff corner does.

The benches are the leaf decks of `signoff/pohtap.toml` (rx, pfd, cp, pfdcp, bias, bias_load, vcdl_stage,
tapbuf, vcdl, sel8, dtc, arb, tapff, obuf, div8), each once at each crossing and at ss and ff. Where a block has
more than one (pfd and cp in pfdcp, bias in bias_load, the stage and tap buffer in vcdl), all were run, since
each took minutes. None of them is a specification row; the targets below are each block's own, from its
bench's header, the architecture's budgets (at tt: here they are read as the block's share wherever it runs) and
`doc/design_review.rst`.

## Figures

Each cell is the bench's printed figure (`name = number` in its log). A figure in bold misses the target beside
it; "no figure" means the bench ended without error but printed nothing under that name. The ss and ff columns
are the nearest locked corners, run the same way on the same tree (the pump's there repeat design review
F10's: Icp 52.6 and 50.3 µA, mismatch 0.44% and 1.61%). Targets: rx's supply sensitivity, the
line's tap error and power are the architecture's budgets (F11, F8, F9); the pump's mismatch is F10; the
detector and pump's offset is their share of the static phase error's budget (pump mismatch times overlap
1.0 ps, path asymmetry 0.5 ps, leakage and charge sharing 0.5 ps); the selector's skew is its INL budget
(0.2 LSB, 0.31 ps); the decode must settle within the T/8 in which a select step is loaded (50 ps at 2.5 GHz,
the architecture's section "Rotator timing"); the sampler's setup must fit in the T/16 by which its clock
follows the tap (20.8 ps at 3.0 GHz); the DTC's INL is its share of the rotator's (0.35 LSB), and the gap T/8
must lie inside its trim's reach (margin at least 0). Power budgets are the architecture's at tt, shown
beside the figure at every point.

| Block | Bench | Figure | Target | ss_cold | ff_lowv_hot | ss_rc_low | ff_rc_high | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| rx | rx | delay (ps) |  | 27.97 | 18.26 | 25.25 | 15.85 | 27.05 | 15.02 |
| rx | rx | ck duty (%) |  | 49.90 | 49.78 | 49.50 | 49.97 | 49.42 | 49.98 |
| rx | rx | power (µW) | ≤ 120 | 8.966 | 19.48 | 13.41 | 15.06 | 14.42 | 13.81 |
| rx | rx | supply sensitivity (ps/mV) | magnitude ≤ 0.05 | **-0.0728** | -0.0229 | -0.0349 | -0.0315 | -0.0375 | -0.0306 |
| pfd | pfd | start-up guard | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd | no dead zone | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd | reset pulse (ps) |  | 26.18 | 24.25 | 31.57 | 18.69 | 30.94 | 18.88 |
| pfd | pfd | up/upb skew (ps) |  | 3.112 | 1.140 | 1.735 | 1.670 | 2.359 | 1.413 |
| pfd | pfd | power (µW) |  | 21.96 | 23.59 | 20.43 | 30.88 | 22.91 | 27.66 |
| cp | cp | Icp (µA) |  | 35.53 | 74.77 | 62.92 | 36.26 | 52.64 | 50.31 |
| cp | cp | compliance low end (V) |  | 0.175 | 0.22 | 0.225 | 0.16 | 0.22 | 0.175 |
| cp | cp | compliance high end (V) |  | 0.535 | 0.46 | 0.43 | 0.625 | 0.445 | 0.61 |
| cp | cp | up/down mismatch over compliance (%) | ≤ 3 | 0.967 | 0.755 | 0.658 | 1.769 | 0.438 | 1.610 |
| cp | cp | V_fast (V) |  | 0.522 | 0.451 | 0.376 | 0.621 | 0.426 | 0.604 |
| cp | cp | V_fast inside compliance end (mV) | ≥ 0 | 15.46 | 10.46 | 55.59 | 6.341 | 19.76 | 7.910 |
| cp | cp | up current at V_fast (% of mid) |  | 95.12 | 92.49 | 98.07 | 93.67 | 93.69 | 93.70 |
| pfd + cp | pfdcp | detector and pump offset (ps) | magnitude ≤ 2 | 0.35 | 0.757 | 1.381 | 0.135 | 1.150 | 0.21 |
| pfd + cp | pfdcp | gain (aC/ps) |  | 39.24 | 84.72 | 71.31 | 40.01 | 59.60 | 55.79 |
| bias | bias | line starve current at 0.35 V (µA) |  | 23.42 | 41.97 | 34.50 | 32.58 | 28.26 | 41.29 |
| bias | bias | pump reference (µA) |  | 18.13 | 40.98 | 37.85 | 18.39 | 29.40 | 25.63 |
| bias | bias | reference for 10% of vdd (%) |  | 4.178 | 5.668 | 10.67 | 3.754 | 7.210 | 3.838 |
| bias | bias | power (µW) |  | 61.01 | 114.9 | 100.3 | 86.49 | 79.56 | 112.3 |
| bias | bias_load | vbn step reached at 0.4 ns (%) |  | 59.66 | 69.15 | 62.85 | 69.14 | 52.53 | 78.49 |
| bias | bias_load | vbp step reached at 0.4 ns (%) |  | 49.22 | 52.53 | 44.24 | 58.77 | 37.82 | 67.63 |
| vcdl_stage | vcdl_stage | band 0 at 0.45 V (ps) |  | 41.83 | 29.76 | 32.85 | 38.72 | 38.58 | 30.49 |
| vcdl_stage | vcdl_stage | band 7 at 0.25 V (ps) |  | 123.8 | 72.55 | 83.00 | 117.8 | 113.1 | 78.93 |
| tapbuf | tapbuf | delay rising (ps) |  | 16.66 | 11.93 | 17.41 | 10.33 | 19.78 | 9.254 |
| tapbuf | tapbuf | input capacitance (fF) |  | 0.558 | 0.699 | 0.572 | 0.708 | 0.572 | 0.708 |
| line | vcdl | band 0 at 0.45 V (ps) |  | 333.0 | 238.5 | 262.5 | 308.2 | 307.2 | 245.1 |
| line | vcdl | band 7 at 0.25 V (ps) |  | 1158.8 | 570.2 | 654.9 | 956.4 | 961.4 | 618.7 |
| line | vcdl | least band overlap (%) | ≥ 5 | 11.81 | 14.89 | 11.33 | 12.69 | 8.794 | 15.81 |
| line | vcdl | lock band at 2.5 GHz |  | 0 | 4 | 3 | 1 | 1 | 3 |
| line | vcdl | lock vctrl (V) |  | 0.34 | 0.378 | 0.38 | 0.388 | 0.374 | 0.342 |
| line | vcdl | KD of the lock band (ps/V) |  | 551.3 | 516.2 | 490.8 | 571.3 | 507.9 | 519.3 |
| line | vcdl | deterministic tap error (ps) | ≤ 0.3 | 0.284 | **0.52** | **0.33** | **0.516** | 0.294 | **0.622** |
| line | vcdl | line power (µW) | ≤ 400 | 107.1 | 150.2 | 121.5 | 166.6 | 126.4 | 160.3 |
| sel8 | sel8 | delay, code 0 (ps) |  | 23.96 | 18.21 | 25.98 | 14.96 | 27.81 | 14.10 |
| sel8 | sel8 | skew over codes (ps) | ≤ 0.31 | 0.00014 | 6e-05 | 0.0001 | 0.00015 | 0.00016 | 0.00013 |
| sel8 | sel8 | skew over 48 selectors (ps) |  | 0.236 | 0.162 | 0.242 | 0.131 | 0.253 | 0.125 |
| sel8 | sel8 | decode settles (ps) | ≤ 50 | 45.84 | 43.02 | **54.83** | 35.09 | **54.83** | 35.07 |
| dtc | dtc | lock point used: band |  | 0 | 1 | 1 | 3 | 1 | 3 |
| dtc | dtc | LSB (ps) |  | 1.825 | 0.824 | 1.020 | 2.111 | 1.606 | 1.292 |
| dtc | dtc | INL over its codes (LSB) | ≤ 0.35 | 0.0941 | 0.0739 | 0.15 | 0.151 | 0.154 | 0.119 |
| dtc | dtc | trim margin (% of T/8) | ≥ 0 | 9.522 | **-28.18** | **-10.49** | **-5.236** | 20.90 | 11.55 |
| dtc | dtc (copy, own lock point) | own lock point: band |  | 0 | 4 | 3 | 1 | 1 | 3 |
| dtc | dtc (copy, own lock point) | LSB (ps) |  | 1.825 | 1.237 | 1.326 | 1.530 | 1.606 | 1.292 |
| dtc | dtc (copy, own lock point) | INL over its codes (LSB) | ≤ 0.35 | 0.0941 | 0.159 | 0.18 | 0.15 | 0.154 | 0.119 |
| dtc | dtc (copy, own lock point) | full scale / gap at trim 32 |  | 1.167 | 0.791 | 0.847 | 0.979 | 1.028 | 0.826 |
| dtc | dtc (copy, own lock point) | trim margin (% of T/8) | ≥ 0 | 9.522 | 6.375 | 16.24 | 23.53 | 20.90 | 11.55 |
| arb | arb | decisions at ±0.5 ps | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| arb | arb | offset (ps) |  | -0.00781 | 0.00781 | -0.00781 | 0.00781 | -0.00781 | 0.00781 |
| arb | arb | a to q (ps) |  | 38.16 | 29.31 | 40.88 | 24.04 | 43.43 | 22.84 |
| tapff | tapff | clock to q (ps) |  | 20.20 | 14.07 | 19.81 | 13.03 | 22.23 | 11.91 |
| tapff | tapff | setup, falling d (ps) | ≤ 20.8 | 15 | 10.62 | 14.38 | 10 | 14.38 | 10 |
| tapff | tapff | holds at 2.0 GHz | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| obuf | obuf | delay (ps) |  | 29.08 | 20.84 | 29.83 | 18.56 | 34.56 | 16.41 |
| obuf | obuf | edge into 20 fF (ps) |  | 22.87 | 14.13 | 22.46 | 13.28 | 29.31 | 10.30 |
| obuf | obuf | power (µW) | ≤ 60 | 29.25 | 23.91 | 22.85 | 37.08 | 29.50 | 28.91 |
| div8 | div8 | divides by 8 at 3.0 GHz | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div8 | div8 | divides by 8 at 2.0 GHz | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div8 | div8 | ck to ck8 (ps) |  | 78.38 | 58.89 | 82.04 | 51.00 | 89.96 | 47.39 |
| div8 | div8 | power (µW) | ≤ 40 | 2.611 | 2.885 | 2.569 | 3.558 | 2.776 | 3.313 |

The DTC deck (`benches/dtc.sp`) takes the line's lock point (band and vctrl, from which its vbn comes) from a
table keyed by supply and temperature, written for the four locked corners. At a crossing it picks the wrong
row: ff_lowv_hot has ss's supply and temperature and gets ss's band 1 where the line locks on band 4;
ss_rc_low and ff_rc_high get ss's band 1 and ff's band 3 where the line locks on bands 3 and 1. The rows
"dtc" above are the deck as it stands; the rows "dtc (copy, own lock point)" are a copy of the deck (not
committed) with one more entry, the lock point that `benches/vcdl.sp` printed at that crossing
(ff_lowv_hot band 4, 0.377903 V; ss_rc_low band 3, 0.37967 V; ff_rc_high band 1, 0.387985 V), run as a bench
of a configuration that includes the crossings' one. At ss_cold, ss and ff the table's entries are the vcdl
bench's lock points of this tree (band 0, 0.3397 V; band 1, 0.3742 V; band 3, 0.3418 V), so those columns are
the deck's own run.

## What works and what misses

Every bench ended without error at every crossing: no block stops working. The functional checks hold
everywhere (the detector's start-up guard and no dead zone, the arbiter's decisions at ±0.5 ps, the divider at
2.0 and 3.0 GHz, the sampler's hold, 32 DTC steps reaching the gap inside the trim at the line's own lock
point). The misses, by how much and why as far as the runs show:

1. **rx, supply sensitivity at ss_cold: −0.073 ps/mV against the budget's 0.05 (46% over; F11, a stretch
   row's budget).** The other points read −0.023 to −0.037 ps/mV (ss −0.037). The receiver runs at its least
   current there (9.0 µW against 14.4 µW at ss: the self-biased pairs' current falls cold at ss), so its delay
   moves most with the supply. ss_cold is a locked corner; design review F11 quotes the receiver's share at tt
   only.
2. **Line, deterministic tap error: 0.52 ps at ff_lowv_hot, 0.33 ps at ss_rc_low, 0.52 ps at ff_rc_high
   against 0.3 ps (F8).** The nearest corners read 0.29 ps (ss) and 0.62 ps (ff), so the crossings sit
   between the locked corners, with ss_rc_low (0.33 ps) the one point where a met corner (ss, 0.294 ps) turns
   into a miss. The pattern is the same at every point (e1 most negative, e7 most positive: −0.52 / +0.35 ps
   at ff_lowv_hot), the ripple of vbn and vbp from the line's own switching that F8 names; it grows with the
   line's current (rscale 0.85 gives the bias more current: starve current 34.5 µA at ss_rc_low against
   28.3 µA at ss). F8 is open and pending already; these are its figures at the crossings.
3. **Selector decode, settling at ss_rc_low: 54.8 ps against the T/8 (50 ps at 2.5 GHz) in which a select
   step is loaded (10% over).** The locked corner ss reads the same 54.83 ps: the decode carries no R or C of
   its own (cscale only loads the selectors' outputs), so the miss is the ss corner's, met again at the
   crossing; `doc/failures.md` quotes it (54.8 ps at ss) without a target. At 3.0 GHz, where T/8 is 41.7 ps, ss_cold
   (45.8 ps) and ff_lowv_hot (43.0 ps) would miss as well. The bench prints no target of its own; the window
   is the architecture's (section "Rotator timing") and F2's pending note (up-steps loaded 6T/8 to 7T/8).
4. **DTC deck as it stands: trim margin −28.2% at ff_lowv_hot, −10.5% at ss_rc_low, −5.2% at ff_rc_high.**
   Not the block: the deck's lock table picks another corner's band (above). At the line's own lock point the
   DTC holds at every crossing: trim margin 6.4% (ff_lowv_hot), 16.2% (ss_rc_low), 23.5% (ff_rc_high), INL
   0.15 to 0.18 LSB over its codes. ff_lowv_hot is the tightest: at trim 32 its full scale is 0.79 of the
   gap, and trim code 0 reaches 1.064 of it.

Figures that hold but move most at a crossing:

- **Loop gain (estimate, not a run of the loop).** g = Icp·KD/Cloop with Icp from the pump bench, KD of the
  lock band from the vcdl bench (six-cycle runs, 2 to 3% low, `doc/failures.md`) and Cloop = 0.4 pF × cscale:
  0.043 at ss_cold, 0.114 at ff_lowv_hot, 0.091 at ss_rc_low, 0.045 at ff_rc_high. The same estimate reads ss
  0.058 and ff 0.077, where the loop bench's step response reads 0.075 and 0.074 (the sign-off run named in
  `README.md`), so it is good to about 25%. On it, ff_lowv_hot is 1.48 times ff and above the architecture's
  window of 0.04 to 0.1 (about 45 MHz of bandwidth against 25): a hot PTAT reference (Icp 74.8 µA against
  50.3 µA at ff) with ff's small Cloop. ss_cold and ff_rc_high sit at 0.043 and 0.045, at the window's low
  edge. This is G4's spread (Icp/Cloop as T_abs/(rscale·cscale)), at its
  widest at the crossings; the loop bench does not run there.
- **Pump reference against supply:** 10.7% for 10% of vdd at ss_rc_low (ss 7.2%, tt 4.2% in G4). There the
  reference is 37.8 µA and its diode sits at 0.474 V of a 0.665 V supply (0.39 V at ss_cold), the least
  headroom of any point. No target binds it; it enters g through Icp.
- **Pump compliance at ss_rc_low: 0.225 to 0.430 V**, the narrowest, below the line's working range end
  (0.45 V), with V_fast 55.6 mV inside its end (6 to 20 mV at the locked corners, G3). Band 0 at V_fast
  (0.376 V) is about 287 ps by the line's KD (337 ps/V, 262.5 ps at 0.45 V), inside T at 3.0 GHz; the
  line locks at 0.380 V on band 3 at 2.5 GHz, inside the range.
- **Detector and pump offset:** 1.38 ps at ss_rc_low (ss 1.15 ps, ss_cold 0.35 ps), inside its 2.0 ps share.
- **Line coverage:** band 0 at the working range's fast end (0.45 V) is 333.0 ps at ss_cold, at T of 3.0 GHz
  (333.3 ps); the row delay_min reads it at the pump's fast compliance end (0.535 V there), so it is not this
  figure's target. The slowest end is shortest at ff_lowv_hot: 570.2 ps at 0.25 V (ff 618.7 ps), above
  500 ps. The least band overlap at the crossings is 11.3% (ss_rc_low) to 14.9% against 5% (ss 8.8%).

## Runs

All runs are of commit 4e3a742's cells and benches (the crossings add no cell and change no deck), on this
machine with two runs at a time and other work beside them, 2026-12-21, 07:58 to 09:15 UTC:

- `make crossings` as committed does the same runs: it writes `build/crossings/pohtap.toml` (the three
  corners above over `signoff/pohtap.toml`) and runs, for each bench B of the fifteen and each corner C of
  ss_cold, ff_lowv_hot, ss_rc_low, ff_rc_high, ss and ff,
  `signoff sim build/crossings/pohtap.toml B --corner C -j 1 --out build/crossings/B.C`. The runs here were
  the same command with `--out` under a scratch folder, split between two clones of the tree.
- The DTC at each crossing's own lock point: a copy of `benches/dtc.sp` with, before its test
  `if lk[1] lt 0`, the lines `if f25` / `let lk[0] = V` / `let lk[1] = B` / `end` (V and B from the vcdl run at
  that crossing), listed as bench `dtclk_C` in a configuration that includes `build/crossings/pohtap.toml`, run
  as `signoff sim CONFIG dtclk_C --corner C -j 1`.
- Time of one run (seconds, least and most over the six points): tapbuf 1 to 2, bias 1 to 2, obuf 3 to 4,
  rx 12 to 17, vcdl_stage 19 to 31, div8 31 to 51, bias_load 45 to 64, pfd 52 to 69, tapff 81 to 103, pfdcp
  87 to 128, arb 119 to 186, cp 142 to 183, vcdl 188 to 302, dtc 189 to 262, sel8 221 to 247; the DTC copies
  196 to 226. All 93 runs (the 90 bench runs and three DTC copies; none at ss_cold, whose lock point the
  deck's table already holds) ended with exit 0 and no error line in their logs (`error`, `aborted`,
  `timestep too small`).
