# Design failures

Each failure met while designing: what failed, its cause, its fix. Newest last.

## Behavioural loop locked at D = 2T (bring-up on stand-ins)
- What: the first loop closed on the behavioural stand-ins (`behav/`) settled with the line's delay at
  800 ps at 2.5 GHz: twice the period.
- Cause: the stand-in stage was too slow (91 ps a stage at mid-range), so the line was longer than T already
  at the forced fast end when the detector was armed. The start-up guard pairs fb(m) with ref(m+1) only if
  D < T when armed; with D > T it paired fb(m) with ref(m+2) and the loop walked to the harmonic.
- Fix: the stand-in's node capacitance halved (1.3 fF), so its fast end lies below T; the loop then locked at
  D = 400.000 ps from 352 ps. The same condition binds the transistor line: the loop bench keeps a band whose
  forced fast end is below T (pohtap/loop.py, choose_band).

## Delay line and bias (vcdl_stage, tapbuf, bias)
- Band switch on the node side stopped the DC solution: a capacitor hung on its node through an off switch
  left its top floating and the operating point went to NaN. Fix: capacitor from the node to c, switch from c
  to vss (also gives the switch full Vgs).
- No control range at ss: the vctrl device pulled directly on the pmos replica diode, where vbp was only
  0.18 to 0.25 V; the current range collapsed to 1.08:1. Fix: sum the fixed and the vctrl currents into a
  low-density pmos diode (about 0.4 V) and copy it into both replicas.
- Delay gain too high and range too small: heavy starve devices made the current-independent part of the
  delay large. Fix: more fins in the starve devices, a lower current ratio.
- Bias too slow: replicas at 3 uA with 50 fF gave a 2.7 ns time constant, a pole near 60 MHz against a 25 MHz
  loop, and 16 ps of drift after start-up. Fix: replicas at about 10 uA (line at 3.3 times).
- Deterministic tap error 0.84 ps from vbn/vbp ripple of the line's own switching (a pattern of T/2). Fix so
  far: 100 fF decoupling, 0.47 ps at tt; still over the 0.3 ps target (signoff/pending).
- Band 7's slow end at 2.5 GHz loses pulses in the line (D near 1.9 T): inherent, never a lock point there;
  the benches and the loop's band search read such an end as unreadable.
- vcdl bench at ss_cold (`signoff sim signoff/pohtap.toml vcdl --corner ss_cold`): its measure found no P8
  edge at band 7's fast end. Cause: there the whole band lies beyond 2T (844.6 to 1150.8 ps), and the 2.5 GHz
  high pulse narrowed to 106 ps by P6 and died before P8. Fix in the bench: an end whose P8 never rises on fin
  pulses is run again on a single edge (delay_b7_fast_single_ps); tt's figures unchanged.

## Charge pump (cp)
- Dummy node collapsed in one-sided DC sweeps: the follower (5 uA tails) cannot absorb the steered current.
  Fix in the bench: each current read with only its own branch on. The follower is still weak during long
  one-sided acquisition pulses (class-AB output open).
- V_fast was 0.404 V, not 0.44 V: a 16-fin divider header (480 ohm) broke the ratio. Fix: 64-fin header.
- Mismatch 5.2% at 0.45 V, ss: the up switch dropped 0.14 V. Fix: switches and source resized.
- Mismatch 11 to 12.5% over the whole compliance range at every corner: the servo only strengthened the
  source, which ran out of headroom at the top. Fix: a source-drive clamp lowers the sink with the source;
  0.95 / 1.59 / 1.55%.
- First clamp cut Icp by 13% at ss (mirror chain lost current); fixed by feeding the sink gate from ibn
  through 20 kohm. A single clamp device leaked 3% at 125 C: two stacked. Switching kicked the sink gate by
  40 mV through the resistor: 100 fF on it.
- Loop gain twice the plan: with the measured KD (547 ps/V at tt in band 2) and the detector's gain near lock
  (1.2), Icp = 80 uA gave g = 0.13 (about 50 MHz). Fix: Icp = 40 uA (g = 0.066, about 26 MHz).
- cp bench failed its DC sweeps at ss_cold (ss, 0.665 V, -40 C; `signoff sim signoff/pohtap.toml cp --corner
  ss_cold`: "timestep too small" from vctrl = 0.01 V): the replica output vrep, where the replica's source and
  sink meet, has too little conductance at -40 C for the solver (10 Gohm on vrep alone cleared the sweep in a
  trial netlist). Fix in the bench: rshunt 1e10; Icp 38.38 uA, mismatch 0.91% at ss_cold; at tt the currents
  moved by 4e-5 of their value and the net charge a cycle by 0.07 aC (-4.07 to -4.15 aC).

## Forced fast point inside the pump's compliance (cp; design review G3)
- What: at ss, 0.665 V, -40 C, 3.0 GHz no band brackets T between the forced points: band 0 at
  V_fast = 0.418 V gives D = 352.7 ps, above T = 333.3 ps, so the logic searches and forces again and never
  arms (lock_time not printed there). The pump's compliance ends at 0.535 V at that corner: V_fast sat
  117 mV inside it, where the plan asked for about 2% of D.
- Cause: V_fast was a fixed fraction of vdd (a 1.48k / 1.1k / 1.6k divider, 0.63 vdd: 0.440 V tt, 0.414 V
  ss, 0.418 V ss_cold, 0.465 V ff), while the compliance end moves with process and temperature far more than
  with vdd (0.445 V ss, 0.535 V tt and ss_cold, 0.61 V ff). A divider can't follow it; at ss_cold, the
  slowest corner by temperature inversion, it left band 0 too slow.
- Tried first: a fixed-gate replica of the up source (Nsp's current per fin) loaded by 0.92 of its current.
  It lost its 8% at 0.458 V tt, 0.406 V ss, 0.465 V ss_cold, 0.502 V ff: the pump's own source is held by its
  replica loop and the source-drive clamp well past that point, by 31 to 108 mV depending on corner.
  The replica's node had to be set lower than that: 6 sink fins against 26 replica fins at 0.86 of Nsp's
  current per fin lands, after the buffer, where the pump's up current has fallen to 92 to 95% of mid-range
  at every corner (a DC sweep of diode density and fin ratios against the pump's measured curves).
- Tried first: the buffer's feedback from its own output, ahead of the transmission gate. The gate (8 fins,
  PMOS half at 0.5 V) is 1.7 kohm, so vctrl settled with 1.7 kohm x 0.69 pF: 11.6 ns at ss_cold. Its input
  pair and mirror at 12 and 8 fins left 14 to 29 mV of systematic offset.
- Fix (cells/cp.sch, fast point): the replica (NRd 7 fins on NRm's two ibn fins, NRs 26 fins, NRu an on up
  switch, NRk 6 ibn fins) powered only while ffast is high (gf gated from ibn by NRg, held at vss by NRgo);
  a five-transistor OTA follower (32-fin pair, 48-fin mirror, 16-fin tail from gf) with its inverting input
  on vctrl itself, so the transmission gate sits inside the loop. The divider keeps the slow point alone
  (R1 2.58k, R2 1.6k, the fast header dropped); its transmission gate doubled to 16 fins a half, which brought
  V_slow's settling at ss_cold from 8.7 to 6.4 ns on 0.6 pF.
- Result (benches/cp.sp, `signoff sim signoff/pohtap.toml cp --corner C` on the sheet as drawn, 2026-12-21):
  V_fast 0.530 / 0.426 / 0.522 / 0.604 V (tt / ss / ss_cold / ff), 6.0 / 19.8 / 15.5 / 7.9 mV inside the
  compliance end, up current 92.1 / 93.7 / 95.1 / 93.7% of mid-range; vctrl within 2 mV of V_fast 2.5 / 3.4 /
  3.8 / 2.1 ns after V_slow with Cloop 0.4 pF x cscale, and 3.7 / 5.0 / 5.6 / 3.1 ns with 0.6 pF x cscale
  (copies of the deck under the same headers); the cell's supply while forcing fast 183 / 172 / 127 / 183 uA,
  of which 22 / 21 / 21 / 35 uA are the disabled pump's amplifier tails. Band 0 of the open line at V_fast
  (pohtap.loop.forced_points and line_delays at 3.0 GHz): 305.6 ps at ss_cold (was 352.7 ps), 318.7 ps at ss
  (was 323.1 ps), 251.9 ps tt (was 281.4 ps), 206.0 ps ff (was 243.4 ps).
- The fit's force switch (pohtap/fit.py): one pole fitted over a 3 ns run gave tau 6.2 ns (13.6 kohm) at
  ss_cold with the follower, which slews before it settles, and the model would have reached V_fast after
  the logic's wait. Fix: a 10 ns run and the single-pole tau that reaches 2 mV of V_fast when the
  transistors do.
- With V_fast at 0.5222 V, one line deck of the ss_cold fit (band 3, two lines) found no operating point:
  BSIM-CMG returned NaN through gmin and source stepping (`initial timepoint: trouble with node xb0.net1`),
  where 0.5220 V solves; at ff, 2.0 GHz the band 6 line at V_fast = 0.6037 V stopped 1.2 ns into its run
  (`timestep too small`, the same node); at ff, 2.0 GHz both detector decks of the fit (six copies, 0.5 ps
  step) found no operating point (`xd0.net1`) and the DTC deck stopped 0.75 ns into its run (`xdp5.m`).
  reltol = 1e-4 mended the two line decks; the detector decks solved with the operating point found by
  gmin stepping from the start (noopiter) or a 100 Mohm shunt; the DTC deck with reltol = 1e-5, a 100
  Mohm shunt or a 0.5 ps step, but not with the shunt and reltol = 1e-5 together. Fix (pohtap/runner.py):
  a run that stops with "timestep too small" runs again with each of reltol = 1e-4, noopiter, reltol =
  1e-5 and a 100 Mohm shunt in turn, one at a time, says so in the bench's log and keeps each failed log
  beside it; a run that fails all five fails.

## Detector, divider, flop, arbiter (pfd, div8, tapff, arb)
- tapff output drooped while clk was low (qb at 0.57 V at ff): charge sharing with the clocked foot. Fix:
  clock device on top, next to qb.
- pfd had no DC operating point (dynamic nodes, latches): every deck holding it starts from zero (uic), with
  arm low so the detector powers up reset.
- pfd dead zone at ss: pulses reached only 0.46 to 0.53 V. Cause: the reset loop was faster than the output
  chain. Fix: reset taken from the node that drives the output inverters (33 ps at ss, full swing).
- pfd outputs slow (30 ps edges at ss) from a cross-coupled alignment pair fighting the drivers: removed, the
  transmission gate matched to the inverter instead (skew 2.5 ps).
- div8 toggled at reset release while ck was high (short first period). Fix: reset holds the stage's inner
  node low and opens its precharge.
- arb decision overwritten at ff when b fell before a. Fix: the hold latch records a grant only while the
  other input is high.
- tapff and div8 benches failed their operating points at ss_cold (`signoff sim signoff/pohtap.toml tapff
  --corner ss_cold`, and div8): nodes between two off devices (tapff's qb and s3 with clk low; div8's stack
  nodes b and c in reset) have no leakage to hold them at -40 C. Fix in the benches: .ic on those nodes (tapff
  as after capturing 0, div8 at 0 V); at tt only tapff's cin_clk, read on the first clk edge, moved (0.509 to
  0.518 fF): qb no longer starts at a 0.43 V leakage balance.

## Receiver, selector, lane buffer (rx, sel8, obuf)
- sel8 first draft: 47 / 64 ps and 0.97 ps of even/odd skew, from three-high tristate stacks and unequal
  drivers on the enable lines. Fix: a full one-hot decode (same driver on every enable) and two-high
  tristates: 20.8 ps and 0.001 ps skew.
- sel8 bench failed its operating point at ff (-40 C): floating inner nodes of off stacks. Fix: rshunt 1e10 in
  its deck.
- rx supply sensitivity -0.077 ps/mV with 3-fin pairs (a slow, supply-dependent stage). Fix: 16-fin pairs,
  20-fin tails: -0.034 ps/mV at 13 uW.
- obuf's first cut had 32 ps edges into 20 fF. Fix: 3/4 then 16/20 fins: 17 ps at tt.
- Shared select decode (seldec), first cut with near-minimum sizes (complement inverters 1/1, NAND3 2 n / 2 p,
  enable inverter 2/3): 52 ps from a select bit to the slowest enable line at mid-rail and 62 ps to settle
  within 10% (step from code 0 to 1, tt, in a one-group copy of the sel8 bench). Cause: one line now carries
  six selectors' enable gates (18 fins) and eight wire loads (about 1.2 fF). Fix: complement inverters 4/5,
  NAND3 6 n / 4 p, enable inverter 6/6: 34.9 ps slowest line, 42.0 ps settled at tt; 46.6 / 54.8 ps at ss
  (`signoff sim signoff/pohtap.toml sel8 --corner C`). Wider NAND3 or inverters gained about 2 ps more: the
  complement inverter's fan-out into four NAND3 inputs sets the slowest path.
- Shared enables put a fixed offset between the six selectors: over all 48 selectors of the sel8 bench the
  rising delays spread 0.18 ps and the falling 0.43 ps at tt (0.25 / 0.56 ps at ss), where each selector across
  the eight codes spreads at most 0.002 ps. Cause: each enable line takes the kickback of all six selectors'
  data devices, and two selectors (lane share, replica preset) pass the same tap P(s+6), so their edges find the
  line kicked twice. Fix: none needed for INL and DNL (the offset of each role is the same at every code); the
  lane-to-replica offset it leaves (the replica's phase 0.07 ps early at tt, 0.09 ps at ss) is a constant
  error of the calibration decision, at most 0.06 LSB.
- sel8 bench, first cut of the shared-decode deck: measured in cycle 3, the replica phase selector at code 4
  read 0.014 ps faster than at the other codes, its edge coming only T/2 after that copy's select step. Fix:
  every figure from cycle 4, at least 1.5 T after every step.

## DTC (dtc)
- Preset incomplete (ramp at 0.21 V of 0.7 V in 50 ps): a 2-fin gate against 15 fF. Fix: 24/6-fin gate.
- Ramp current 42% low: the 8-fin ramp switch degenerated the mirror. Fix: 16 fins, Cu sized to the current.
- DNL 2.7 LSB at 15 to 16: plates held by 1-fin devices had not settled at gate-off. Fix: hold and pull-up
  fins in proportion to each plate, so all lag equally (a gain error the trim removes): DNL 0.03.
- Band tracking wrong (1.25:1 against the line's 2.25:1): a band capacitor on the ramp node alone cannot move
  the LSB, which is vdd*Cu/I. Fix: band sub-capacitors on every DAC bit and on C0.
- Floating band-off sub-capacitors were pumped through junctions: their bottoms tied to the ramp, C0
  rebalanced.
- Trim range only +-11 to 13% with l=84n units: t3..t5 at l=42n, now -13 / +16%.
- Comparator margin (design review H3): the comparator inverter (equal 2-fin devices) tripped at 0.326 V at ss
  against a lowest code-0 ramp start of 0.347 V (band 111), 21 mV where the sheet claimed 130 mV
  (`signoff sim signoff/pohtap.toml dtc --corner ss -j 1` on 557a2eb). Cause: equal fins trip near vdd/2, and
  C0 = 1.5 Ca (0.95 fF) left V_st,min near 0.5 vdd once the ramp node's own devices and band-off nodes were
  counted. Fix (cells/dtc.sch): comparator n 4 / p 1 fins; C0 and its band parts at 2.33 Ca; the preset's
  NOR, preb inverter and TG doubled (48-fin pmos) to charge the larger ramp in its window. Margin, trip and
  lowest ramp start (same command at each corner on 82aa073): tt 195.7 mV (0.289 / 0.485 V), ss 134.1 mV
  (0.267 / 0.401 V), ss_cold 155.6 mV (0.290 / 0.446 V), ff 239.8 mV (0.305 / 0.545 V); band 111 starts
  lowest at every corner. The same runs at 2.5 GHz: LSB 1.452 / 1.695 / 1.837 / 1.274 ps, trim margin 27.8 /
  17.4 / 8.6 / 11.3% of T/8, INL at most 0.135 LSB, DNL at most 0.053 LSB, 44 to 79 uW a DTC.

## Loop bench (pohtap/loop.py)
- Tuning run of all sixteen band ends in one deck took 11 minutes (3200 devices) and failed with a 4 ps step
  ("timestep too small"). Fix: the architecture's binary band search, one band (two lines) a run, 2 ps step:
  four runs, under two minutes.
- Started from zero (uic, needed by the detector), the bias's vbp decoupling (to vdd) was kicked to 0.85 V when
  vdd was not also given its initial value, and the line did not run. Fix: .ic on vdd; vctrl held at V_fast
  for 20 cycles while the bias settles from zero (about 6 ns at tt).
- Reading D as the k-th P8 edge against the k-th P0 edge gave D + T at slow ends: a runt from the band
  capacitors' start-up shifted the count. Fix: follow the edge tap by tap from P0 to P8.
- The whole deck (about 1,480 devices: the rotator's six selectors and two DTCs are two thirds of it) ran
  250 cycles at 2 ps steps and had not finished after signoff's 60 minutes. Cause: about 0.6 CPU-minutes a
  nanosecond. Fix: the bias and the pump start at their operating point (taken from the forced-point run),
  acquisition budget cut to 55 cycles (the slowest corner's g and largest start error), KLU as the solver
  (16% less time), the bench's limit raised to 100 minutes. The cost stays high: a lighter selector decode
  is the next step.
- No lock shown in the whole deck at any corner (run: `signoff run` of commit eef53b8, clean clone,
  2026-12-20): the loop acquired from V_fast in the band the search chose, but e(n) overshot to +5 ps (tt) and
  returned with a 20 to 30 ns time constant, so the last 128 cycles held |e| up to 6.61 ps tt, 11.52 ps ss,
  7.76 ps ff. Cause: each DTC copies vbn through a 5 kohm, 1 pF filter; the two 1 pF capacitors hang on the
  line's vbn (100 fF of its own, driven from a replica of some 10 kohm) and form a slow pole-zero doublet
  inside the 25 MHz loop. `benches/bias_load.sp` (`signoff sim signoff/pohtap.toml bias_load --corner tt`)
  steps vctrl by 10 mV: with the two filters vbn reaches 31% of its step after 1 ns, 53% after 8 ns and 96%
  after 53 ns; without them 79% after 1 ns and 100% after 8 ns. First fix: the same 5 ns filter as
  100 kohm and 50 fF (74% after 1 ns, 97% after 8 ns); see the next entries for what it left.
- The 100 kohm, 50 fF filters in the loop (whole deck, 178 cycles, tt, ss and ss_cold, scratch runs of the
  loop bench before the entries below): the tt run stayed inside 4 ps but its window still rose (means of its
  first and last 32 cycles +2.33 and +3.01 ps), so no settled lock; the DTC deck's INL rose from 0.14 to
  0.25 LSB at tt (`signoff sim signoff/pohtap.toml dtc --corner tt`: the ramp kicks a 50 fF vbl five times as
  far as 1 pF). The whole deck open (detector held reset, tt, started at its operating point) showed the
  cause: as the rotator's supply rose, the ramps pulled each vbl 9 mV above vbn, which then flowed back
  through the 100 kohm into the line's vbn for some 50 cycles (vbn and vbp moved 2.7 and 2.9 mV) and the line
  crept by 5 ps. Fix: each DTC takes its own bias copy of vbn (a quarter-size copy of the line's starve stack
  on vbn, a pmos mirror, the twin stack as diode at vbl, with 1 pF): the line's vbn sees two gates and no
  capacitor behind a resistor. `signoff sim signoff/pohtap.toml bias_load --corner tt`: vbn's response to a
  10 mV step with both DTCs reaches 78.5% after 1 ns and 100% after 8 ns, as the bias alone (79.0%, 100%);
  the DTC deck's INL is 0.141 LSB again, LSB 1.550 ps (tt).
- Pump enable kicked the line's bias (DLL alone, tt, a scratch deck of the loop): enabling the pump (cp_en)
  joins the sink gate's 100 fF, held at 0 V, to the bias cell's ibn through 20 kohm; the charge it draws from
  the reference dropped vbn by 14 mV and raised vbp by 13 mV, and the line slowed by up to 55 ps for some 15
  cycles. Fix in the loop bench: the pump is on from the start and idles into its dummy branch while the
  detector is held reset (up and down low). The sequencer (not built yet) must do the same: enable the pump
  some 20 cycles before it arms the detector (signoff/pending, rtl).
- A start from zero (uic) costs 20 to 30 cycles: ngspice does not take the devices' charges from .ic, so even
  with every node of the DLL at its operating point the first time point moved vbp from 0.342 to 0.47 V and
  vbn to 0.32 V (DLL alone, tt), and the line ran 170 ps slow and recovered over some 30 cycles; at ss_cold
  it put an extra edge on P8. Without uic the whole deck had no operating point (singular matrix at the
  rotator's internal nodes at rshunt 10 Gohm; 3 Gohm solved tt and ss only). Fix: the rotator's supply rises
  from 0 V at 100 to 300 ps, so the operating point holds the DLL with vctrl at its preset and an unpowered
  rotator; it solves at tt, ss_cold and ff with rshunt 10 Gohm, and the line's first edges run 9 to 3 ps fast
  for three cycles only, after which the detector is armed.
- The loop deck cost 50 minutes a corner (1,481 devices, 205 cycles). Fixes: one select decode for the
  rotator's six selectors (seldec; 1,131 devices, the sel8 bench's delays and skews unchanged); the deck
  starts at its operating point near lock (the band search's band, vctrl where the open line's delay is
  T + 2 ps, found by regula falsi in two tuning runs) instead of at V_fast, and runs 3 + 26 + 128 + 2 cycles.
  Loop bench times with 28 settling cycles, four corners run side by side on this machine: 27.8 minutes (tt,
  `signoff sim`), 25.1 (ss), 26.6 (ss_cold) and 28.2 (ff) for the whole bench. Acquisition from V_fast is the
  model's part (signoff/pending, model).
- With these fixes (26 settling cycles; `bash .ci/run` in a clean clone of commit 2287e4f) lock is shown at tt
  (static phase error 3.01 ps, deterministic jitter 0.16 ps, power 0.431 mW) and ff (2.67 ps, 0.09 ps), and
  the loop bench took 23.7 to 26.0 minutes a corner, the four side by side; at ss and ss_cold the loop
  settles (window means +3.73 and +3.85 ps at ss, +4.09 and +4.08 ps at ss_cold) but its static error leaves
  the 4 ps window. Cause not yet found (signoff/pending, G7).

## Pump reference and the loop's second pole (bias, cp)
- The pump's reference was 16 kohm from vdd into a diode (design review G4), so Icp moved with vdd and R
  while KD and Cloop moved the other way: g = Icp KD / Cloop sat at both edges of 0.04..0.1. KD at the lock
  point on the open line, settled (20 cycles; band 2 tt, 1 ss, 0 ss_cold, 3 ff): 563, 524, 621, 583 ps/V.
  A copy of the line's summed current (self-biased) was weighed on these figures and not taken: I_sum KD /
  Cloop spreads 2.2:1 over the corners (2.5:1 for the old reference), because the line's vctrl gain is set by
  R2 and Cloop by cscale, and the corners move rscale and cscale together. Fix: ibn from a PTAT core
  (n Vt ln 8 / R3, with a start-up) copied into the pump's diode; it rises hot, where ss needs it, and moves
  4.2% for 10% of vdd (16.9% before; `signoff sim signoff/pohtap.toml bias --corner tt`). The line's fixed
  current stays on R1, so its tuning is unchanged. `signoff sim signoff/pohtap.toml cp --corner C`:
  Icp 52.4 / 52.7 / 35.5 / 50.3 uA and g 0.074 / 0.060 / 0.048 / 0.086 (tt / ss / ss_cold / ff); mismatch at
  most 0.81 / 0.34 / 0.97 / 1.61% over compliance ranges of 0.200-0.535, 0.220-0.445, 0.175-0.535 and
  0.175-0.610 V, V_slow..V_fast inside each (the top at ss came down from 0.475 V at 40 uA). ss_cold and ff,
  both at -40 C, stay 1.8:1 apart in g: R and C, which no reference here undoes.
- G4 over fin, not mended: at 2.5 GHz the loop's own step response now reads g = 0.085 tt, 0.075 ss, 0.068
  ss_cold, 0.074 ff (the sign-off run named in README.md; 0.125 at ff in the run of commit 96201d0, where
  the loop ran band 3 at 0.338 V and the 2 ps step overstated the gain near lock: section Detector gain
  near lock). Over 2.0 to 3.0 GHz the model's fits still spread: Icp / Cloop goes as T_abs / (rscale
  cscale), 1.83:1 between ff (0.85, 0.85) and ss_cold (1.15, 1.15), and KD at lock grows with the period.
  A larger Cloop only moves the spread (0.6 pF was weighed and not taken: it slows the loop bench's
  settling, G5, by half again). Planned fix: the PTAT core's R3 as a switched capacitor clocked at fin
  (R = 1 / (C fin)), so that Icp / Cloop goes as T_abs fin and g as T_abs fin KD: on the runs of commit
  96201d0 0.086 / 0.102 / 0.099 / 0.090 before a common scale (1.19:1), and flat over fin as far as KD goes
  with the period. It needs a clock in the bias cell and a transient pump fit in place of the DC sweep.
- Second pole of the loop (G7): the bias's replicas, at 1/3.3 of the line, drive the line's starve gates as
  well as C1 and C2. `benches/bias_load.sp` loaded the bias with the DTCs only and missed it. With the line's
  gates (the bench's new case, `signoff sim signoff/pohtap.toml bias_load --corner tt`, a 10 mV vctrl step)
  vbn reached 32 / 53 / 78% and vbp 24 / 42 / 67% of its step after 0.4 / 0.8 / 1.6 ns; in a scratch deck
  (receiver, bias, line) D reached 90% of its step 2.8 ns after it at tt and 3.6 ns at ss_cold, and in a
  DLL-only scratch loop deck a 20 ps input phase step peaked 9 to 12 cycles later. Fix: replicas three times
  wider at three times the current (1/1.1 of the line): vbn 66 / 89 / 99% and vbp 53 / 79 / 96% (tt), 60 / 84
  / 97% and 49 / 75 / 94% (ss_cold); the step response peaks 3 to 6 cycles after the step and decays as one
  exponential (rms residual 10 to 22 fs at tt, ss, ss_cold). Cost: the bias takes 91 uW at tt (35 uW before).
- Pump enable kick on the line's bias: gone with the separate references. Enabling the pump still pulls ibn
  down by 49 mV (its gate filter charging), but the line's bias no longer hangs on ibn: in a DLL-only scratch
  deck (detector held reset, tt) vbn and vbp moved by at most 0.02 mV and D by at most 0.09 ps after cp_en
  rose, where the old bias moved them by -13.6 / +13.6 mV and D by up to +81 ps. The pump itself still
  settles over some 20 cycles after it is enabled: the sequencer's lead of 20 cycles stays.
- KD read from six-cycle tuning runs came out 2 to 3% low (548 against 563 ps/V at tt): the open line,
  started from its operating point, still drifts by +3.3 ps between cycles 6 and 20 while its bias settles
  under the line's own switching. Fix for these figures: KD from runs of 20 cycles.
- The loop's gain near lock is not the gain of a large error: in the DLL-only scratch loop deck the 20 ps
  phase step moved vctrl by g = 0.077 / 0.057 / 0.043 / 0.086 (tt / ss / ss_cold / ff), as Icp KD / Cloop
  says, but within 1 to 2 ps of lock vctrl moved by g = 0.064 / 0.064 / 0.059 / 0.118 a cycle: the detector
  and pump give 0.87 to 1.37 of Icp per ps there, most at ff. Not fixed here: a model fitted from the pump
  bench alone would miss it (the model's detector gain, fitted from the detector's charge, holds it).

## Static phase error of the first loop (pfd, the detector's inputs; design review G7, G2)
- The whole deck settled at e = +3.01 ps (tt), +3.8 (ss), +4.09 (ss_cold), +2.67 (ff) (sign-off run of commit
  2287e4f) against 2.3 ps in the plan's budget. Its parts, each from its own scratch run: (1) detector and pump
  with ideal equal edges, each through one tap buffer, vctrl held at the corner's lock point, net charge a
  cycle at fb skews of -2 to +6 ps (as `benches/pfdcp.sp` does): zero at fb 1.62 ps late (tt), 2.05 (ss), 2.04
  (ss_cold), 1.37 (ff); of this an ideal pump (charge from the upb and dn widths at vdd/2) reads 0.40 / 0.64 /
  0.87 / 0.42 ps, the pump alone fed ideal coincident 26 ps pulses +0.08 / +0.28 / -0.02 / +0.26 ps, and the
  pair together the rest, 1.1 / 1.1 / 1.2 / 0.7 ps. (2) The taps' loads, the remainder: 1.4 / 1.8 / 2.0 / 1.3
  ps; the DLL alone in lock (P0 there drives only a sampler and the pq sampler's clock more than P8) read +2.0 ps
  at tt and about +2.4 ps at ss_cold.
- Detector and pump, cause: the splitter's complements (upb, dnb: an always-on transmission gate of 3/3 fins,
  then an inverter) ran ahead of the true outputs (up, dn: two inverters, the first also loaded by the reset
  gate) by 2.6 / 2.9 ps at tt (lead / trail edge), 3.5 / 4.0 at ss, 2.3 / 3.3 at ss_cold. The pump switches
  vctrl with upb (source) and dn (sink), its dummy branch with up and dnb: the source's vctrl switch closed while
  its dummy switch still conducted (current shared: less up charge) and opened 3 ps early (upb's pulse 0.3 to
  1.0 ps shorter than dn's), while the sink's vctrl switch closed after its dummy switch had opened (the sink's
  node pulled low meanwhile, then refilled from vctrl: more down charge). The loop answered with fb late.
  Fix: the transmission gate p 2 / n 1 fins (cells/pfd.sch, redrawn as a schematic, 66 devices as before): the
  complements lag by 0.3 to 1.5 ps and the pair's zero moves to 0.28 / 0.90 / 0.26 / 0.24 ps (the same scratch
  run, the pump as it was). Complements aligned to within 0.7 ps (p 3 / n 2 fins and a dummy of the reset gate's
  inputs on the gate's output) left 0.94 ps (tt) and 1.13 ps (ss_cold): with real edges the pump's pmos source
  switch closes later in its gate's edge than its nmos sink switch, and a slightly late complement offsets that.
  With the pump of the separate reference (the section above) `benches/pfdcp.sp` (vctrl 0.35 V) reads offset_ps
  0.44 (tt), 1.32 (ss), 0.35 (ss_cold), 0.21 (ff); at ss (125 C) the pump's own leakage and switching add to it.
- Tap loads, cause (G2): P0 drives the detector, its sampler's data pin, the pq sampler's clock pin and six
  selector inputs; P8 only the detector and the pq sampler's data pin. In the whole deck with vctrl held (tt,
  ss_cold) P0's buffer took 17.1 / 22.0 ps against P8's 12.5 / 17.0 ps, and P0's edge rose in 10.2 ps (20 to
  80%) against P8's 4.2 ps; the detector answers a slower ref edge later. Fix: P8 carries dummies of what P0
  drives beyond it, each the real input: the clock pin of a dummy sampler, its data held low (spice/dll.spice),
  and six inputs of a dummy selector on the rotator's supply, one of them passed, as P0's are at 4 of the 8
  phases (spice/pohtap.spice). 45 devices: the whole deck 1,143 to 1,188.
- First cut of P8's load, two samplers (P8 sampled on the sampler clock, and P0 sampled on P8 as a mirror of
  the pq sampler): the DLL-only deck found no operating point at ss_cold with KLU (singular matrix, then
  "timestep too small" at the receiver's node a), though each of the two changes alone solved and the sparse
  solver solved both. Cause: more nodes that only leakage holds at -40 C, and a solver sensitive to them. Fix:
  the one dummy clock pin above (P0 keeps its sampler's data pin against P8's pq data pin); the DLL-only and
  whole decks solve with KLU at tt, ss, ss_cold and ff (two-cycle scratch runs).
- Result: the DLL alone in lock (scratch loop decks, the mean of e over the last 8 of 64 cycles) +0.30 ps (tt)
  and +0.31 ps (ss_cold) with the pump as it was, +1.33 ps (ss) with the pump of the separate reference; the
  whole deck `signoff sim signoff/pohtap.toml loop --corner ss_cold` (pump of the separate reference): static
  phase error 0.47 ps (was +4.09 and no lock), the window's means +0.59 and +0.43 ps, deterministic jitter
  0.55 ps; a scratch loop run of the whole deck at tt (56 cycles from vctrl near lock, the pump of the separate
  reference) settled at +0.54 ps (mean of e over its last 16 cycles).

## Delay-line bench (pohtap/delay_line.py)
- Slow ends read 43 ps short of their settled value (tt, 0.198 V, bands 4 and 5): with D at 1.6 to 1.8 T few
  edges pass, and the edge after an eaten one reads about 5 ps short. Fix: slow ends run 10 cycles, the edge
  after a lost one is not read, and a point not shown settled is run again at 14 cycles.
- The settling fit read band 1's slow end at 439.37 ps against a last edge of 439.43 ps: the first edges carry
  a faster part of the start-up. Fix: only the latest six edges are fitted.
- KD from two runs of 5 cycles: their start-up tails did not cancel (band 3: 641, 647, 662 ps/V). Fix: 6
  cycles; band 6 at tt and bands 2 and 4 at ss_cold still do not settle (signoff/pending, bench-delay_line).
- An exit 1 for a KD not measured made signoff read none of the rows. Fix: the bench exits 1 only when a row's
  figure is not measured. At ss_cold that happens (delay_max's and band_overlap's slow ends pass no edge near
  2T), so delay_min, measured there, is not read either (signoff/pending).
- Cost: the pohtap level, the smallest that gives every tap its product load (the loads sit in dll, rotator
  and pohtap), costs 8.4 to 11.2 s a cycle with two runs at a time; about 300 cycles make 27.5 minutes at tt
  and 32.7 at ss_cold. Not mended: fewer KD runs would save about 5 minutes.
- Exiting 1 where a row had no value hid delay_min at ss and ss_cold from signoff (the sign-off run of 806e59c
  read none of the bench's rows there). Fix: the bench prints what it measured and exits 0 unless a
  simulation fails; signoff finds no value for a row it could not measure and fails that row. KD per band is
  now the chord of the band's two ends, and the local KD (two runs) is run in the band that holds T only:
  14 runs of 6 cycles fewer. `signoff sim signoff/pohtap.toml delay_line --corner ss_cold -j 1` on commit
  8d8c337: delay_min_ps 300.101 read, delay_max and band_overlap without a value (bands 4 to 7 pass no edge
  at the slow end), 21.7 minutes with other benches' runs on the machine (35.4 in the sign-off run of
  806e59c).

## The slowest band's slow end (vcdl_stage band capacitors; rows delay_max and band_overlap)
- The delay-line bench read no delay_max at ss and ss_cold, and no band_overlap there: band 7's slow end
  passes no 2.0 GHz edge (and at ss_cold bands 4 to 7 pass no 2.5 GHz edge at theirs). Cause: a starved
  inverter moves its output only once its input nears the far rail, so unequal n and p thresholds shift each
  node's rising edge against its falling edge by a fraction of its own ramp; the shifts of x and out cancel
  only when the two nodes carry equal capacitance, and all 7 Cu of band 7 sit on x. At ss_cold, band 7,
  2.0 GHz the high pulse ran 239, 226, 203, 162, 86 ps over nodes n0..n4 and died (a scratch deck of the
  receiver, bias and line with 4 fF a tap, which read ff's band 7 at 658.1 ps against the bench's 658.077).
  Cu alone cannot mend both rows: at 0.45 fF band 7 carries at ss_cold (ff about 549 ps), but bands 5 and 6
  still die at 2.5 GHz there; splitting all three bits put band 0's off-state switch and wire loads on
  delay_min (338.5 ps at ss, over 333).
- Fix tried, not merged: Cu 0.5 fF; b0 and b1 as Cu and 2 Cu on x; b2 as 1.65 Cu on x and 3.6 Cu on out
  (one more switch, 4 fins, and capacitor a stage); switches about one fin a Cu. The delay-line bench on it
  (`signoff sim signoff/pohtap.toml delay_line --corner C -j 1`, a trial commit not kept in this repository)
  read delay_max 758.2 / 898.7 / 1064.5 / 597.0 ps and band_overlap 29.6 / 10.7 / not measured / 45.0% (tt /
  ss / ss_cold / ff; at ss_cold bands 4 and 6 carried at the slow end but were not shown settled within 14
  cycles), delay_min 253.9 / 316.8 / 305.6 / 206.4 ps; the loop bench at ff locked in band 4 with its rows
  met (step_error_pct 14.89%). Held back: the loop at tt, ss and ss_cold and the model bench were not run on
  it, and the DTC's band sub-capacitors (0.18 / 0.36 / 0.72 of a unit) follow the old line's law
  (1 + 0.18 b) where the new one reads 1, 1.098, 1.236, 1.344, 1.597, 1.698, 1.829, 1.939 at tt (about 10%
  more DTC full scale against T/8; benches/dtc.sp's lock table too).
- Taken on f12d29d with the bias sized for mismatch (section "Bias sized for mismatch; the slowest band
  bounded"): delay_max met at tt, ss and ss_cold; band_overlap still without a value at ss_cold.

## Every tap on the same load (spice/dll.spice, spice/rotator.spice; design review G1, G2)
- In the whole deck held open at the lock point (tt, band 2, pump off, D = T within 0.011 ps) P4 stood
  +4.78 ps off its place and P1..P3, P5..P7 -0.75 to -1.68 ps (gaps P3 to P4 55.9 ps, P4 to P5 43.8 ps):
  P4 drives the samplers' clock buffer and the eight position registers' clock pins, which no other tap does
  (scratch deck on the cells of 631dca3, 14 cycles, the last 7 edges).
- First fix: those clocks from a second side-branch buffer on the line's node n4, with a copy of it on every
  node so that the nodes stay equal. Each node's gate load went from 12/12 to 16/16 fins and the line slowed
  by 11% (D 444.3 against 399.8 ps at vctrl 0.3936 V, tt), which the fastest band at ss_cold (about 331 ps at
  its fast end against 333 ps) can't afford. Backed out.
- Second fix: the registers and the samplers' buffer stay on P4, and every other tap carries dummies of them
  (a tap buffer with its output on its wire; eight register clock pins as two merged flop copies, one holding
  d low and one high); P1..P7 carry a dummy of the detector's input devices and a sampler's clock pin (a trial
  whose commits are not kept in this repository; 1,592 devices in the whole deck against 1,209). Every tap then carries 65 n
  and 64 p fins of gate. The same scratch deck read the tap errors -0.48 to +0.28 ps (gaps 49.5 to 50.3 ps),
  of which the line alone with its taps on their wires gives -0.37 to +0.27 ps (F8). P4 still moves by
  0.107 ps for each register holding a one (+-0.43 ps over the position word against the dummies' mean).
- Not merged: the loop bench at tt on it (`signoff sim signoff/pohtap.toml loop --corner tt`, 39.0 minutes)
  read static phase error 0.420 ps, dj_pp 0.249 ps and power 0.700 mW, all met, but step_error_pct 21.21%
  against 20 (4.22% before): the transistors' fitted g went from 0.085 to 0.109 while the model's stayed at
  0.086. Cause (the DLL step deck rerun with one group of dummies left out at a time): the sampler-buffer
  copies on P0 and P8 alone, 4/4 fins on each of the detector's inputs (edge 5.1 to 6.1 ps), raise the
  detector's near-lock gain; the model's detector is fitted with ideal 20 ps edges, and the DLL step deck has
  no rotator loads on its taps. Fix, open: the detector fitted with edges through tap buffers that carry the
  product's tap load, and the step deck with that load, before the equal loads are merged.
- Merged since (commit bfb7632), with the registers clocked through a tap buffer of their own on P4 and its
  dummies on the other taps; tests/test_taps.py checks the nine taps alike. The detector's fit through loaded
  tap buffers is not built (pohtap/fit.py), and the loop bench is not yet rerun on the equal loads: its
  step_error_pct stays at risk (signoff/pending, G1).

## Logic through d_cosim (rtl/, model/loop.cir)
- A d_cosim port wider than 32 bits: ngspice 45 holds each port's value in one 32-bit word (its Icarus and
  Verilator shims), so with the 40-bit output vector Icarus hung at full load as soon as a bit above 31
  changed, and Verilator ran but showed bit k - 32 for bit k (the state read wrong). Fix:
  `rtl/pohtap_ctrl_cosim32.sv` splits the output vector into two ports (dout_hi[7:0], dout_lo[31:0]) in the
  same bit order, so the ngspice node lists are unchanged.
- `ngspice vlnggen` names the library after the first file that ends in `.v`; with `.sv` files only it wrote a
  hidden `.so`. Fix: the logic bench links the wrapper under a `.v` name and gives it first.
- Verilator read a comment that began with "Verilator" as a directive and stopped the build. Fix: reworded.
- The d_cosim card without `delay=` put the logic's outputs 1 ns after each ckl edge (XSPICE's default).
  Fix: `delay=10p` on every d_cosim card.

## Fitted model (pohtap/fit.py, model/)
- The line's delay read at the sixth cycle of a tuning run was 1 to 4 ps short of its settled value: the bias
  settles from its static start over some 20 cycles (0.72 a cycle with the bias cell of the time). Fix: D read
  edge by edge and extrapolated with the settling ratio fitted on a reference line.
- Pump currents from 42 pumps in one transient took 65 s (gmin stepping). Fix: a `.dc` sweep of two pumps
  (0.8 s).
- A cubic through the forced points and the compliance ends only was 3 to 4 ps off mid-range and KD 5% high.
  Fix: four control voltages evenly across the compliance range (KD within 2%).
- A slow line's first edge carries a 344 ps stage from its static start and voided whole lines. Fix: that
  edge is skipped.
- `V(pq) <+ 0` made ngspice crash (exit 139) when pq was held low (OpenVAF shorts the node). Fix: one
  contribution from a variable.

- The fit took 5.5 to 7.5 minutes a corner (32 lines of six cycles, every band at four control voltages),
  and the model bench runs at four corners and three fins. Fix: the forced ends of every band (eight decks of
  two lines, five cycles, D extrapolated with the start-up ratio: within 0.15 ps of the six-cycle value on
  all 32 lines of a tt run), and two inner points only in the bands whose ends bracket T; 2.3 to 3.1 minutes
  a corner (4.0 to 4.3 at ff, where the DTC deck is run twice, below).
- A cubic through the compliance ends and the forced ends read D 2 ps high at the lock point and KD 7% high
  (tt, 2.5 GHz, against six-cycle runs). Fix: four points evenly between V_slow and V_fast (lock point and
  KD within 0.05 ps and 1%).
- Band 7 lost its pulses at V_slow (D near 2T) and the fit stopped with one readable point. Fix: such a point
  is filled from the bands beside it, and the log says so.
- The DTC deck stops with "timestep too small" in its preset driver at ff at a 1 ps step. Worked round, not
  mended: the deck is run again at 0.5 ps.
- The fit chose its band by the nearest-to-mid-range rule while the logic keeps the first band its bisection
  meets (rtl/seq.sv), so at 2.0 and 3.0 GHz the model's DTC and detector were fitted in another band than
  the one the cold start used. Fix: the fit follows the logic's bisection (fit.logic_band).
- With the DTC's first bias copy (mirror 1:1) the model's DTC read 32 LSB = 86 ps at trim 32 against
  T/8 = 50 ps at tt, 2.5 GHz, out of the trim's reach, and every calibration ended in cal_fail (the logic
  bench's trim_centred check). Cause and fix: the next entry (the DTC against the line's real bias).

- The pump's planted fault (the sink at a quarter of its fins, signoff/pohtap.toml) was not caught in the
  sign-off run of f5d01b3: once the detector was fitted over twelve skews at a 0.5 ps step, the patched pump's
  net charge stays positive over all of them (727.9 to 2150.8 aC at tt, 2.0 GHz), so the fit stops with an
  error and the model bench prints no lock_ns; signoff counts a bench that stops as no catch. Cause: the
  bench took a measured fact (no balance point within the skews) for a failed fit. Fix: a net charge of one
  sign at every skew is NoBalance (pohtap/fit.py); the loop then rests beyond the widest skew, more than the
  4 ps of lock_time's tolerance from D = T, and the model bench says so and prints no lock_ns, exiting 0, so
  that the row has no value and fails. `signoff sim signoff/pohtap.toml model --corner tt -j 3` on a copy of
  commit 2727778 with tests/cases/fault_cp_sink.patch applied: net charge 723.9 to 2153.9 aC, positive from
  -20 to +20 ps at 2.0, 2.5 and 3.0 GHz, no lock_ns at any of the three, and the run ends at the fit.
- The DTC's decision given the lane's code and dcal (model/dtc.va, commit 557a2eb) with model/analog.cir still
  wiring its old ten nodes: every model deck stopped at its first time point ("timestep too small";
  tests/test_model.py's step tests failed on 557a2eb and passed on d52af3a). Fix: analog.cir wires code0..code4
  and dcal, model/loop.cir bridges the logic's pos<4:0> to code0..code4, the open-loop deck holds code 0
  without dcal (1a84c23); pohtap.model.cold_start with the logic on tests/test_model.py's synthetic fit
  (FS = T/8 at trim 40) then calibrates with its first decision the right way (trial 32: raise). The model
  and logic benches have not been run again since.

## Detector gain near lock and the step comparison (pohtap/fit.py, model/pump.va)
- The fitted model missed model_agreement at ss_cold and ff (sign-off run of 96201d0: step_error_pct
  2.21 / 12.87 / 25.29 / 28.91 at tt / ss / ss_cold / ff). Each time the model's tail was too slow (tau
  +25% at ss_cold, +29% at ff) while its peak was close (+10%, +4%). The model took one detector gain
  from the skews -6, -2, 2 and 6 ps. Two things were wrong:
  - The detector deck ran at the loop's 2 ps step, and there the net charge a cycle is not accurate. It
    is the difference of up and down charges about ten times larger, and at 2 ps it moved by up to 20 aC
    (about 0.35 ps of skew) between two decks that differed only in their other copies. Its slope near
    lock read 59 to 85 aC/ps in one deck and 31 to 52 in the other (ff, vctrl held at 0.346 V).
  - One straight line over +-6 ps mixed the kick (the input step's -20 ps cycle) with the tail (the
    last 1.5 ps back to lock).
- Fix in the fit and the model:
  - The detector runs at a 0.5 ps step. There two decks lie on one line within 0.1 aC (56.4 aC/ps at
    ff, 0.346 V).
  - It is measured at twelve skews from -20 to 20 ps, in two decks of six copies. With eleven copies
    the pfd's nodes found no starting point at ff.
  - model/pump.va takes a two-slope charge law: h = kpd x + (kpdn - kpd) clip(x, +-e_knee),
    x = e - e_off. kpdn is fitted over the skews within 1.5 ps of e_off, and kpd and e_knee by least
    squares over all of them. The fit's g uses kpdn.
  - Measured accurately, the detector and pump are nearly straight. The near-lock gain kpdn is
    1.123 / 1.133 / 1.107 / 1.118 at tt / ss / ss_cold / ff. The gain to 20 ps is
    1.015 / 1.033 / 1.016 / 1.005, about 9% lower.
  - Against the same transistor responses (cells of 96201d0, each corner's saved step response),
    step_error_pct came out as follows:

    | corner | peak | tau | step_error_pct |
    |---|---|---|---|
    | tt | -3.9% | -1.2% | 3.89 (was 2.21) |
    | ss | -3.2% | +10.5% | 10.47 (was 12.87) |
    | ss_cold | +4.5% | +22.7% | 22.74 (was 25.29) |
    | ff | -2.2% | +25.9% | 25.87 (was 28.91) |
- What remains is in the transistors' reference, not in the detector:
  - The DLL step deck also runs at 2 ps. At ff it was run again at 0.5 ps, the same deck with 40
    cycles of response:
    - The peak moved from 1.505 to 1.617 ps and tau from 8.5 to 9.9 cycles.
    - The near-lock speed-up of the 2 ps run disappeared: g had gone from about 0.08 at 1.4 ps to 0.18
      below 0.3 ps, and now the decay ratio holds at 0.886 a cycle from 0.94 ps to 0.1 ps.
    - Against that run the fitted model reads peak -9.0%, tau +8.1%: step_error_pct 8.95 (10.68
      before the fix).
  - The same 0.5 ps check at ss and ss_cold:
    - ss_cold: the reference is unchanged (peak 0.821 against 0.824 ps, tau 14.5 against 14.9
      cycles).
    - ss: tau moves from 13.8 to 12.8 cycles.
    - Against these runs the fitted model reads step_error_pct 26.30 at ss_cold and 19.65 at ss, the
      tau being the larger error each time. The model's tail stays slower than the transistors' at
      the slow corners, and the detector, straight near lock, does not account for it.
  - The step run had not settled before its step:
    - ss_cold at 2 ps: means of e +0.481 / +0.408 ps. The response ends at -0.067 ps and carries a
      0.035 ps peak-to-peak sawtooth every eight cycles, which is the drift taken into the eight-cycle
      pattern. With that offset and sawtooth removed, the transistors' tau reads 16.2 to 17.1 cycles
      instead of 14.9, and the model's 18.3 is within 7 to 13% of it.
    - ff at 0.5 ps: means of e +0.046 / +0.214 ps, with jumps of +0.08 ps every eight cycles.

## DTC full scale against the gap with the line's bias (dtc)
- What failed: with vbn from the bias cell at the line's lock point (the model's fit at tt), 32 LSB at trim 32
  came to 1.69 to 1.72 T/8 (107.8 / 86.0 / 70.3 ps against 62.5 / 50.0 / 41.7 ps at 2.0 / 2.5 / 3.0 GHz),
  beyond the trim's reach (trim 63 gave 1.47 T/8), so calibration would end in cal_fail. `benches/dtc.sp` fed
  vbn from 20 uA into a diode (0.37 V); the bias cell's vbn at lock is 0.337 to 0.366 V.
- Cause: the bias copy's ratio. Copy stack, pmos mirror (1:1), twin stack and ramp mirror were sized against
  the stand-in's vbn, and Cu against the ramp current it gave: with the line's vbn the ramp took about 1.7 times
  too little current at tt. The copy itself tracks: at the lock points (DC check, 2.5 GHz) the ramp current
  was a fixed 2.13 to 2.19 times the line stage's nmos current at every corner.
- Second cause, seen once the bias was the line's: with the ratio alone mended (pmos mirror 12:7, scratch runs
  of the bench at the twelve points), full scale at trim 32 still spread 1.51:1, from 0.77 T/8 (ff, 3.0 GHz,
  band 1) to 1.16 T/8 (ss_cold, 3.0 GHz, band 0), and ff at 3.0 GHz fell 1.2% outside the trim's reach. The
  ramp's capacitors are ideal and follow cscale and the DTC's band law (1 + 0.18 b, the line's law at ff) in
  full, while the line's node capacitance is mostly devices: I_stage (T/8) / vdd at lock is 1.73 fF (ss_cold,
  band 0) to 2.78 fF (ff, band 3), so the residue goes as cscale (1 + 0.18 b) / C_line(b), not as a constant.
  The first trim (-13 / +16% in full scale) could not hold both ends.
- Fix: pmos mirror 2:1 (N303 24 fins over the 12-fin diode N302); trim currents doubled (t0..t5 at 2, 2, 2, 2,
  4, 8 fins, their switches 2 to 4 fins) and the ramp mirror N45 at 16 fins (from 21), so the trim spans 74%
  of the mirror's current (full scale +37 / -21% about code 32; steps 0.67% of the ramp current at code 63,
  0.85% at code 32, 1.2% at code 0) and code 32 sits between the extremes. `benches/dtc.sp` takes vbn from the
  bias cell at the line's lock point (band and vctrl by corner and fin, from the vcdl bench's search) and prints
  full scale at trims 0, 32 and 63 against T/8 and the trim's margin.
- Runs (copies of the bench with the header of `signoff sim` for each corner, fin set by `--at`-style `.param
  fin`, on the netlist `make build/netlist/dtc.spice` gives; 2026-12-20): full scale at trim 32 over T/8 at
  2.0 / 2.5 / 3.0 GHz: tt 0.953 / 0.950 / 0.921, ss 1.026 / 1.028 / 1.089, ss_cold 1.119 / 1.167 / 1.170,
  ff 0.861 / 0.826 / 0.775; T/8 lies inside [FS(63), FS(0)] at all twelve, by at least 25.5 / 15.2 / 8.4 / 5.5%
  of T/8 (tt / ss / ss_cold / ff; the least at ff 3.0 GHz, FS(0) = 1.055 T/8). INL at most 0.19 LSB and DNL at
  most 0.07 LSB (ss, 3.0 GHz) over the codes run. `signoff sim signoff/pohtap.toml dtc --corner tt` (2.5 GHz)
  prints the same figures as its copy: LSB 1.485 ps, full scale 65.13 / 47.48 / 37.23 ps at trims 0 / 32 / 63
  against 50 ps, INL 0.083 LSB, DNL 0.042 LSB, 54.7 uW. Open: steps above 1% of the ramp current below code 16
  (up to 1.2% at code 0, used at ff): a seventh trim bit or a finer low segment would hold the architecture's 1%.

## Loop bench with the step comparison (pohtap/loop.py)
- Cost: the loop bench of the first loop took 50 minutes a corner (1,481 devices, 205 cycles); with one select
  decode and the preset start, 23.7 to 26.0 minutes (1,131 devices, 159 cycles; `bash .ci/run` of commit
  2287e4f). With the step comparison beside the whole deck (the DLL's step run, 179 cycles, then the model's
  fits, on a second thread), P8's dummies and the lock detector through d_cosim (1,188 devices), it took
  30.3 to 33.6 minutes (`bash .ci/run` of commit 96201d0, the four corners side by side): above the 30
  minutes asked (signoff/pending, G5). The run before had four ngspice threads on the machine's eight
  cores, this one eight. Not mended yet: the two-run form, or fewer devices in the whole deck.
- Cost, third attempt: the whole deck's runs keep only the vectors they write (a side-by-side run of 6 ns of
  the ff deck: 177.3 s and 32.7 MB against 195.8 s and 111.7 MB with every node kept); the preset puts the
  open line at T + 0.7 ps (T + 2 ps before), so the deck starts within about 0.5 ps of where it settles,
  and 16 cycles before the window (26 before) hold its means within 0.25 ps: 149 cycles in place of 159.
  A 3 ps step ran 1.36 times faster but is below the specification's 200 steps a cycle, and 5 ps stopped
  the solver at start-up. With 10 settling cycles and a T + 1.0 ps preset, ss_cold's window read +0.664 /
  +0.426 ps (0.238 ps apart, the tail in dj_pp 0.756 ps; a `signoff sim ... loop --corner ss_cold` run of
  this tree with that setting), so 16 it is. In the sign-off run of f5d01b3 the loop bench took
  33.6 / 32.3 / 35.6 / 37.4 minutes (tt / ss / ss_cold / ff), the four corners side by side on eight cores with their step
  runs and fits, the fits now with 0.5 ps detector decks: still above 30 (signoff/pending, G5). Left: the
  two-run form, or fewer devices in the whole deck (the DTCs are 272 of its 1,200).
- The step run first settled for 90 cycles after arming; the two halves of its pattern's span then read
  +0.398 / +0.398 ps (tt) and +1.297 / +1.296 ps (ss), so 40 cycles serve (+0.481 / +0.408 ps at ss_cold):
  179 cycles in place of 229.
- The logic's lock detector in the whole deck (through d_cosim) reads the word from 10.2 ns, after its
  reset and word synchronisers, and needs 19 ckl of it: 71 ns, where the run ends at 63.6 ns. It ends every
  corner with the word in its window and a dwell count of 16. Fixed by the dwell of 10 words sized from the
  word's window and the slowest loop (rtl/lockdet.sv; section "Lock detector's dwell against the transistor
  loop"): locked = 1 at every corner in the sign-off run named in README.md.

## Taps bench (pohtap/taps.py)
- The per-sample search from the nominal lock point failed at once (samples lost edges, read 252 ps, or did
  not settle). Cause: the bias generator's mismatch moves the line's delay by 0.58 to 3.03 times at tt
  (0.45 to 4.64 at ss_cold); DC sweeps with one device's delvtrand at a time put most of it on the bias's
  pmos diode N4 (8 fins), its fixed-current mirror N2 (1 fin) and the vbp mirror N9, N10 (9 and 12 fins):
  seed 1's N4 at +17.9 mV alone moves a stage's resistance by +43%. Fix in the bench: each sample's band and
  starting point from a DC sweep of its own bias into a stage's starve stacks, on a model of the bands from
  the nominal line. The design's fix is open (signoff/pending, bias-mismatch): at tt 3 of 30 samples, at
  ss_cold at least 6, lock in no band at 2.5 GHz, so the bench prints no figure.
- The tap error under mismatch is far over its limit: over the samples that lock, the peaks' mean + 3 sigma
  is 14.11 ps at tt and 16.05 ps at ss_cold (3 ps asked), per-tap sigma 2.3 to 4.2 ps against the 0.45 ps
  stage budget of the architecture, and P4's deterministic +6.2 ps (G1) on top (`signoff sim` of the bench at
  tt on commit 802a773, at ss_cold on e95e7f3). Not mended.
- Cost: about three runs a seed on a 489-transistor deck (a 12-cycle run again where 8 cycles do not show
  D settled): 23.3 minutes at tt and 24.1 at ss_cold with eight ngspice runs on the machine, against 15.
  Fix in the bench (commit fcf7a5e): a search's later runs are six cycles read against the band's reference
  run (pohtap.taperr.offsets_against); the bench is in signoff/pohtap.toml, not yet timed on the deck with
  every tap on the same load (signoff/pending, bench-taps).

## Rotator bench (pohtap/rotator.py)
- The gain trim cannot converge: rtl/trim.sv asks for position 32 k (code 0) with dcal, while the DTC's dcal
  (cells/dtc.sch) is one unit that takes code 31 to 32; so the lane runs 1 LSB after phase k against the
  replica at phase k + 1, every pair of the search reads "lower" (trial codes 32, 16, 8, 4, 2, 1, 0) and it
  ends in cal_fail with the trim at 32 (`signoff sim` of the bench at tt, commit 7cd46b8). model/dtc.va takes
  dcal as code 32, so the model bench does not show it. Fix: the logic asks for code 31 with dcal (K = 32;
  557a2eb) and the model's dcal is one unit (557a2eb, 1a84c23). The search at tt then ends inside the
  trim's range, at trim 18 (flip codes 18 and 18; `make rotator-trim` at tt on d1e2eed).
- P4 arrives 7.1 ps late inside the rotator level: its buffer also clocks the eight position registers (G1).
  The 127/128 boundary reads +6.23 LSB (INL 6.01 LSB at p = 128) and the phases whose share or preset is P4
  move too (phase 6 +0.86 ps, phase 7 -1.17 ps). Fix: G1's, not built.
- The first sweep stopped at position 255: its lane edges come in the cycle after its last clean one and the
  deck ended two cycles after. Fix: one more cycle a run, the last phase-0 edge not needed (commit 6ccc2af).
- With the rotator's supply rising after the operating point (as the loop bench does), the DTCs' 1 pF bias
  copies charged from 0 V for about 35 cycles. Fix in this bench: the rotator's supply at vdd from the start.
  The loop bench's rotator has the same start and was not examined for it.
- Cost: 61 minutes at tt (lock point 1.5, the seven trial codes 19, the sweep 41: 1,024 cycles of the
  rotator level at 4.8 to 5.6 s a cycle, four cycles a position), three times the 20 minutes asked; the bench
  stays outside signoff/pohtap.toml (`make rotator`) until it is cheaper (signoff/pending, bench-rotator).

- The replica ran every cycle in run mode: cal_en drove nothing in spice/rotator.spice, so its DTC, buffer and
  the arbiter switched at 2.5 GHz and the loop bench's supply figure carried them (one DTC alone: 64.2 uW at tt,
  benches/dtc.sp on 82aa073). Fix (f8ffd82): a dtcgate between each DTC and its three selectors; cal_en low
  holds the replica's DTC in preset with no ramp current. The lane's DTC has the same gates on vdd, so both
  paths stay identical. The replica's selectors still switch: idling them through their enables would change
  the taps' loads between calibration and run (sel8's data devices sit at the rails).
- Calibration residue +2.43% at trim 18 (tt, `make rotator-trim` at tt on d1e2eed; the lane's mean step within a phase from codes 0 and 31
  of each phase, in run mode), against 0.5% (design review F3). Cause: the pairs free of P4 (k = 0, 1, 2) flip
  together between trims 18 and 19, where the lane's own 32 steps read 1.2 ps over T/8: by this reading the
  offset of the lane path against the replica path and the arbiter. The chop swap is to cancel it and is not built in the
  circuit (both of the search's chop states read one deck). The pairs that use P4 vote apart (3 and 7 always
  lower, 4 and 6 always raise, trials 16 to 32): P4's late edge (G1). Not mended (signoff/pending, F3).
- `make rotator-trim` first ran its bench under the name rotator: signoff then waited for the rows
  rotator_inl and rotator_dnl, which the trim alone does not print, and exited 2 after a complete run (same
  trim 18 and residue). Fix: the bench is named rotator_trim in that target.
- Cost of the form of 806acb9: one run a trial code (the eight pairs, 50 cycles) at 2.5 to 3.3 s a cycle, one
  ngspice run at a time: lock point and six trial codes 13.2 minutes, the residue run (68 cycles) 2.6 minutes,
  15.9 in all at tt (`make rotator-trim` at tt on d1e2eed; 16.9 in the first run). The sweep of this form (784 cycles: a step of the code alone held three cycles, since the
  registers load on P4, T/8 before the earliest preset that the next lane edge uses) was not run: that hold is
  argued from the timing, not yet shown by a run.

## The rotator bench's start (pohtap/rotator.py; rows rotator_inl, rotator_dnl)
- What failed: the bench's figures at ff (`make rotator CORNER=ff` on 1165b9a: trim 5, boundary DNL 1.35 LSB
  at 127→128) are not the circuit's. At −40 °C the rotator deck's operating point often ended in NaN; the
  runner's retries then reached their 100 Mohm shunt on every node, which moves the lane's edge by −1.86 ps at
  tt (a 1 Gohm shunt −0.16 ps; scratch runs of the deck), so that run mixed runs on two circuits.
  Cause: at t = 0 phases 0 and 4 stood at vdd/2 (phase 0's edge 0 at T), two tap buffers at their switching
  point; the operating point then depends on the solver's path. At ss (0.665 V, 125 °C) the first run of the
  new form failed every retry ("trouble with node xpb0.net1", the tap buffer on phase 0).
  Fix: the phases start T/16 later (`phase_t0`), every phase at a rail at t = 0; a stuck run is tried again
  only with options that keep the circuit (`runner.run(..., retries=...)`, no shunt). The operating point then
  solved at all four corners on the first try (the runs below).
- What failed: each run started from the operating point, where the DTCs' 1 pF bias copies (C8 on the ramp
  mirror's diode, cells/dtc.sch) stand where they do not run: switching moves them, and they settle with a time
  constant of about 16 cycles. Scratch runs of the calibration deck at ss_cold, position 31 held (e24768a's
  cells): the lane's edge moved 0.70 ps from cycle 0 to cycle 80, 0.013 ps left at cycle 60. The sweep read
  its first positions from cycle 2 on (FIRST_CLEAN), so each of its runs started with that drift, and the
  127/128 seam of the tt run (−0.351 LSB) carried part of it.
  Tried: the rotator's supply ramped after the operating point (as the loop bench does): at ss_cold the lane gave
  no edge from the ramp until cycle 83 of the 84-cycle run (at tt, earlier, it ran and its bias copies charged
  for about 35 cycles; not examined further here: signoff/pending, rotator-startup). A run started by `uic` from every
  node's voltage at a settled run's end: the internal nodes of the BSIM-CMG devices (drain and thermal nodes,
  which `.ic` can't name) start at 0 V and the kick moved the lane's edge by +0.33 ps, settling as slowly.
  `.ic` on the two bias copies alone: −0.98 ps at cycle 0 (the other nodes solved against them, then
  released). Kept: `.ic` on every node (the operating point solved with all of them held, then released):
  the lane's edge within 0.013 ps of the run it continues from cycle 0 on, as the reference run at the same
  cycles.
  Fix: the first run holds the first trial's position 64 cycles from the operating point (SETTLE_FIRST); every
  trial starts from its end (a trim step at its start, as the logic steps the trim between trials); a run of
  40 cycles at the trim found, in run mode, from the same end (SETTLE_TRIM); the sweep's four runs start from
  its end. A trim step from 32 to 16 there leaves a 0.08 ps tail over the next 22 cycles, a step to run mode
  at trim 20 and position 0 0.025 ps (scratch runs at ss_cold).
- What failed: with the phases at their rails at the stop time (T/16 above), most trial runs at all four
  corners ended in "timestep too small; time = 2.04e-08, timestep = 2.5e-24" at the stop time itself, after
  every data row was written, and the runner ran them again up to three times (a trial's run took 711 s at tt
  in place of about 180). Cause: a stop time on the 2 ps step grid, reached by a last step of float residue.
  Fix: the stop time a twentieth of a step past the whole number of periods (the same deck with its stop 0.1 ps
  later ran clean, a scratch copy of the tt trial deck).
- What failed: the runs of this form read every position one cycle early. The phases start T/16 after phase
  0's edge -1 (above), so the tap buffer on phase 0 gives that edge as well, and the bench counted it as
  cycle 0. A code step's two read cycles were then the load's own cycle (the registers load on P4, half a
  cycle after phase 0) and the next: phases 0 to 3 read the mean of the old and the new code (each code but 0
  half an LSB behind, so each phase's 0-to-1 step read about 0.5 LSB short), and phase 6, whose share edge is
  P4 itself, read each code by its lowest set bit (the bits loaded at the share's start), up to +1.6 LSB at
  code 8. `make rotator` at each corner on this form, four corners side by side: inl_lsb 1.5760 / 1.4311 /
  1.5828 / 1.4254 at position 216, dnl_boundary_lsb 0.3910 / 0.8750 / 0.5875 / 0.4662 (tt / ss / ss_cold /
  ff). A first reading blamed the fourth sweep run's first load (position 0 to 192, two select bits at once)
  and added an entry position to each run (the position before its part, not read, so each position is entered from
  the one before it as in one run): the same run with the entry position read the same figures, so that was not the
  cause; the entry position is kept, since it is the walk's own order. Fix: the p0 edges before phase_t0 - T/2 are
  dropped (`phase0_edges`). The sweep's edges of those runs, read again with the fix (`python3 -m
  pohtap.rotator --edges RUN/rotator_edges.npz 2.5e9 TRIM`, no simulation): inl_lsb 0.1884 / 0.3831 /
  0.1452 / 0.3214, dnl_boundary_lsb 0.1662 / 0.3245 / 0.0987 / 0.2318, residue +0.4423 / +0.9634 / +0.2926 /
  +0.1005%, LSB 1.5634 / 1.5645 / 1.5631 / 1.5611 ps, at trims 21 / 40 / 51 / 8. The trim searches of those
  runs read their calq samples one cycle early too (the first of the four a pair in the cycle after the
  load); every pair voted alike at every trial (11111111 or 00000000), so the majority of four could not
  turn on that sample. The whole mended bench at tt (`make rotator CORNER=tt` on adffef4, 29.7 minutes wall
  alone: trim 18.3, sweep 11.4) read the same: trim 21, inl_lsb 0.1884, dnl_boundary_lsb 0.1662, residue
  +0.4423%.
- Cost of this form: two settling runs (67 and 43 cycles) more, about 6 CPU-minutes a corner; the sweep in four
  runs side by side, each from the settled state, so the bench's longest chain is the trials' (each run's
  times in its log). The four corners side by side (`make rotator`, one corner a job): 41.1 to 43.8 minutes
  wall each, trim 19.8 to 21.5 (one ngspice run at a time, 2.6 to 3.6 s a cycle), sweep 21.4 to 22.3 (four
  runs of 198 cycles, 5.6 to 6.0 s a cycle with sixteen runs on eight cores), about 62 CPU-minutes a corner
  against the 20 asked.

## Length of the sign-off run (make test)
- The sign-off run of 806e59c took 135 minutes on this machine (`bash .ci/run`, clean clone), and the
  project's CI, which allows 7200 s, stopped it. Causes: the delay-line bench runs the whole pohtap level
  (about 300 cycles a corner, 29.6 to 35.4 minutes, two threads); the loop bench (about 30 minutes a corner)
  fitted the model again at 2.5 GHz, as the model bench and the logic bench did; each of the model bench's
  twelve runs makes its own fit (about 5 minutes of two threads at tt, 12.5 at ff, 2.0 GHz); the pump's
  planted fault reran lock_time's twelve points, each fitting up to the detector, and `-j 4` gave each of
  the two faults' runs two cores, so that stage alone took about 46 minutes. Fix: one fit a corner and fin in
  a sign-off run, shared under a lock by the loop, model and logic benches (pohtap.model.fit_corner: the
  key is the corner, fin, models, cells' netlists, spice/ and the fit's code); the delay-line bench's 14 KD
  runs replaced by the bands' chords (above); eight benches at a time, so four cores for each fault's run. The run's length after the fix: README.md, Results.
  The shared fit broke the rule that benches share no results (design review H5) and is gone: each bench
  fits its own, at a fraction of the cost (section "Benches that shared a fit, and the fit's cost").

## Compliance comparators and inner forced points (cp; second review of the plan, cases 1 and 6)
Figures from scratch decks of the pump cell (a DC sweep of vctrl with two pumps, up alone and down alone, each
with its own bias cell, 2.5 mV steps; the forced points from operating points; the compliance read as
pohtap.fit.compliance does) under the four corners' model headers, then from `signoff sim signoff/pohtap.toml cp
--corner C -j 1` on the sheet as committed (commit 0c643a4).
- vlo's reference, first cut: a replica of the dn switch and sink (one fin each, the pump's density) loaded by a
  PMOS mirror (l=42n, 9 of 10 fins) of a one-fin sink on ibn, so that the node sits where the sink has lost 10%.
  It sat at 0.287 V at tt against the compliance end 0.198 V. Cause: the mirror's copy ran high, its drain
  (0.2 to 0.3 V) far below its diode's (about 0.42 V): a 10:10 copy carried 1.09 / 1.15 / 1.06 / 1.09 times the
  replica's mid-range current (tt / ss / ss_cold / ff), hot most. With 8 of 10 fins the trip read -4.9 / +42.6 /
  -21.3 / -4.8 mV from the end; l=168n devices halved the error but not its spread (a 9:9 copy 1.050 / 1.077 /
  1.026 / 1.049). Fix: the copy cascoded by a PMOS with its gate at vss (its drain then sits near its diode's
  voltage), the mirror at l=168n, and the reference itself a replica of the dn switch and sink with its drain at
  the diode (0.30 to 0.38 V, where the pump's current is within 1% of mid-range): -3.6 / +13.0 / -20.0 / +1.5 mV
  (bench). The remaining spread is the sink's curve against temperature, not fixed.
- vhi, first cut: a current comparator, a one-fin copy of the sink on gn (which the source-drive clamp lowers
  at the top end) against 9/10 of the reference on one node. It switched over 90 mV of vctrl (the node from 0.29
  to 0.60 V between 0.48 and 0.57 V at tt: its sink leaves saturation as it wins) and tripped 9 mV inside the
  end at tt. Fix: an NMOS-pair comparator of gn against gr, the gate voltage at which one sink fin carries 8/9 of
  the reference. Left: it trips +16.5 / +31.1 / +14.8 / +5.7 mV beyond the top end (up current 86.5 / 83.6 /
  85.9 / 89.9% of mid-range; bench): gr's PMOS copy has its drain at gr (0.37 to 0.44 V), well below its
  diode's, and its output conductance is highest hot (ss). Not fixed (signoff/pending, review2-1): a cascode
  can't fit there (gr lies above the cascode's source); a copy that matches its diode's drain voltage would.
- Inner fast point, first cut: V_ifast from the fast replica's own sink current on a resistor (Rd, 1.2 kohm)
  between the replica node and its sink, with V_fast still read at the node. V_fast rose by 3.6 / 8.2 / 3.0 /
  2.2 mV (its margin to the compliance end 2.2 mV at tt, was 6.0): the sink's drain sits lower by the drop and its
  current falls a little. Fix: V_fast read a tenth of the way down Rd (Rd1 0.12k, Rd2 1.08k): 0.529 / 0.429 /
  0.521 / 0.603 V, within 3 mV of the sheet before (0.530 / 0.426 / 0.522 / 0.604 V), margins 6.7 / 17.0 /
  16.3 / 9.1 mV (bench).
- The inner fast point's inset is PTAT (the replica's sink current on a resistor): 15.8 / 28.4 / 12.1 / 10.5% of
  V_fast - V_slow (bench). The inner slow point, a tap of the slow divider, sits 20.0 / 27.6 / 18.7 / 17.3% inside.
- The pump bench counted 140 crossings of a comparator over its sweep: in ngspice's control language `^` is not
  exclusive or. Fix: `<>` between the two comparisons.
- Cost: the pump bench now takes 2.3 / 2.2 / 2.6 / 2.5 minutes (tt / ss / ss_cold / ff, one ngspice run, other
  benches on the machine; about 1 minute before): a longer transient (58 ns, the inner points) and about 30 more
  devices.

## Lock detector's dwell against the transistor loop (rtl/lockdet.sv; design review H5)
- What: the loop bench's run of the whole transistor deck ended at every corner with the logic's lock detector
  at a dwell count of 15 of its 19 words and `locked` 0 (the sign-off run named in README.md): the product's lock
  detector was never shown to declare lock on transistors.
- Cause: the dwell was six time constants of the slowest loop (g = 0.04 at 2.0 GHz: 75 ns, 19 ckl), a length
  with no tie to what the word can show; the detector reads the word from 10.2 ns (its synchronisers after reset)
  and the run, capped by its cost, ends at 59.6 ns.
- Fix: the dwell sized from the word (rtl/lockdet.sv, the reason beside the parameter): at its first word in
  its window the error is at most the window's edge, 0.125 T from the fast side or 0.167 T from the slow side,
  plus the samplers' skew; the first-order loop divides it by exp(8 g) a word, so 10 words at g = 0.04 and
  2.0 GHz bring it within 4 ps (ln(88 / 4) / 0.32 = 9.7). 10 words (32 ns at 2.5 GHz); the logic bench's dwell
  case now drops its pulses 4 words after the word first comes into its window, inside the dwell.

## Benches that shared a fit, and the fit's cost (pohtap/fit.py, pohtap/corner.py; design review H5)
- What: the loop, model and logic benches read one pickled fit of a corner and fin, made by the first of them
  under a file lock in a folder beside their run folders (pohtap.model.fit_corner): the loop's step comparison
  was judged against a model that another bench had fitted, and the fit imported the loop bench, which
  imported the model bench, which imported the fit. Cause: the fit cost 4.5 to 5 CPU-minutes a corner and fin
  (tt on commit ab7be50, `signoff sim signoff/pohtap.toml model --corner tt -j 1`, 7.2 minutes wall and 13.6
  CPU-minutes for its three fins; at 2.0 GHz the line decks took 107 s of CPU, the two detector decks 80 s
  each, the DTC 13 s), and a sign-off run has twelve model runs, the loop's four and the logic's. The line
  decks ran all eight bands and a cubic in every band that could hold T (three at 2.0 and 2.5 GHz); the
  detector took two decks of six copies, seven cycles each at 0.5 ps (84 copy-cycles).
- Fix: each bench fits its own corner and fin in its own folder and prints the fit's wall time and
  CPU-minutes; the fit imports no bench (pohtap/corner.py holds the corner, the input, the quick line decks
  and the taps' loads; a test reads fit.py's imports). Cheaper fit:
  - the line only in the bands the logic's bisection visits at the bench's fins (rtl/seq.sv, fit.logic_search,
    a round of decks at a time) and the neighbours of the band kept, with the cubic in the kept band only: 3 or
    4 of the 8 bands at tt. The others get their forced ends from the bands beside them (fill_bands); the
    model's logic never visits them, since it reads the same ends. The logic bench asks for the bands of 2.0,
    2.5 and 3.0 GHz, where its cases run.
  - the detector in one copy whose fb steps through the twelve skews, two cycles each after three lead cycles
    (27 cycles), at a 1 ps step. In a scratch deck with the ideal edges of before (tt, 2.5 GHz, 0.3943 V) the
    second cycle at each skew read -84.47, -25.62, 4.15, 33.86, 63.39, 92.80, 151.09 aC at -1 to 3 ps against
    -85.0, -25.6, 4.2, 33.8, 63.4, 92.8, 151.0 aC from the twelve copies at 0.5 ps, and the kick at -20 ps
    -1120.0 against -1119.9 aC; after a 20 ps step the first cycle is 3 aC off, after 1 ps 0.2 aC. At 1 ps
    one copy lies within 0.4 aC of 0.5 ps near lock (57 aC/ps); at 2 ps the charges scatter by about 5 aC.
- Result (`signoff sim signoff/pohtap.toml model --corner tt -j 1` on commit eb1030d): the fit took 2.26 /
  2.37 / 2.10 CPU-minutes at 2.0 / 2.5 / 3.0 GHz (lines 0.99 / 1.28 / 1.15, detector, DTC and sampler 1.27 /
  1.09 / 0.96; 1.6 to 1.7 minutes wall), the bench 5.1 minutes wall and 6.9 CPU-minutes for its three fins;
  lock_ns 127.21 / 126.71 / 125.13 ns against 127.29 / 126.80 / 125.23 before.
- The detector is fitted through the line's stages and tap buffers onto taps that carry the product's load on
  P0 and P8 (design review G1; pohtap.corner.tap_loads reads it from spice/: the DLL level's samplers on
  them, the rotator's six selector inputs of each, one passed, at the loop deck's position, the pohtap level's
  dummy selector on P8, the levels' wire), and its skew is read at the taps: at tt, 2.5 GHz kpdn 1.1345 and
  e_off +0.481 ps against 1.1234 and +0.431 ps with ideal 20 ps edges. The detector's gain near lock hardly
  moves with the taps' load: 59.0 aC/ps with the taps on their wire alone, 59.7 with their product load.

## The step comparison's time step (pohtap/loop.py; design review G1)
- What: with the rotator's and the pohtap level's loads on every tap of the DLL's step deck (as the taps carry
  them in the product), the loop bench at tt (`signoff sim signoff/pohtap.toml loop --corner tt -j 1` on commit
  eb1030d) read the transistors' step response with peak 1.329 ps, tau 9.9 cycles, g 0.107, against the
  model's 1.272 ps, 11.8 cycles, 0.087: step_error_pct 19.16, where it was 4.22 with the taps on the DLL's own
  load (the sign-off run named in README.md, g 0.085). The trial of equal tap loads had seen a like rise at
  the same step (0.085 to 0.109, section "Every tap on the same load"; not run again here).
- Cause: the deck's time step, not the loads. The same deck at 1 ps (T/400) read peak 1.326 ps, tau 11.27
  cycles, g 0.0945 with the loads and 1.343 ps, 11.27 cycles, 0.0931 without them, and at 0.5 ps 1.341 ps,
  11.20 cycles, 0.0941 (scratch runs of pohtap.loop.step_deck under signoff's tt header, vctrl 0.3930 V, band
  2): the loads move the response by about 1%, the 2 ps step by 12%. At 2 ps the detector deck's charge a
  cycle near lock scatters by about 5 aC (0.1 ps of skew) from one skew to the next, at 1 ps by 0.3 aC; why
  the 2 ps error shows with the loads and hid without them was not traced. The loads do not move the line's
  KD either (0.5563 against 0.5569 ps/mV, a scratch deck of four lines with and without them).
- Fix: the step run at T/400 (1 ps at 2.5 GHz; the specification asks at least 200 steps a cycle). It costs
  about 1.6 times the T/200 run.

## Bias sized for mismatch; the slowest band bounded (bias, vcdl_stage; design review H2, H4)
- What failed: the mismatch bench (`signoff sim signoff/pohtap.toml mismatch --corner C -j 1`) read the bias
  at 27.8% (tt) and 35.8% (ss_cold) of line delay a sigma against 5%; the delay-line bench read no delay_max
  and no band_overlap at ss and ss_cold (section "The slowest band's slow end").
- Bias, first cut (08ab298): the degenerated, widened mirrors of the stage trial (section "A trial of a
  degenerated delay stage") on the present stage's replicas (N6 6, N7/N8 18 + 18; N12 6, N13/N14 27 + 27 fins,
  no resistors), the sum mirror over about 140 mV and N10/N11 over about 120 mV (vbn 0.35 V and vbp 0.30 to
  0.35 V at lock leave more room than the trial's 0.50 and 0.22 V): 4.82% at tt, 5.50% at ss_cold. Cause:
  the replicas' own starve devices, which the bias cannot degenerate without copying a resistor the stage
  lacks, take 4.1% (tt) and 4.4% (ss_cold) alone (N7 3.4 / 3.0%, N13 1.3 / 2.3%, N8 1.9 / 1.7%).
- Fix (d810612): the mirrors carry the rest within the budget: N1 / N2 512 / 128 fins over about 195 mV
  (R6 9.75 k, R7 39 k put N1's gate where it was, so R1's current is unchanged), N3 16 fins, the sum mirror
  over about 190 mV (R8 28 k), N10 / N11 96 / 384 fins over about 150 mV. Mismatch bench on f12d29d (with the
  bands below): bias 4.40% (tt) and 4.67% (ss_cold) of line delay a sigma; stage 1.99 and 1.94 ps
  (F9's 0.7 ps still open). At all four corners, tt / ss / ss_cold / ff: bias 4.40 / 2.92 / 4.67 / 5.65%,
  stage 1.99 / 1.51 / 1.94 / 2.53 ps; lock band 2 / 2 / 0 / 3 at 0.317 / 0.352 / 0.316 / 0.321 V; vbn 0.347 /
  0.353 / 0.355 / 0.345 V, vbp 0.350 / 0.322 / 0.303 / 0.373 V. Open at ff: 5.65%, the replica's N7 4.11% and
  N8 2.29% (N13 2.14%); the replicas copy undegenerated stacks, so a threshold of theirs moves vbn or vbp
  directly: a replica of more fins (and more current) is the next step.
- Not kept (4e2bfaa takes cells/bias.sch back to its sheet before d810612): the loop bench at tt on the merge of
  these commits (`signoff sim signoff/pohtap.toml loop --corner tt -j 1`, commit 89271f9) read the fit's bias
  pole tau_b 6.198 ns against 0.477 ns before (the mirrors' gates carry 16 times the fins, and the
  resistors cut their transconductance), g from the fit 0.106, and the model's step response (peak 0.921 ps
  at cycle 15, tau 17.4 cycles) far slower than the transistors' (1.609 ps at cycle 5, tau 9.1 cycles):
  model_agreement 92.36% against 20%. A bias pole at the loop's own bandwidth is a design fault, not the
  model's. Next: degenerate the mirrors by resistors at their present fins (the resistors alone add no
  gate capacitance), or the same degeneration at more current; bias-mismatch stays open.
- Bands (f12d29d): Cu 0.5 fF; b0 Cu and b1 2 Cu on x; b2 1.65 Cu on x and 3.6 Cu on out with a 4-fin switch;
  switches about one fin a Cu. Delay-line bench (`signoff sim signoff/pohtap.toml delay_line --corner C -j 1`
  on f12d29d), tt / ss / ss_cold / ff: delay_min 262.4 / 293.8 / 314.8 / 242.3 ps (met), delay_max 753.5 /
  797.5 / 1094.0 / - ps, band_overlap 23.48 / 5.41 / - / 35.36% (ss: pair 3/4, the b2 step), lock band 2 /
  2 / 0 / 3 at 0.3232 / 0.3593 / 0.3219 / - V, tap_error_det 0.442 / 0.304 / 0.325 / - ps (P1 the worst;
  the line alone 0.383 / 0.341 / 0.310 ps), line power 154.5 / 135.5 / 110.7 / - uW.
- Open: band_overlap at ss_cold: the slow ends of bands 4 to 7 lie beyond 2T at 2.5 GHz (band 4 fast end
  558.8 ps, Dslow / Dfast about 1.55 there): bands 4 to 6 do not settle within the bench's cycles and band 7
  passes no edge, so the row has no value (pair 4/5 at least 18.67% by the bench's bound, against 27.23% the
  least pair read). Not mendable by Cu alone: ff's delay_max of 500 ps puts band 7's slow end at ss_cold near
  1.8 x 500 ps, beyond 2T. ff's delay_max run (band 7, 0.2167 V, 2.0 GHz) stopped on a time step too small
  at the receiver's node a, 1.08 ns in, after all four retries of the runner; the same deck with
  method=gear (a scratch run, the one attempt) stopped at 0.75 ns, and so did the deck with the first cut's
  bias values (08ab298) in place of d810612's: not the mirrors' resizing. The bench then stops, so ff has no
  lock point, tap error or power either. Fix: the same deck ran at a 1 ps largest step (a scratch copy); the
  runner now tries that last (pohtap/runner.py, the transient's steps cut by 2.5). The delay-line bench at ff
  on 89271f9 (`signoff sim signoff/pohtap.toml delay_line --corner ff -j 1`): delay_min 242.3 ps, delay_max
  662.3 ps, band_overlap 35.36%, lock band 3 at 0.3273 V, tap_error_det 0.610 ps (P1; the line alone
  0.509 ps), line power 191.2 uW; 6.8 minutes, 11.4 CPU-minutes.
- DTC: the band law these capacitors give at tt, D of each band at the lock point's vctrl (0.3232 V, read
  between each band's two ends of the run above) against band 0: 1, 1.098, 1.231, 1.338, 1.606, 1.704,
  1.834, 1.935, near 1 + 0.098 b0 + 0.231 b1 + 0.606 b2 (band 3 1.329, band 7 1.935); cells/dtc.sch's band
  sub-capacitors (0.18 / 0.36 / 0.72 of a unit, the old law 1 + 0.18 b) did not follow it; they do since cd72d02
  (section "DTC band law after the line's new band capacitors").

## A trial of a degenerated delay stage (vcdl_stage; design review H1)
- A trial on a branch, its commits not kept in this repository: an ideal 5 k source resistor at each starve
  stack's rail (about 160 mV at tt), switches 16 fins, nmos stack 20 + 20, pmos 60 + 60 fins, the bias's
  replicas with the same drop (5.5 k at 1/1.1).
- What it read: the mismatch bench's stage sigma 2.07 -> 1.26 ps at tt (1.42 ss, 1.23 ss_cold, 1.34 ff;
  target 0.7 ps); the rest is the switches (0.4 to 0.7 ps each) and N2's charge sharing with x, not the
  starve current. But the delay-line bench's deterministic tap error at lock rose from 0.47 to 3.18 ps at tt
  (1.13 ss, 7.60 ps ss_cold), a bow peaking at P4/P5; band 7's slow end at ff read 472.2 ps (delay_max, under
  500), and at ss the slow ends of bands 6 and 7 (ss_cold 7) lost the 2.0 GHz pulse: the rising delay
  exceeded the falling one by 100 to 155 ps there.
- Cause (likely, not shown): the node between each stack and its resistor (about 5 k and 20 fF, near 100 ps)
  recovers between edges, so a stage's delay depends on the pulse width it saw, which changes along the
  line. 300 fF on vbn and vbp read the same 3.15 ps (not the bias's ripple); 200 fF across each resistor held
  the node but made the stage about twice as fast and no band held T.
- Not kept: the tap error and delay_max it costs outweigh its sigma; the stage stays undegenerated (F9 open)
  and its bias work is taken on the present stage (section above).

## DTC band law after the line's new band capacitors (dtc; design review F4)
- What failed: the line's bands now follow 1 + 0.098 b0 + 0.231 b1 + 0.606 b2 at tt (section "Bias sized for
  mismatch; the slowest band bounded"), while cells/dtc.sch's band sub-capacitors followed 1 + 0.18 b.
- Fix (cd72d02): every DAC bit's sub-capacitors at 0.098 / 0.231 / 0.606 of its value, switches about one fin
  a sub-capacitor unit (at least one); benches/dtc.sp's nominal band-111 ratio on the new law.
- C0's band parts: at 2.33 a Ca on one-fin switches (a first try, not committed) the ramp start of band 7 read
  0.378 V against band 0's 0.458 V at ss, and grew smaller, not larger, as a part grew (scratch deck of the
  cell at code 0 under signoff's ss header, vbn 0.40 V, ideal preset and share edges). Cause: the share kicks
  a part's grounded bottom below ground; while one fin pulls it back, the tie beside it (gate at 0 V) conducts
  and the ramp loses charge, more when hot. Fix: switches 3 / 3 / 8 fins, parts re-fitted on that deck for
  the ramp start of bands 1, 2 and 4 against band 0's: 1.6 / 3.4 / 8.5 fF; bands 0..7 then start at 0.506 to
  0.511 V (tt) and 0.450 to 0.463 V (ss).
- Full scale at ff: on cd72d02 (mirror 24:12) `signoff sim signoff/pohtap.toml dtc --corner C -j 1` read the
  trim's margin at 23.1 / 19.5 / 10.8 / 0.7% of T/8 (tt / ss / ss_cold / ff; full scale at trim 32 0.904 /
  1.023 / 1.142 / 0.742 T/8; ff's trim 0 reached 1.007 T/8). Cause: tt and ff lock in band 3, whose DTC factor
  fell from 1.54 to 1.329, ss in band 2 and ss_cold in band 0, so the corners' full scales spread 1.54:1
  against a trim reach of +36 / -21%. Fix (86eb24e): ramp mirror 23:12, every DTC time +3.5%.
- Runs on 86eb24e (`signoff sim signoff/pohtap.toml dtc --corner C -j 1`, 2.5 GHz), tt / ss / ss_cold / ff:
  lock band 3 / 2 / 0 / 3; full scale at trims 0 / 32 / 63 against 50 ps: tt 64.02 / 46.76 / 36.88 ps,
  ss 72.52 / 52.89 / 41.51 ps, ss_cold 82.54 / 59.18 / 46.05 ps, ff 52.38 / 38.41 / 30.33 ps; trim margin
  26.2 / 17.0 / 7.9 / 4.8% of T/8;
  comparator margin below the lowest ramp start 221.7 / 190.6 / 174.8 / 246.7 mV; INL 0.096 / 0.105 / 0.145 /
  0.110 LSB, DNL 0.037 / 0.081 / 0.054 / 0.024 LSB; band 111's LSB against the lock band's 1.474 (tt, nominal
  1.456). At 2.0 GHz, tt, on cd72d02 (`--at fin=2e9`): lock band 4, full scale 0.907 T/8 at trim 32, margin
  23.7%. Open: 2.0 and 3.0 GHz at ff and 3.0 GHz at tt not run on 86eb24e; from the spread of the runs of
  82aa073 (ff 3.0 GHz 6% below ff 2.5 GHz) ff at 3.0 GHz may fall just outside the trim's reach: a wider trim
  (a seventh bit) is the fix if it does.

## Cost of the sign-off run (make test)
CPU-minutes of each bench's run as the bench's own log shows them, in the sign-off run named in README.md
(`bash .ci/run` in a clean clone of 14dd427 with an empty HOME, nothing else running: 53.2 minutes in all, the
spec stage 2,401 s, the faults 764 s). Budgets: the design review's H5 (loop 30, delay line 15, taps 15,
rotator 20, model 5 a frequency, logic 10).

| Bench | Budget (CPU-min a run) | tt | ss | ss_cold | ff | Status |
|---|---|---|---|---|---|---|
| loop | 30 | 34.29 | 31.86 | 33.46 | 36.19 | over (G5): the whole deck, 149 cycles at T/200, and the step run at T/400 beside it (44.8 / 42.5 / 43.9 / 47.1 in the run of 020e1fb on a machine loaded beyond its cores) |
| delay_line | 15 | 8.4 | 10.6 | 10.8 | 10.0 | within |
| taps | 15 | 19.4 | 18.7 | 24.2 | 24.3 | over: a reference run and a run at D = T a seed, about 39 CPU-seconds (section cost of the taps and delay-line benches) |
| model, fit CPU | 5 a frequency | 2.06 to 3.21 over the twelve corner and fin runs | | | | within |
| logic (tt) | 10 | not re-read in this run (within on 367166d) | | | | |
| rotator | 20 | about 62 at each corner outside this run (`make rotator`, four corners side by side: 37.9 to 41.6 minutes wall; section the rotator bench's start) | | | | not in the run: over |

The run of 2015d09 (`bash .ci/run` in a clean clone with an empty HOME, 2026-12-24, nothing else running: 115.4
minutes in all, the spec stage 5,163 s, the faults 1,692 s) ran the same benches on the same circuits and read
the same figures, at about twice the CPU-minutes (tt / ss / ss_cold / ff): loop 70.15 / 68.02 / 72.20 / 78.39,
delay_line 17.0 / 20.5 / 20.9 / 19.8, taps 39.3 / 37.7 / 48.6 / 49.8; model fit 2.18 to 4.43 (4.53 to 7.04
with the model's own runs), logic 5.23. That machine's cores read 2.0 GHz. On it every bench but the model
and the logic is over its budget, and the run as a whole used 115 of CI's 120 minutes.

Planted faults: 764 s for the four (three of them as before, 691 s in the run of 020e1fb; band_bits_swapped,
the delay-line bench at four corners, stops once its band ends do not grow). With the rotator's four corners
(about 250 CPU-minutes) the run would need about 30 minutes more on eight cores at best.

## The bias's mirrors degenerated at their present fins (bias; design review H2), a trial
- What failed: the bias moves the line's delay by 30.12% a sigma at tt and 36.10% at ss_cold (mismatch
  bench, `signoff sim signoff/pohtap.toml mismatch --corner C -j 1`, on db491e1); the earlier fix (section "Bias
  sized for mismatch") widened the mirrors 8 to 16 times and put the bias pole tau_b at 6.2 ns.
- Trial 1 (b298379): ideal source resistors (times rscale) at the present fins: N1/N2 over 0.10 V (R1 + R6 =
  16 k, so the reference's current and its Vgs sensitivity are as before), N4/N5/N9 over 0.11 V, N10/N11 over
  0.12 V; R7, R9, R10, R12 trimmed 3 to 7% below the fin ratio for the drains' different voltages, so vbn, vbp
  and ibn read as before (0.3456 / 0.3481 / 0.398 V at tt, vctrl 0.35 V). The start-up's N22, whose gate
  is nm, gets R13 = 12 R11 (without it, nm 0.12 V higher would run its 0.64 uA at gm/Id 27 /V far past
  N21's 3.1 uA).
  Mismatch bench: 11.42% (tt), 13.22% (ss_cold); N2 (1 fin) 8.15 / 9.30% and N4 (8 fins) 5.03 / 5.92% lead.
  Model bench (`signoff sim signoff/pohtap.toml model --corner tt -j 1 --at fin=2.5e9`): tau_b 0.525 ns
  against 0.479 ns on db491e1. The mismatch bench's KD at lock 568.2 against 587.7 ps/V
  (tt, -3.3%).
- Trial 2 (f1271f3): N1/N2 at 16/4 fins over 0.18 V (their gate carries no vctrl signal, so its load sets
  no loop pole) and the sum mirror at 16/72/18 fins over 0.14 V: 7.24% (tt), 8.41% (ss_cold), tau_b 0.622 ns.
- Trial 3 (3edc067, the branch's sheet): trial 2's N1/N2 with the sum mirror back at 8/36/9 fins over
  0.11 V: 8.42% (tt), 9.89% (ss_cold), tau_b 0.537 ns; lock vctrl 0.347 V (tt), 0.328 V (ss_cold, 0.345 V on
  db491e1); vbn / vbp 0.3456 / 0.3481 V (tt), 0.3542 / 0.3025 V (ss_cold). Bias bench and bias_load bench
  (`signoff sim signoff/pohtap.toml bias --corner tt`, and bias_load) against db491e1: vbn, vbp, ibn within
  0.6 mV; the line's starve current over vctrl 0.25..0.45 V 9.65 against 10.02 uA (n), 9.67 against 10.22 uA
  (p); bias power 90.9 against 91.1 uW; vbp after a line step at 0.4 ns 49.3 against 53.5% settled.
- Mirror nodes alone (a scratch .ac deck of the bias cell at tt, vctrl 0.35 V, no line load; group delay from
  vctrl at low frequency): pm 28 / 37 / 67 ps, nm 46 / 72 / 107 ps, vbn 251 / 265 / 298 ps, vbp 292 / 325 / 359 ps
  (db491e1 / b298379 / f1271f3): the 100 fF holding capacitors C1, C2 still set the bias pole.
- Cause of the rest: what is left undegenerated, the replicas' starve devices (N7, N8, N13, N14) and the vctrl
  device N3, reads 4.80% (tt) and 4.99% (ss_cold) by itself on 3edc067: below 5% is out of reach by the
  mirrors alone, whatever their degeneration. Headroom bounds the mirrors: pm must hold N2's and N3's
  drains (pm 0.30 V at tt: N2 keeps 0.13 V across it on 3edc067, 0.11 V at ss_cold against a Vdsat
  near 0.1 V, in a scratch operating point); vbp 0.30 V at ss_cold leaves N11 0.18 V above R12's 0.12 V.
- Loop bench at tt on b298379 (`signoff sim signoff/pohtap.toml loop --corner tt -j 1`, 19.4 minutes):
  the fit's tau_b 0.525 ns; locked = 1; step_error_pct 5.21 (transistors: peak 1.313 ps at cycle 3, tau 11.6
  cycles, fitted g 0.0938; the model: 1.249 ps, 12.2 cycles, g 0.0858); static phase error 0.510 ps, dj_pp
  0.171 ps, power 0.593 mW: all met. On 3edc067 (the same command, 20.0 minutes): tau_b 0.537 ns; locked = 1;
  step_error_pct 4.80 (g 0.0942 against the model's 0.0869); static phase error 0.510 ps, dj_pp 0.138 ps,
  power 0.593 mW: all met.
- Worth taking: yes, as a step and not as the fix. The resistors at the present fins cut the bias's share
  to about a third (30.1 to 11.4% at tt, 36.1 to 13.2% at ss_cold) and the loop bench at tt met every row on them; N1/N2 widened
  on their off-path node (3edc067) cut it to 8.4 / 9.9% for 0.01 ns of tau_b. The 5% target stays open
  (bias-mismatch): the replicas' starve devices and N3 hold 4.8 to 5.0% by themselves; next, a replica
  of more fins at more current, or the stage's own starve devices degenerated so the replica may copy them.

## The delay stage sized for mismatch, attempts 2 and 3 (vcdl_stage, bias replicas; design review H1)
- What fails: the stage's one-sigma rising delay, 2.03 ps at tt and 1.96 ps at ss_cold on ae9522e (mismatch
  bench, `signoff sim signoff/pohtap.toml mismatch --corner C -j 1`), against the 0.7 ps budget. There the x
  node's nmos stack leads (N2 1.57, N3 0.80 ps at tt, band 2), then the second inverter's pmos stack (N11 0.61
  ps; 0.98 ps at ss_cold, band 0) and the four switches (0.3 to 0.6 ps each: an offset over the slope of its
  input node). The bias's pole (pohtap.fit.sim_reference at 0.35 V and tt, run by `signoff sim` as a scratch
  command bench beside signoff/pohtap.toml, not kept) reads tau_b 0.58 ns on ae9522e, and the line's start-up
  settles by 0.42 an edge.
- Hand analysis: a stack's current moves by (gm/Id) x its offset; at a fixed W/L (so fixed vbn) four in series
  at twice the fins halve it, and a fixed-current DC sweep (a stack with x at vdd/2, each device at one sigma)
  reads 6.13% (2 x 20 fins, 33 uA) against 3.24% (4 x 20, vbn 0.40 V) and 1.97% (4 x 60 at 91 uA). The switches'
  part falls only as their fins and the stage's current rise together (their input's slope is fixed by the stage
  delay). But the replica's current is the bias's (N5, N11 are not the replica's), so vbn's pole goes as (C2 +
  the stage's gate load) / (gm/Id x replica current): every cut of gm/Id or rise of fins slows it.
- Attempt 2 (62d9adf): the stage x3 (switches 24 fins, band capacitors and their switches x3), each starve stack
  four deep at 3 x 20 (nmos) and 3 x 30 (pmos) fins; replicas four deep at 1/3 (N7, N7b, N8b, N8 at 20 fins,
  N13, N13b, N14b, N14 at 30, N6 and N12 8). Mismatch bench on 62d9adf's sheets: stage 0.83 ps (tt, band 4) and
  1.19 ps (ss_cold, band 2; N2 0.93 ps), bias 7.80 / 9.43%; stage supply 34.3 uA (10.4 before), vbn 0.39 V at
  lock at both corners. tau_b 1.87 ns and 0.80 an edge (the scratch bench, tt). Delay-line bench (`signoff sim
  signoff/pohtap.toml delay_line --corner C -j 1`) at tt, ss_cold and ff: nothing measured, band 0's slow end
  had not settled after 14 cycles (1.53 / 1.73 / 1.09 ps from its final delay against 0.3 ps). The line also got
  faster where the fixed loads (tap buffer, wires) weigh (band 0 at tt 157..227 ps against 261..384 ps), so lock
  moved to heavier bands. A scratch variant at half the starve fins (4 x 30 / 4 x 45, vbn 0.46 V) read 0.88 /
  1.00 ps with tau_b 2.67 ns: the lower gm/Id slows the replica as much as it helps.
- Not kept: the bias's pole three times slower and a line that the benches cannot read settled (the taps bench's
  searches settle within 12 cycles too); the sheets go back.
- Attempt 3 (e96d1e1): the whole stage x2 at the same overdrive (switches 16 fins, starve 40 + 40 / 60 + 60,
  band capacitors and their switches x2), C5 0.15 fF on x and C6 0.65 fF on out doubling the wire and tap-buffer
  loads so the band law stays; the replicas as on ae9522e (the stage at 2.2 times them). Mismatch bench on
  e96d1e1: stage 1.54 ps (tt, band 3) and 1.55 ps (ss_cold, band 1), bias 8.26 / 9.33%; tau_b 0.80 ns, 0.58 an
  edge. Delay-line bench on e96d1e1, tt / ss_cold / ff: tap_error_det 0.703 / 0.504 / 0.838 ps (0.445 / 0.32 /
  0.63 before; P1 the worst), delay_min 237.5 / 286.5 / 202.0 ps, delay_max 745.3 / 1032.8 / 598.0 ps,
  band_overlap 23.64 / - / 35.23% (ss_cold: bands 4 to 7's slow ends unsettled, as before), lock band 3 / 1 / 4,
  line power 225.9 / 158.6 / 294.2 uW; at tt and ss_cold the lock point's own run and the line alone did not
  settle within their cycles (0.38 / 0.47 ps and 0.32 / 0.52 ps against 0.3).
- Not kept (de8234c: the sheets are ae9522e's again, and the mismatch bench at tt reads 2.03 ps and 8.42% on
  them once more): a sigma 24% lower for a deterministic tap error 1.3 to 1.6 times higher and a line the bench
  reads settled only in part. Scratch runs on the way (the mismatch bench and the scratch pole bench on netlists
  written for the run over 62d9adf's tree, not drawn): three starve devices in series at the present fins,
  replicas three deep (vbn 0.37 V): 1.71 / 1.71 ps, tau_b 0.82 ns, tap_error_det 0.583 ps at tt and band 7's
  slow end unsettled; four deep: 1.63 / 1.63 ps, tau_b 0.96 ns.
- What it shows: on this bias every stage-side cut of the sigma (more fins, deeper stacks, lower gm/Id,
  degeneration) slows the replicas' node by as much (tau_b goes as (C1 or C2 + the stage's gate load) over
  (gm/Id x replica current)), and with it the line's start-up settling and the ripple behind F8. Scratch runs
  (the same benches on netlists written for the run over c7d3bb2, not drawn) of attempt 2's stage with
  C5/C6-like fixed loads x3, replicas four deep at 1/1.1 (55 / 82 fins) and the bias's N5 / N11 at three times
  their fins (R9, R12 a third: the replicas' current x3) read 0.76 ps (tt, band 4) and 0.99 ps (ss_cold, band
  2), tau_b 1.06 ns, 0.56 an edge; the delay-line bench (tt / ff): tap_error_det 1.356 / 0.970 ps, line power
  297.0 / 418.5 uW, delay_max 699.5 / 543.3 ps, band_overlap - / 39.20% (at tt the slow ends of bands 4 to 7
  unsettled after 14 cycles), the rest of the DLL 249.2 uW at tt (173.3 before).
- Judgement: 0.7 ps is not reached by the stage and its replicas on this bias; the stage's own sigma comes down
  only with more gate area and current on vbn and vbp, and on this bias each step of it costs the bias's pole,
  the line's settling and F8's ripple (a larger stage couples more of its switching into vbn and vbp) in
  proportion. At tt about 0.75 ps fits the 400 uW (297 uW) with the bias's replica current x3, but F8 then reads
  three times its present value (1.36 against 0.445 ps) and ss_cold stays near 1 ps: the line's bias must also
  hold vbn and vbp at a low impedance at the line's ripple without a slower pole (a driven bias node, or the
  holding capacitance and the replica current raised together), which is the bias's sheet (design review H2)
  before it is the stage's.

## The bias below 5% of line delay (bias; design review H2), a third trial
- What failed: on the second trial's sheet (ae9522e) the bias moves the line's delay 8.42% a sigma at tt and
  9.89% at ss_cold (mismatch bench, `signoff sim signoff/pohtap.toml mismatch --corner C -j 1`, on ae9522e);
  at tt N4 5.09, N2 3.52, N7 3.25, N3 2.48, N8 1.82, N9 1.75, N10 1.72, N13 1.51, N5 1.42%.
- Cause: (1) N3's threshold is an offset of vctrl, so its share is KD x sigma / D whatever its
  degeneration (571 ps/V x 17.7 mV / 400 ps = 2.5%): only its fins cut it. (2) The fixed part of the
  current (about 77%) crossed three mirrors (N1/N2, then N4/N5, or N4/N9 and N10/N11), each held to 0.11
  to 0.18 V of degeneration by the headroom at pm and nm. (3) A source resistor in a replica does not help:
  the replica is a diode fed a forced current, so vbn = Vt + Vov(I) + I R moves by a threshold shift
  whatever R is; the resistor would only lower the replica's current at the same vbn, and its drop would
  then follow R's corner and not the stage's undegenerated stack (the replica would track the stage less
  well across corners). Not used.
- Fix (b10e6cc): the fixed part of each replica's current comes from a resistor, which carries no mismatch:
  R4 15.4 k from vdd into vbn, R5 14.45 k from vbp to vss. Only the vctrl part passes devices: the n side's
  N3 (11 fins over 13.6 k) into a 1:1 pmos mirror N4/N5 (48 fins over 9 k, 60 mV at lock) into vbn; the
  p side's N9 (11 fins over 13.5 k) sinks straight from vbp. N1, N2, N10, N11 and their resistors are gone;
  the start-up's N22 reads vbn (R13 137 k: 0.62 uA at tt, 0.45 uA at ss_cold, as before). A resistor's
  current falls as its node rises, so vbn moves by g dVt / (g + 1/R4) for a replica threshold: about 15%
  off the replicas' own share; the vctrl part is 5.5 times the old N3's to keep KD through that same
  division. The replica devices' fins are unchanged.
- Mismatch bench on b10e6cc: 3.71% at tt (N7 2.84, N8 1.59, N13 1.30, N14 0.74, N3 0.64, N5 0.43, N4 0.42,
  N9 0.41%) and 3.75% at ss_cold (N7 2.36, N13 2.11, N8 1.32, N14 1.19, N9 0.60, N3 0.50%); the replicas'
  starve devices hold 3.6% of it. Lock vctrl 0.3499 / 0.3256 V (0.3474 / 0.3276 on ae9522e), KD 558.5 /
  583.0 ps/V (571.2 / 610.9), vbn 0.3457 / 0.3543 V, vbp 0.3482 / 0.3025 V (tt / ss_cold). At ss 2.61% and
  at ff 4.06% (N13 2.55, N7 2.33, N14 1.47, N8 1.26%; ff locks in band 4 at 0.4052 V), the same bench on
  b10e6cc.
- Operating point: bias bench at tt (`signoff sim signoff/pohtap.toml bias --corner tt -j 1` on b10e6cc):
  vbn 0.34571, vbp 0.34816, ibn 0.39835 V at vctrl 0.35 V; the line's starve current over vctrl 0.25..0.45 V
  28.65..38.19 uA (n), 29.84..39.34 uA (p); bias power 71.2 uW. The same deck on ae9522e's netlist
  (benches/bias.sp by ngspice, tt): 0.34586, 0.34777, 0.39835 V; 28.62..38.27 and 29.80..39.46 uA; 90.9 uW.
  In a scratch operating-point deck of the cell with one line half-stage a side (benches/bias.sp's
  circuit) the starve currents over vctrl 0.15..0.50 V stay within 2.8% of ae9522e's at tt, ss, ss_cold, ff and ff at 0.665 V, 125 C (the widest: ss, n -2.2% and p
  +2.75% at the slow end); at 0.55 V, beyond compliance, where the old sheet's N3 left saturation first,
  up to +2.6% (n) and +5.0% (p). Bias power 47.8 to 92.8 uW over those corners (61.9 to 114.2 before).
  The starve current's supply sensitivity at tt is unchanged: +14.0% (n and p) for +10% of vdd, against
  +14.0 / +14.5% (the same scratch deck at 0.665 and 0.735 V).
- Pole: model bench at tt (`signoff sim signoff/pohtap.toml model --corner tt -j 1` on b10e6cc): tau_b
  0.473 / 0.406 / 0.419 ns at 2.0 / 2.5 / 3.0 GHz (0.537 ns at 2.5 GHz on the second trial's sheet),
  lock_ns 184.49 / 173.11 / 200.75; vbn and vbp no longer cross two mirrors. bias_load bench at tt:
  vbp 61.5% settled 0.4 ns after a line step (49.3% on the second trial's sheet), vbn 69.7%.
- Loop bench at tt (`signoff sim signoff/pohtap.toml loop --corner tt -j 1` on b10e6cc, 21.4 minutes): the
  fit's tau_b 0.406 ns, KD 0.5418 ps/mV at 0.3572 V, g 0.0809; locked = 1; static phase error 0.505 ps,
  dj_pp 0.129 ps, power 0.574 mW (0.593 before: the bias's 20 uW); step_error_pct 13.30 (transistors: peak
  1.319 ps at cycle 3, tau 11.4 cycles, g 0.0915; the model: 1.251 ps at cycle 2, tau 12.9 cycles, g
  0.0821): all met, but model_agreement reads 13.3% against 4.8% on the second trial's sheet: the
  transistors' tail is as before (11.6 cycles there), the model's slower (12.2 there), its fitted KD about
  3.6% lower (the mismatch bench's KD at lock fell 2.2%, 571.2 to 558.5 ps/V). At ss (the same command,
  --corner ss): tau_b 0.633 ns, g 0.0628; locked = 1; static phase error 1.305 ps, dj_pp 0.232 ps,
  step_error_pct 6.19 (11.98 in the sign-off run named in README.md): met. At ss_cold (--corner ss_cold):
  tau_b 0.506 ns, band 1 at 0.4163 V, g 0.0516; locked = 1; static phase error 0.341 ps, dj_pp 0.233 ps,
  step_error_pct 9.44 (6.28 in that run; transistors tau 18.1 cycles, g 0.0582; the model 19.8 cycles,
  g 0.0531): met.
  At ff (--corner ff): tau_b 0.319 ns, band 4 at 0.4156 V, g 0.0951; locked = 1; static phase error
  0.221 ps, dj_pp 0.184 ps, step_error_pct 12.43 (10.10 in that run; transistors g 0.1060, above the
  window's 0.1 as before: G4): met.
- Delay-line bench at tt (`signoff sim signoff/pohtap.toml delay_line --corner tt -j 1` on b10e6cc):
  delay_min 259.77 ps, delay_max 756.92 ps, band_overlap 26.311%, KD at lock 539.0 ps/V, tap_error_det
  0.4401 ps (the line alone 0.3963), line power 154.53 uW; the sign-off run named in README.md (an earlier
  bias sheet) read 254.05, 758.47, 29.633%, 562.3, 0.4430 (0.3927), 154.5: all rows met. At ss (--corner
  ss): delay_min 321.30 ps, delay_max 885.37 ps, band_overlap 7.680%, KD 493.0 ps/V, tap_error_det 0.3224 ps,
  line 130.09 uW; the same command on ae9522e's sheet: 321.68, 883.24, 6.519%, 493.0, 0.3282, 130.05 (that
  run 317.10, 899.22, 10.700%, 546.6, 0.3225): the second trial, not this one, took ss's overlap down.
- Start-up (a scratch transient of the cell, vdd ramped from 0 in 200 ns, vctrl at 0): ibn settles at
  0.3984 / 0.3939 / 0.4358 / 0.3725 V (tt / ss_cold / ss / ff), as on ae9522e's netlist; N22 on vbn holds.
- Kept: the bias's share falls below 5% at all four corners with the bias pole faster than before and
  20 uW less power, and the loop bench meets its rows at all four. The price: model_agreement at tt rose
  from 4.8 to 13.3% (limit 20) and KD at lock is 2 to 4% lower; band_overlap reads 26.3% at tt (29.6% in
  the sign-off run, an earlier sheet) and 7.68% at ss (6.52% on ae9522e).
  What is left of the bias's share is the replicas' own starve devices (3.6 of 3.7% at tt), which only
  more replica fins or degenerated stage stacks can cut.

## Cost of the taps and delay-line benches (pohtap/taps.py, pohtap/delay_line.py; design review H5)
- What failed: the taps bench took 27.0 / 31.5 / 29.2 / 29.7 CPU-minutes (tt / ss / ss_cold / ff) and the
  delay-line bench 15.81 at ss in the sign-off run of 367166d, against 15 a corner. On ae9522e
  (`signoff sim signoff/pohtap.toml taps --corner tt -j 1`): 24.1 CPU-minutes, 75 runs of the 686-transistor
  deck (31 references of 8 cycles, 44 short runs of 6; 13 seeds took three runs), 109,594 time points; the
  delay-line bench at ss 14.9 (the same command with delay_line, ss), with bands 3 to 7 run twice at an end.
- Where the time goes (a scratch copy of the nominal reference deck at tt with ngspice's rusage): 92% is the
  devices' evaluation (matrix load 20.97 of 22.72 s), 3.7 Newton iterations a time point at the T/200
  step, the operating point 0.8 s; 455 of the 686 transistors are the taps' product loads the row asks for.
  So one seed's runs cost as their time points do: sharing seeds' first runs in one deck would save at most
  the operating point (3.5% of a run), and was not done. Options: bypass=1 left the iterations as they were,
  reltol=2e-3 cut them 2%; T/100 halved the points but moved D by +0.64 ps and the offsets by up to +0.75
  ps (399.576 against 400.212 ps): the step stays T/200.
- Cause: each seed needs a reference run of its own (the start-up tail is the seed's bias settling, 0.38 to
  0.50 an edge at tt, 0.59 to 0.63 in band 0 at ss; its first two edges are left out and five more fitted)
  and a run at D = T, read against it; a third where the second missed; at ss 13 of 31 references ran again
  at 12 cycles.
- Fix in the benches:
  - Runs end just after the last edge they read reaches P8: 7.7 and 5.7 cycles for 8 and 6 (D up to 1.15 T).
    The nominal reference's deck and its short run's, cut so in scratch runs, put every edge at the same time
    to the last bit (edges 0..6 and 0..4); 3.9% and 5.1% fewer time points.
  - A seed's first guess from its line's own starve currents too: r(vctrl) is the mean over the eight stages
    between P0 and P8 of the rising edge's two starve stacks, each copied with its delvtrand (line_probe),
    where one stage's stacks on the bias alone stood for all. First runs missed T by 4.41 ps rms (at most
    11.70) against 8.05 (20.84); 6 seeds took three runs against 13, one took one. 67 runs, 94,884 time
    points (-13%). The rest of the miss is the mismatch of the switches, the band capacitors' switches and
    the tap buffers, which no DC sweep of the stacks sees.
  - References start long (10.7 cycles, edges 2..9) in a band where two and at least half of the bench's
    references so far had to run again, in place of running twice; the long run is 10.7 cycles for 12 (at ss
    edge 9 of the 13 long references lay at most 0.124 ps from its final value).
  - The delay-line bench runs each compliance end's bands in order on one worker an end, a band starting at
    14 cycles once one before it at that end had to, and delay_max long where the slow end's bands were.
- Tried and not kept: a reference of four edges (2..5, 6.7 cycles) read D within 0.024 ps and the offsets
  within 0.026 ps of the five-edge fit over the 31 references at tt, but its last edge (5) lies farther from
  the final value than edge 6, which at ss lay up to 0.50 ps from it, and every short run reads against it;
  edge 1 in the fit moved D by up to 0.30 ps (the start-up's faster part); a short run of two edges (2, 3)
  read 0.03 to 0.08 ps off whatever its distance from the reference (the crossings' scatter at T/200). The
  line alone (receiver, line, bias with the seed's mismatch, no loads, 231 transistors) read D within 0.08
  ps of the loaded deck at two points, but edge by edge the two differ by 0.015 to 0.17 ps, so a loaded
  short run read against it was up to 0.077 ps off.
- Runs of the kept form (1428e5e; `signoff sim signoff/pohtap.toml BENCH --corner C -j 1`): taps at tt 23.9
  CPU-minutes (12.6 minutes; 67 runs, 94,884 time points; 9.4851 / 8.5561 ps), at ss 23.8 (12.5 minutes; 75
  runs, 116,516 points, against 30.0 and 128,138 on aabd38c; 8.2711 / 7.1646 ps, every peak within 0.07 ps of
  aabd38c's); the delay-line bench at ss 11.9 (26 runs of the deck, 56,198 points, against 14.9, 34 and 72,136
  on ae9522e), every figure it prints as on ae9522e. CPU-seconds a time point moved by 10 to 20% between
  these runs with the machine's other work (a reference of 7.7 cycles took 18.7 to 23.0 s): the time points
  are the measure that holds. Run back to back at tt (a scratch tree of ae9522e, then b9b35a0, the same
  command): 28.0 against 25.5 CPU-minutes, the same figures as each tree's run above. At ss_cold on b9b35a0: 26.9
  CPU-minutes (75 runs, 104,644 points; 13 seeds took a third run), 11.5154 / 9.4561 ps.
- What stands: the taps bench above its 15 CPU-minutes. A seed's reference and its run at D = T are 13.4
  cycles of the loaded deck, about 39 CPU-seconds here: 30 seeds cost 19 to 20 minutes before the nominal
  search (about 2), and one run a seed asks for a first guess within 0.1 ps. Next: a shorter start-up tail
  (the bias's pole, 0.54 ns, sets it, and with it the reference's edges 2..6), or this bench's budget under
  design review H5 set again from these runs.
- Seeds that lock in no band: none at tt, ss or ss_cold on this tree (every run above): the bias's mismatch
  at 8.4% (ae9522e) leaves every seed a band that holds T. Of 30 seeds 4 (1, 19, 22, 28 at tt) have two bands
  that hold T and their chord lock points lie near the same distance from mid-range, so the model's
  predicted ends pick the band (delay_line.holding_band); with the line's starve currents in the model they
  moved band, and the figure with them (9.188 to 9.485 ps at tt, the seed-28 peak 7.61 to 8.56 ps); the
  seeds that kept their band read their peaks within 0.08 ps of before.

## Lock detection at an input duty above 50% (the samplers on P4, rtl/wordclass.sv)
- What failed: the whole transistor deck of 7aded27 at ff (0.735 V, -40 C), 2.5 GHz, band 4, driven by a 53%
  forwarded clock (differential, each leg vdd/2 +- 0.15 V, 40 ps edges, 50 ohm a leg onto 20 fF; lane load
  20 fF), locks (|mean(D - T)| = 0.02 ps; P0's duty at lock 53.3%), but its sampled word at lock reads
  00011111 (tq0 = 1, too fast), not 00011110. The logic (rtl/) against the loop model with that P0 duty and
  sampling delay never declares lock in 1.5 us, its sequencer changing state 39 times; at 50% it locks in
  about 186 ns. Scratch runs, not a bench of the project: every bench drives the forwarded clock at 50%.
- Cause: the tap samplers are clocked by the buffered P4, about 11 ps (ff) to 20 ps (ss) after P4 rises. At
  lock P4 rises half a period after P0, where P0 falls at 50% duty, so the samplers read P0 just after its
  fall: 10.0 / 16 / 22 ps after it at ff / tt / ss, 2.5 GHz, with a 50% input. The word's lower edge is P0's
  fall, D = 2dT - 2t_clk for P0's duty d and the samplers' delay t_clk after P4; rtl/wordclass.sv's 0.875 T
  takes d = 50% and t_clk = T/16. At 50% the word is in its window at lock at every corner, at 3.0 GHz
  (ss_cold) and at 2.0 GHz (ff).
- Not mended: the forwarded clock is specified at 50% duty (README.md); the design review's F1 run at 55%
  tests the DTC's timing, not a supported input.

## Position steps as built (spice/rotator.spice; design review F2)
- What failed: the rotator level of 7aded27 driven by eight phases through tap buffers at tt, 2.5 GHz, band
  2, trim 24, vbn from the bias cell at the loop's lock point, lane load 20 fF; each position changed 20 ps
  after a P0 rise, so that the P4-clocked registers take it cleanly, and held three cycles. Four of 47 steps
  lost one lane edge (a lane period of 750 to 802 ps): 144->112 and 128->127 (phase 4 down into phase 3),
  16->240 and 0->255 (phase 0 down into phase 7). The up-steps and the other down-steps were clean. Scratch
  runs, not a bench of the project: the rotator bench reads clean cycles only.
- Cause: the position registers load on P4 whatever phase is selected (`ld` is unused; design review F2).
- Not mended: the `ld` handshake (F2) is not built (signoff/pending, F2).
