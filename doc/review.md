# Review table: faults F1 to F11 of the plan's design review

The faults are in `../shared/design-review.md`. For each: where its fix stands in this design, the test or
run that shows it holds, and its status. A fault whose part or test is not built yet stays open here and on
`signoff/pending` (key `F<n>`). Figures name the run that made them.

| # | Fix in the design | Test or run that shows it | Status |
|---|---|---|---|
| F1 | `cells/dtc.sch`: the preset gate is on while `tpre & !tsh`, so preset runs from P(s+5)↑ to P(s+6)↑ and sharing from P(s+6)↑; only rising edges time the DTC. `spice/rotator.spice` selects those edges. | Rotator bench at 2.5 and 3.0 GHz with 45% and 55% input duty: INL and DNL move by at most 0.1 LSB. | Open: the rotator bench is not built yet. |
| F2 | Not built: `ld` is a port of `spice/rotator.spice` and unused; the position registers load every cycle on P4. | Rotator run stepping every boundary forward and backward and wrapping 255→0, `ld` at every ckl phase. | Open. |
| F3 | `spice/rotator.spice`: the replica is an identical path (its own six-selector timing, dtc, obuf, 20 fF × cscale dummy, same trim); `cells/arb.sch` is a symmetric arbiter (offset 0.008 ps nominal, `signoff sim arb` at tt/ss/ff). Chopping and averaging are logic, not built. | Rotator bench prints the calibration residue at each corner: at most 0.5%. | Open: chop swap, trim logic and the rotator bench are not built yet. |
| F4 | `cells/dtc.sch`: the ramp current is mirrored from the line's `vbn`; band sub-capacitors on every DAC bit and on C0 scale the LSB with the stage delay (band 7 to band 0 LSB ratio 2.27 at tt against the line's 2.25); 6-bit trim of the ramp current, steps of about 0.5%. Trim reach −13% / +16% (`signoff sim dtc`, tt). | Rotator bench at 2.0, 2.5 and 3.0 GHz at every corner: INL and boundary DNL after trim, trim code inside its range. | Open: the rotator bench is not built; the trim's low side is short of ±15%. |
| F5 | Not built: lock by the word's dwell is logic. | Logic bench case with pq held through acquire; model cold start shows `locked`. | Open. |
| F6 | Not built: the step comparison. | pytest on synthetic edges with known g; a model run with g doubled scores above 20%. | Open. |
| F7 | Not built: run-time window watching (logic, model). | Model run with a runt and missing pulses: relock within 400 ns; logic bench cases. | Open. |
| F8 | `spice/vcdl.spice`: a dummy stage drives n0, a dummy stage loads n8, every tap buffer hangs on its node as a side branch. | `benches/vcdl.sp` prints the deterministic tap error (no mismatch) at lock: target at most 0.3 ps. | Open: 0.474 ps tt, 0.322 ps ss, 0.666 ps ff (`signoff sim signoff/pohtap.toml vcdl --corner C`, this issue's cells); the error follows the ripple of vbn/vbp from the line's own switching (a T/2 pattern), and 100 fF of decoupling brought it from 0.84 ps. |
| F9 | `cells/vcdl_stage.sch`: starve devices are stacks of two l=42n devices (2×20 fins n, 2×30 fins p); inverters of 8 fins. | `benches/vcdl.sp` prints the line's power at tt: at most 400 µW with the tap error met. | Power met: 140.3 µW at tt (`signoff sim vcdl`); the tap error under mismatch (taps bench) is not built yet, so F9 stays open. |
| F10 | `cells/cp.sch`: current-steering pump with a replica amplifier setting the source and a source-drive clamp lowering the sink with it at the top of the range. | `benches/cp.sp` prints the up/down mismatch over the compliance range at every corner: at most 3%. | Met at Icp = 40 µA: 0.94% tt, 1.50% ss, 1.54% ff over compliance ranges of 0.185–0.555 V, 0.205–0.475 V and 0.165–0.62 V (`signoff sim signoff/pohtap.toml cp --corner C`, commit eef53b8). |
| F11 | Not built: the supply bench. Receiver share measured in its deck: −0.034 ps/mV tt (`signoff sim rx`). | Supply bench prints each block's share. | Open. |
