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
