# Crossings

A crossing is a combination of conditions inside the specification's ranges (0.7 V ±5%, −40 to 125 °C, ideal R and
C ±15%, the tt, ss and ff processes) that none of the four locked corners holds. The locked corners move process,
supply, temperature and passives together, the way the slowest and fastest line would have them; a block whose
figure turns on one of them alone can miss at a point between. Three kinds were chosen for what they separate. Slow
and cold at low supply (ss, 0.665 V, −40 °C) is the temperature inversion of ASAP7 at 0.665 V: it was a crossing
until it became the locked corner ss_cold (design review G3), and is run here with the others. Fast and hot at low
supply (ff, 0.665 V, 125 °C) is inversion's other side: fast devices at the most leakage and the least headroom.
Passives against transistors (rscale and cscale at 0.85 with ss at 0.665 V and 125 °C, and at 1.15 with ff at 0.735
V and −40 °C) turn the locked corners' pairing round: every current set by a resistor (the line's bias, the pump's
PTAT reference) moves the other way from the devices, and the loop capacitor with it.

## How they were set

`signoff sim signoff/pohtap.toml BENCH --corner C --at ...` could not set them (first tried on 4e3a742, and again
on e24768a with `tapbuf --corner ss --at vdd=0.665` and `pfdcp --corner ss --at rscale=0.85`: the same two
messages):

- `--at vdd=0.665` stops with `SIGNOFF ERROR: tapbuf has no schematic: set it in [library] or its [[cell]]` (this
  configuration gives the cells as netlists, not schematics, and a supply given through `--at` seems to ask for the
  cells to be netlisted again);
- `--at rscale=0.85` stops with `SIGNOFF ERROR: the deck of bench pfdcp never uses {rscale}, which this row or its
  corners set`, on every deck whose text does not name the parameter, even where its cells use it (pfdcp, bias and
  cp carry rscale only inside `cells/bias.sch` and `cells/cp.sch`).

So each crossing is a corner of a configuration that includes `signoff/pohtap.toml` and adds three `[[corner]]`
tables, written by `make crossings` into `build/crossings/pohtap.toml` (not committed). signoff's header for such a
corner is the same as for a locked one: the process's model file, `.temp`, `.param vdd`, `fin`, `rscale`, `cscale`,
`cwire`.

| Name here | Process | vdd (V) | T (°C) | rscale, cscale | fin (GHz) | Nearest locked corner |
|---|---|---|---|---|---|---|
| ss_cold (locked) | ss | 0.665 | −40 | 1.15 | 2.5 | ss (the same but for temperature) |
| ff_lowv_hot | ff | 0.665 | 125 | 0.85 (ff's) | 2.5 | ff (process and passives); ss shares its supply and temperature |
| ss_rc_low | ss | 0.665 | 125 | 0.85 | 2.5 | ss (the same but for the passives) |
| ff_rc_high | ff | 0.735 | −40 | 1.15 | 2.5 | ff (the same but for the passives) |

Fast and hot at low supply fixes process, supply and temperature only; it keeps ff's passives (0.85), as the locked
ff corner does.

The benches are the leaf decks of `signoff/pohtap.toml` (rx, pfd, cp, pfdcp, bias, bias_load, vcdl_stage, tapbuf,
vcdl, sel8, dtc, arb, tapff, obuf, div8), each once at each crossing and at ss and ff. Where a block has more than
one (pfd and cp in pfdcp, bias in bias_load, the stage and tap buffer in vcdl), all were run, since each took
minutes. None of them is a specification row; the targets below are each block's own, from its bench's header, the
architecture's budgets (at tt: here they are read as the block's share wherever it runs) and
`doc/design_review.rst`.

## Figures

Runs of commit e24768a (`make crossings`; section "Runs"). Each cell is the bench's printed figure (`name = number`
in its log). A figure in bold misses the target beside it; "no figure" means the bench ended without error but
printed nothing under that name. The ss and ff columns are the nearest locked corners, run the same way on the same
tree. Targets: rx's supply sensitivity, the line's tap error and power are the architecture's budgets (F11, F8,
F9); the pump's mismatch is F10; the pump's compliance comparators must trip beyond the forced point next to them
(vhi above V_fast, vlo below V_slow) and stay low while the pump forces (the header of `benches/cp.sp`); the
detector and pump's offset is their share of the static phase error's budget (pump mismatch times overlap 1.0 ps,
path asymmetry 0.5 ps, leakage and charge sharing 0.5 ps); the line's band overlap is the row band_overlap's 5%
(that row is read by the delay-line bench on the product's tap loads; the leaf bench here loads each tap with 4 fF
× cscale); the selector's skew is its INL budget (0.2 LSB, 0.31 ps); the decode must settle within the T/8 in which
a select step is loaded (50 ps at 2.5 GHz, the architecture's section "Rotator timing"); the sampler's setup must
fit in the T/16 by which its clock follows the tap (20.8 ps at 3.0 GHz); the DTC's INL is its share of the
rotator's (0.35 LSB), and the gap T/8 must lie inside its trim's reach (margin at least 0). Power budgets are the
architecture's at tt, shown beside the figure at every point. "band 7 at 0.25 V (single edge)": the deck read that
slow end on one rising edge, as its header says for an end near 2T.

| Block | Bench | Figure | Target | ss_cold | ff_lowv_hot | ss_rc_low | ff_rc_high | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| rx | rx | delay (ps) |  | 27.97 | 18.26 | 25.25 | 15.85 | 27.05 | 15.02 |
| rx | rx | ck duty (%) |  | 49.9 | 49.78 | 49.5 | 49.97 | 49.42 | 49.98 |
| rx | rx | power (µW) | ≤ 120 | 8.966 | 19.48 | 13.41 | 15.06 | 14.42 | 13.81 |
| rx | rx | supply sensitivity (ps/mV) | magnitude ≤ 0.05 | **-0.07279** | -0.02291 | -0.03488 | -0.03152 | -0.0375 | -0.03055 |
| pfd | pfd | start-up guard | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd | no dead zone | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | pfd | reset pulse (ps) |  | 26.18 | 24.25 | 31.57 | 18.69 | 30.94 | 18.88 |
| pfd | pfd | up/upb skew (ps) |  | 3.112 | 1.14 | 1.735 | 1.67 | 2.359 | 1.413 |
| pfd | pfd | power (µW) |  | 21.96 | 23.59 | 20.43 | 30.88 | 22.91 | 27.66 |
| cp | cp | Icp (µA) |  | 35.53 | 74.76 | 62.91 | 36.26 | 52.63 | 50.31 |
| cp | cp | compliance low end (V) |  | 0.175 | 0.22 | 0.225 | 0.16 | 0.22 | 0.175 |
| cp | cp | compliance high end (V) |  | 0.535 | 0.46 | 0.43 | 0.625 | 0.445 | 0.61 |
| cp | cp | up/down mismatch over compliance (%) | ≤ 3 | 0.9663 | 0.6011 | 0.7449 | 1.767 | 0.3497 | 1.608 |
| cp | cp | V_fast (V) |  | 0.5215 | 0.4517 | 0.385 | 0.6197 | 0.429 | 0.6025 |
| cp | cp | V_fast inside compliance end (mV) | ≥ 0 | 16.25 | 9.347 | 46.95 | 7.728 | 17.02 | 9.136 |
| cp | cp | up current at V_fast (% of mid) |  | 95.3 | 92.31 | 97.19 | 94.02 | 93.29 | 93.99 |
| cp | cp | vhi trip beyond compliance high end (mV) |  | 14.79 | 21.3 | 40.03 | 0.3061 | 31.08 | 5.689 |
| cp | cp | vlo trip from compliance low end (mV) |  | -19.98 | 15.33 | 4.092 | 11.04 | 13.04 | 1.456 |
| cp | cp | vhi trip above V_fast (mV) | ≥ 0 | 31.04 | 30.65 | 86.98 | 8.034 | 48.1 | 14.83 |
| cp | cp | vlo trip below V_slow (mV) | ≥ 0 | 95.29 | 13.56 | 14.89 | 109.1 | 15.71 | 102.3 |
| cp | cp | flags while forcing, highest (V) | stays low | 0.000319 | 0.1841 | 0.09734 | 0.00209 | 0.1282 | 0.001738 |
| cp | cp | inner fast point inset (%) |  | 12.07 | 26.2 | 34.7 | 9.707 | 28.45 | 10.5 |
| pfd + cp | pfdcp | detector and pump offset (ps) | magnitude ≤ 2 | 0.3514 | 1.045 | 1.532 | 0.1361 | 1.33 | 0.2109 |
| pfd + cp | pfdcp | gain (aC/ps) |  | 39.24 | 84.72 | 71.32 | 40.01 | 59.61 | 55.79 |
| bias | bias | line starve current at 0.35 V (µA) |  | 24.1 | 41.06 | 35.35 | 31.45 | 28.15 | 40.67 |
| bias | bias | pump reference (µA) |  | 18.13 | 40.98 | 37.85 | 18.39 | 29.4 | 25.63 |
| bias | bias | reference for 10% of vdd (%) |  | 4.178 | 5.666 | 10.67 | 3.754 | 7.209 | 3.838 |
| bias | bias | power (µW) |  | 47.84 | 92.79 | 83.6 | 62.86 | 65.25 | 83.06 |
| bias | bias_load | vbn step reached at 0.4 ns (%) |  | 63.24 | 72.96 | 68.84 | 70.12 | 56.67 | 80.64 |
| bias | bias_load | vbp step reached at 0.4 ns (%) |  | 57.6 | 61.35 | 56.01 | 63.66 | 47.27 | 73.31 |
| vcdl_stage | vcdl_stage | band 0 at 0.45 V (ps) |  | 41.73 | 31.1 | 33.17 | 41.14 | 39.62 | 31.7 |
| vcdl_stage | vcdl_stage | band 7 at 0.25 V (ps) |  | 121.1 | 68.1 | 73.67 | 111.4 | 105.2 | 74.01 |
| tapbuf | tapbuf | delay rising (ps) |  | 16.66 | 11.93 | 17.41 | 10.33 | 19.78 | 9.254 |
| tapbuf | tapbuf | input capacitance (fF) |  | 0.558 | 0.6987 | 0.5718 | 0.7082 | 0.5718 | 0.7082 |
| line | vcdl | band 0 at 0.45 V (ps) |  | 336.7 | 252.2 | 267.2 | 334.1 | 319.2 | 258.3 |
| line | vcdl | band 7 at 0.25 V (ps) |  | 1002 (single edge) | 545.9 | 589 | 907 (single edge) | 857.9 (single edge) | 591.6 |
| line | vcdl | least band overlap (%) | ≥ 5 | 8.085 | 10.82 | **4.964** | 11.97 | **4.424** | 13.66 |
| line | vcdl | lock band at 2.5 GHz |  | 0 | 4 | 3 | 0 | 1 | 3 |
| line | vcdl | lock vctrl (V) |  | 0.3318 | 0.3721 | 0.3018 | 0.3307 | 0.3512 | 0.3133 |
| line | vcdl | KD of the lock band (ps/V) |  | 526 | 504.6 | 400.5 | 565.8 | 461.9 | 524.5 |
| line | vcdl | deterministic tap error (ps) | ≤ 0.3 | **0.317** | **0.502** | **0.327** | **0.549** | **0.305** | **0.586** |
| line | vcdl | line power (µW) | ≤ 400 | 107.9 | 155.8 | 119.2 | 161.6 | 126.2 | 157.6 |
| sel8 | sel8 | delay, code 0 (ps) |  | 23.96 | 18.21 | 25.98 | 14.96 | 27.81 | 14.1 |
| sel8 | sel8 | skew over codes (ps) | ≤ 0.31 | 0.00014 | 6e-05 | 0.0001 | 0.00015 | 0.00016 | 0.00013 |
| sel8 | sel8 | skew over 48 selectors (ps) |  | 0.2361 | 0.1622 | 0.2422 | 0.1308 | 0.2527 | 0.1245 |
| sel8 | sel8 | decode settles (ps) | ≤ 50 | 45.84 | 43.02 | **54.83** | 35.09 | **54.83** | 35.07 |
| dtc | dtc | own lock point: band |  | 0 | 4 | 3 | 1 | 1 | 3 |
| dtc | dtc | own lock point: vctrl (V) |  | 0.3317 | 0.3719 | 0.3018 | 0.4004 | 0.3509 | 0.3133 |
| dtc | dtc | LSB (ps) |  | 1.881 | 1.218 | 1.333 | 1.502 | 1.701 | 1.206 |
| dtc | dtc | INL over its codes (LSB) | ≤ 0.35 | 0.1476 | 0.2133 | 0.1757 | 0.1356 | 0.1582 | 0.1093 |
| dtc | dtc | full scale / gap at trim 32 |  | 1.203 | 0.7782 | 0.8503 | 0.9609 | 1.087 | 0.7716 |
| dtc | dtc | full scale / gap at trim 0 |  | 1.678 | 1.058 | 1.16 | 1.331 | 1.503 | 1.053 |
| dtc | dtc | trim margin (% of T/8) | ≥ 0 | 6.524 | 5.768 | 16.03 | 24.74 | 14.99 | 5.278 |
| dtc | dtc | comparator margin (mV) |  | 174.9 | 235.4 | 214.8 | 227.7 | 197.4 | 246.7 |
| dtc | dtc | power (µW) |  | 43.35 | 69.3 | 54.55 | 69.67 | 50.92 | 73.32 |
| arb | arb | decisions at ±0.5 ps | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| arb | arb | offset (ps) |  | -0.007812 | 0.007812 | -0.007812 | 0.007812 | -0.007812 | 0.007812 |
| arb | arb | a to q (ps) |  | 38.16 | 29.31 | 40.88 | 24.04 | 43.43 | 22.84 |
| tapff | tapff | clock to q (ps) |  | 20.2 | 14.07 | 19.81 | 13.03 | 22.23 | 11.91 |
| tapff | tapff | setup, falling d (ps) | ≤ 20.8 | 15 | 10.62 | 14.38 | 10 | 14.38 | 10 |
| tapff | tapff | holds at 2.0 GHz | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| obuf | obuf | delay (ps) |  | 29.08 | 20.84 | 29.83 | 18.56 | 34.56 | 16.41 |
| obuf | obuf | edge into 20 fF (ps) |  | 22.87 | 14.13 | 22.46 | 13.28 | 29.31 | 10.3 |
| obuf | obuf | power (µW) | ≤ 60 | 29.25 | 23.91 | 22.85 | 37.08 | 29.5 | 28.91 |
| div8 | div8 | divides by 8 at 3.0 GHz | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div8 | div8 | divides by 8 at 2.0 GHz | = 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div8 | div8 | ck to ck8 (ps) |  | 78.38 | 58.89 | 82.04 | 51 | 89.96 | 47.39 |
| div8 | div8 | power (µW) | ≤ 40 | 2.611 | 2.885 | 2.569 | 3.558 | 2.776 | 3.313 |

The DTC deck (`benches/dtc.sp`) now finds the line's lock point itself on every run (commit d52af3a), so the rows
"dtc" are the deck's own run at every point, and the copies with a lock point set by hand that the 4e3a742 runs
needed are gone. Its search is `benches/vcdl.sp`'s as it stood before commit bd10a32 (D from P0's and P8's first
rising edges; `benches/vcdl.sp` now reads D tap by tap from P0's fourth rising edge in its table and its tenth at
lock). The two agree on the band at five points and within 0.25 mV on vctrl; at ff_rc_high they do not: the DTC
deck locks on band 1 at 0.4004 V, `benches/vcdl.sp` on band 0 at 0.3307 V. A copy of `benches/dtc.sp` (not
committed) with the vcdl bench's point set after its search (band 0, 0.330703 V) reads at ff_rc_high: LSB 1.498 ps,
INL 0.151 LSB, DNL 0.040 LSB, full scale 0.958 of the gap at trim 32 and 1.341 at trim 0, trim margin 25.35%,
comparator margin 225.3 mV, 65.0 µW: the DTC holds on either band there.

## What works and what misses

Every bench ended without error at every point: no block stops working. The functional checks hold everywhere (the
detector's start-up guard and no dead zone, the arbiter's decisions at ±0.5 ps, the divider at 2.0 and 3.0 GHz, the
sampler's hold, the DTC's 32 steps reaching the gap inside the trim at its lock point, the pump's comparators
tripping beyond the forced points and staying low while it forces). The misses, by how much and why as far as the
runs show:

1. **rx, supply sensitivity at ss_cold: −0.073 ps/mV against the budget's 0.05 (46% over; F11, a stretch row's
   budget).** Unchanged from the 4e3a742 runs (the receiver's netlist is the same): the other points read −0.023 to
   −0.037 ps/mV (ss −0.037). The receiver runs at its least current there (9.0 µW against 14.4 µW at ss), so its
   delay moves most with the supply. ss_cold is a locked corner; design review F11 quotes the receiver's share at
   tt only.
2. **Line, deterministic tap error: over 0.3 ps (F8) at all six points**: 0.317 (ss_cold), 0.502 (ff_lowv_hot),
   0.327 (ss_rc_low), 0.549 (ff_rc_high), 0.305 (ss), 0.586 ps (ff). P1 is the worst tap everywhere (e1 −0.30 to
   −0.59 ps, e7 +0.13 to +0.48 ps), the pattern of F8's bias ripple and P1's stage driven by the dummy stage.
   ss_cold and ss, met on 4e3a742 (0.284 and 0.294 ps), now miss narrowly; the ff side moved the other way (ff
   0.622 to 0.586 ps). F8 is open and pending already (the delay-line bench on the product loads reads 0.323 ps at
   ss and 0.319 ps at ss_cold in the sign-off run named in `README.md`).
3. **Line, least band overlap on this leaf bench: 4.96% at ss_rc_low and 4.42% at ss, against 5%.** Both are bands
   3 and 4, the step where b2 switches in and b0, b1 out (ss: band 3's slow end 566.9 ps, band 4's fast end 542.9
   ps; ss_rc_low: 421.7 and 401.7 ps). On 4e3a742 the least overlap read 8.8% (ss) and 11.3% (ss_rc_low); the
   stage's band capacitors (design review H4) and the bias's third trial (H2) came since. The row band_overlap
   itself is the delay-line bench's, on the product's tap loads: 7.68% at ss in the sign-off run named in
   `README.md`, met. The leaf bench's taps carry 4 fF × cscale instead, so this is a flag on the b2 step's margin,
   not the row; the delay-line bench has not been run at ss_rc_low.
4. **Selector decode, settling at ss_rc_low: 54.8 ps against the T/8 (50 ps at 2.5 GHz) in which a select step is
   loaded (10% over).** Unchanged (sel8 and seldec are the same netlists): the locked corner ss reads the same
   54.83 ps, since the decode carries no R or C of its own. At 3.0 GHz, where T/8 is 41.7 ps, ss_cold (45.8 ps) and
   ff_lowv_hot (43.0 ps) would miss as well. The bench prints no target of its own; the window is the
   architecture's (section "Rotator timing") and F2's pending note (up-steps loaded 6T/8 to 7T/8).

The DTC no longer misses: on 4e3a742 its deck's lock table picked another corner's band at three crossings (trim
margin −28.2%, −10.5%, −5.2%); the deck now searches its own lock point and reads trim margin 5.3% to 24.7% at
every point, INL 0.11 to 0.21 LSB. The tightest are ff (5.3%), ff_lowv_hot (5.8%) and ss_cold (6.5%).

Figures that hold but move most at a crossing:

- **Loop gain (estimate, not a run of the loop).** g = Icp·KD/Cloop with Icp from the pump bench, KD of the lock
  band from the vcdl bench (the secant between 0.25 and 0.45 V) and Cloop = 0.4 pF × cscale: 0.041 (ss_cold), 0.111
  (ff_lowv_hot), 0.074 (ss_rc_low), 0.045 (ff_rc_high), 0.053 (ss), 0.078 (ff). The loop bench's g fitted to the
  transistors' step response reads 0.0612 (ss_cold), 0.0803 (ss) and 0.1042 (ff) in the sign-off run named in
  `README.md` (the same circuits as e24768a), so the estimate now reads 1.34 to 1.52 times low (on 4e3a742 it read
  within about 25%). Even as it stands, ff_lowv_hot (0.111) is above the architecture's window of 0.04 to 0.1, 1.43
  times ff's estimate: a hot PTAT reference (Icp 74.8 µA against 50.3 µA at ff) with ff's small Cloop. Scaled by
  the nearest locked corner's ratio of loop bench to estimate, ff_lowv_hot would read about 0.15 and ss_rc_low
  about 0.11, both above the window; ff_rc_high about 0.06. This is G4's spread (Icp/Cloop as
  T_abs/(rscale·cscale)), at its widest at the crossings; the loop bench does not run there.
- **Pump comparators:** vhi trips 40.0 mV beyond the compliance's high end at ss_rc_low (the up current 81.4% of
  mid there), the most of any point (ss 31.1 mV, ff_rc_high 0.3 mV); vlo trips 20.0 mV beyond (below) the low end
  at ss_cold (the up current 86.8% of mid there). Both still trip beyond the forced points (vhi 8.0 mV above V_fast
  at ff_rc_high, the least; vlo 13.6 mV below V_slow at ff_lowv_hot, the least). Second review of the plan, case 1
  (review2-1), is open on the same offsets at the locked corners.
- **Pump reference against supply:** 10.7% for 10% of vdd at ss_rc_low (ss 7.2%), as on 4e3a742. No target binds
  it; it enters g through Icp.
- **Pump compliance at ss_rc_low: 0.225 to 0.430 V**, the narrowest, below the working range's end (0.45 V), with
  V_fast 0.385 V, 47.0 mV inside its end. Band 0 at V_fast is about 286 ps by the line's KD (296 ps/V, 267.2 ps at
  0.45 V), inside T at 3.0 GHz; the line locks at 0.302 V on band 3 at 2.5 GHz.
- **Detector and pump offset:** 1.53 ps at ss_rc_low (ss 1.33 ps, ff_lowv_hot 1.05 ps), inside its 2.0 ps share,
  and up from 1.38, 1.15 and 0.76 ps on 4e3a742 (the pump now carries its comparators).
- **Line coverage:** band 0 at the working range's fast end (0.45 V) reads 336.7 ps at ss_cold and 334.1 ps at
  ff_rc_high, just beyond T at 3.0 GHz (333.3 ps); the row delay_min reads band 0 at the pump's fast compliance end
  (0.535 V at ss_cold, 0.625 V at ff_rc_high), so it is not this figure's target, but the margin at 0.45 V is gone
  at both. The slowest end is shortest at ff_lowv_hot: 545.9 ps at 0.25 V (ff 591.6 ps), above 500 ps.
- **DTC at ff_lowv_hot and ff:** trim margin 5.8% and 5.3%, full scale at trim 0 1.058 and 1.053 of the gap.

## What changed from the 4e3a742 runs

Since 4e3a742 the bias's sheet changed (design review H2: the line's mirrors degenerated, then each replica's fixed
current from a resistor), the stage's band capacitors (H4), the pump (its compliance comparators and inner forced
points, second review of the plan, cases 1 and 6), the DTC (comparator, ramp mirror 23:12, band sub-capacitors on
the new band law) and its deck (its own lock point), and `benches/vcdl.sp` (D read tap by tap). The sheets of rx,
tapbuf, tapff, obuf, div8 and arb were redrawn with the same devices on the same nodes, and pfd, sel8 and seldec
are unchanged: their figures repeat the 4e3a742 runs' to the digits this file printed. What moved:

- the line: least band overlap down at every point (ss 8.8 to 4.4%, ss_rc_low 11.3 to 5.0%, ss_cold 11.8 to 8.1%);
  band 0 at 0.45 V up 12 to 26 ps at ff_lowv_hot, ff_rc_high, ss and ff; band 7 at 0.25 V down 24 to 157 ps (at
  ss_cold, ff_rc_high and ss now read on a single edge); KD of the lock band lower (ss_rc_low 491 to 401 ps/V);
  ff_rc_high locks on band 0 (band 1 before); tap error up at ss_cold and ss (now over 0.3 ps), down at ff; the
  stage alone, band 7 at 0.25 V 3 to 9 ps shorter;
- the bias: 17 to 27% less power (ss 79.6 to 65.3 µW), vbn and vbp faster after a line step (vbp at 0.4 ns 37.8 to
  47.3% at ss); pump reference and its supply sensitivity unchanged;
- the pump: mismatch within 0.35 to 1.77%, V_fast's margin 7.7 to 47.0 mV (6.3 to 55.6 mV before), the detector and
  pump's offset up by 0.15 to 0.29 ps at ss, ss_rc_low and ff_lowv_hot;
- the DTC: no miss (above); ss's trim margin 20.9 to 15.0%, ss_cold's 9.5 to 6.5%, INL at most 0.21 LSB (0.18
  before, the copies included).

Not run here: the DTC copies at ff_lowv_hot and ss_rc_low (no longer needed: the deck's own search agrees with the
vcdl bench there); any bench other than the fifteen leaf decks (the loop, delay-line, taps, mismatch, model, logic
and rotator benches do not run at the crossings); the loop gain is the estimate above, not a run.

## Runs

All runs are of commit e24768a (branch cross at main's HEAD; the crossings add no cell and change no deck), on this
machine with two runs at a time and other work beside them, 2026-12-22, 19:49 to 20:39 UTC (the DTC copy from 20:38 to
20:44):

- `make crossings` as committed: it writes `build/crossings/pohtap.toml` (the three corners above over
  `signoff/pohtap.toml`) and runs, for each bench B of the fifteen and each corner C of ss_cold, ff_lowv_hot,
  ss_rc_low, ff_rc_high, ss and ff, `signoff sim build/crossings/pohtap.toml B --corner C -j 1 --out
  build/crossings/B.C`. Wall time 49.6 minutes (`time make crossings`: real 49m35s, user 98m02s) after `make
  netlists` (19 s).
- The DTC at the vcdl bench's lock point at ff_rc_high: a copy of `benches/dtc.sp` with, before its test `if lk[1]
  lt 0`, the lines `let lk[0] = 0.330703`, `let lk[1] = 0`, `let lk[2] = 400.056` (in an `if 1` block), listed
  as bench `dtclk_ff_rc_high` in a configuration that includes `build/crossings/pohtap.toml`, run as `signoff sim
  CONFIG dtclk_ff_rc_high --corner ff_rc_high -j 1` (6.1 minutes).
- Time of one run (seconds, least and most over the six points): tapbuf 1, bias 0 to 1, obuf 1 to 2, rx 7 to 8,
  vcdl_stage 12 to 14, bias_load 17 to 20, div8 20 to 22, pfd 21 to 23, tapff 35 to 37, pfdcp 60 to 69, arb 70 to
  80, cp 119 to 141, vcdl 127 to 165, sel8 138 to 155, dtc 242 to 352 (the DTC deck now runs the line's lock search
  first); 5,845 s over the 90 runs. The 90 bench runs ended with exit 0 (`make crossings` printed no FAILED line)
  and, with the DTC copy, no error line in their logs (`error`, `aborted`, `timestep too small`).
- The 4e3a742 runs (2026-12-21, 07:58 to 09:15 UTC, two clones side by side, 93 runs) are replaced by these; their
  figures are in this file's history.
