Design review table
===================

Every fault found in the plan and in the first loop, with its severity, the test or run that shows its fix
and its status. The faults are those of the Design review of the plan (F1 to F11 from its first round, G1 to
G7 from its section "Review of the first loop") and the six cases of the second review of the plan, below. A case whose part or test is not built yet stays open here and on ``signoff/pending``
(keys ``F<n>``, ``review2-<n>``, ``G<n>``). Figures name the run that made them. Severity: critical (a row
or a function fails), major (a row's margin or a measurement is lost), minor.

Design review, first round (F1 to F11)
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Fix in the design
     - Test or run that shows it
     - Status
   * - F1
     - major
     - ``cells/dtc.sch``: the preset gate is on while ``tpre & !tsh``, so preset runs from P(s+5)↑ to P(s+6)↑ and sharing from P(s+6)↑; only rising edges time the DTC. ``spice/rotator.spice`` selects those edges.
     - Rotator bench at 2.5 and 3.0 GHz with 45% and 55% input duty: INL and DNL move by at most 0.1 LSB.
     - Open: the rotator bench is built at 2.5 GHz and 50% duty only (``pohtap/rotator.py``, ``make rotator``,
       not in ``make test``: about 62 CPU-minutes a corner); at 50% duty it reads INL 0.1884 / 0.3831 /
       0.1452 / 0.3214 LSB and boundary DNL 0.1662 / 0.3245 / 0.0987 / 0.2318 LSB (tt / ss / ss_cold / ff;
       the runs named in ``signoff/pending``, pohtap:spec:rotator_inl); the 45% and 55% runs are not built.
       A 55% run would test the DTC's timing, not a supported input: the forwarded clock is specified at 50%
       duty, as the samplers read P0 just after its fall at lock (``doc/failures.md``, lock detection at an
       input duty above 50%).
   * - F2
     - critical
     - Not built: ``ld`` is a port of ``spice/rotator.spice`` and unused; the position registers load every cycle on P4.
     - Rotator run stepping every boundary forward and backward and wrapping 255→0, ``ld`` at every ckl phase.
     - Open: the ld handshake and the stepping run are not built. As built, a position step can drop a lane
       edge: down-steps across a phase boundary (for example 128 to 127, or 0 to 255) fail at tt
       (``doc/failures.md``, position steps as built). The rotator bench's sweep counts the lane
       edges a position change makes in its own cycle (one extra lane edge in two or three of its four runs at each
       corner) and does not judge them; it reads each position in its clean cycles only.
   * - F3
     - critical
     - ``spice/rotator.spice``: the replica is an identical path (its own six-selector timing, the same ``dtcgate`` as the lane's, dtc, obuf, 20 fF × cscale dummy, same trim), idle outside calibration (``cal_en`` low holds its DTC in preset); ``cells/arb.sch`` is a symmetric arbiter (offset 0.008 ps nominal, ``signoff sim arb`` at tt/ss/ff). ``rtl/trim.sv``: a full search of the trim in each chop state, each decision a vote over the eight phase pairs, the two flip codes averaged. The chop swap in the rotator is not built.
     - Rotator bench prints the calibration residue at each corner: at most 0.5%.
     - Open: the rotator bench runs ``rtl/trim.sv``'s search against the arbiter (code 31 with dcal, K = 32) at
       every corner: trims 21 / 40 / 51 / 8, calibration residue +0.4423 / +0.9634 / +0.2926 / +0.1005% (tt /
       ss / ss_cold / ff; the runs named in ``signoff/pending``, pohtap:spec:rotator_inl): ss misses 0.5%.
       The chop swap in the circuit is not built, so the decision's own offset is not cancelled (pending
       ``F3``). Before the equal tap loads (G1) the search at tt ended at trim 18 with +2.43% (``make
       rotator-trim`` on d1e2eed), and at code 0 with dcal in cal_fail (commit 7cd46b8).
   * - F4
     - major
     - ``cells/dtc.sch``: the ramp current is mirrored from the line's ``vbn`` through the DTC's own bias copy (its pmos mirror 2:1, so that 32 LSB reach T/8 with the bias cell's real vbn); band sub-capacitors on every DAC bit and on C0 scale the LSB with the stage delay; 6-bit trim of the ramp current. ``benches/dtc.sp`` takes vbn from the bias cell at the line's lock point.
     - Rotator bench at 2.0, 2.5 and 3.0 GHz at every corner: INL and boundary DNL after trim, trim code inside its range.
     - Open: the rotator bench (``make rotator``) runs at 2.5 GHz only; there the trim ends inside its range at
       every corner (21 / 40 / 51 / 8 of 0 to 63, tt / ss / ss_cold / ff; ss_cold nearest its end) and INL and
       boundary DNL are met (F1). The runs at 2.0 and 3.0 GHz are not built. The DTC deck (copies under ``signoff sim``'s headers, one official run at tt): 32 LSB reaches T/8 inside the trim at every corner and fin, least margin 5.5% of T/8 (ff, 3.0 GHz); trim reach +37 / −21% of full scale, its step above 1% below code 16 (1.2% at code 0) against the plan's 1%.
   * - F5
     - critical
     - ``rtl/lockdet.sv``: lock after the word's dwell in its window (19 ckl words in a row); a word out of it
       clears the dwell count; harmonic lock from the word (two runs of ones); pq plays no part in lock.
     - Logic bench case with pq held through acquire; model cold start shows ``locked``.
     - Met in the logic bench (``pohtap/logic.py``: cases pq_low, pq_high and dwell, and the dwell rule on
       every case) of the sign-off run named in ``README.md``: 83 checks, 0 failures; the planted fault
       ``lockdet_dwell`` (a word out of its window no longer clears the count) is caught by it.
   * - F6
     - major
     - ``pohtap/measure.py``: the step comparison (the response less its eight-cycle pattern before the step,
       peak and tau of each, g fitted to each tail); the loop bench runs it on the DLL deck and on the model
       fitted at the same corner.
     - pytest on synthetic edges with known g; a model run with g doubled scores above 20%.
     - Met in pytest (``tests/test_step.py``: a known g fitted, a doubled g scores above 20%, equal gains
       near zero in both orders; on synthetic edges, not a model run); model_agreement is a row, met at every
       corner in the sign-off run named in ``README.md``.
   * - F7
     - critical
     - ``rtl/seq.sv``, ``rtl/lockdet.sv``: in run the word is watched; four words out of the window in a row
       clear lock and the sequencer acquires again.
     - Model run with a runt and missing pulses: relock within 400 ns; logic bench cases.
     - Met in the logic bench's case lost (a runt, one missing pulse, then a dropout, each in run, the model
       through d_cosim: relock within 400 ns checked) in the sign-off run named in ``README.md``.
   * - F8
     - major
     - ``spice/vcdl.spice``: a dummy stage drives n0, a dummy stage loads n8, every tap buffer hangs on its node as a side branch.
     - ``benches/vcdl.sp`` prints the deterministic tap error (no mismatch) at lock: target at most 0.3 ps.
     - Open (pending ``F8``): the delay-line bench, every tap on its product load (the taps bench's deck,
       design review G1), reads the deterministic error at the lock point 0.4401 / 0.3224 / 0.3218 /
       0.6466 ps (tt / ss / ss_cold / ff), P1 the worst at every corner, against 0.3 ps, in the sign-off run
       named in ``README.md``; the line alone at the same point 0.393 / 0.316 / 0.311 / 0.531 ps. The error
       follows the ripple of vbn and vbp from the line's own switching (a T/2 pattern) and P1's stage driven by
       the dummy stage; 100 fF of decoupling brought it from 0.84 ps (``benches/vcdl.sp``, earlier cells).
   * - F9
     - major
     - ``cells/vcdl_stage.sch``: starve devices are stacks of two l=42n devices (2×20 fins n, 2×30 fins p); inverters of 8 fins.
     - ``benches/vcdl.sp`` prints the line's power at tt: at most 400 µW with the tap error met.
     - Power met: the line on its product loads draws 154.5 / 130.1 / 110.7 / 206.1 µW (tt / ss / ss_cold /
       ff) in the delay-line bench of the sign-off run named in ``README.md``, within 400 µW. The tap error
       under mismatch it must hold with misses (pending ``F9``, ``H1``, ``pohtap:spec:tap_error``): the taps
       bench reads mean plus 3 sigma 8.65 / 7.74 / 10.50 / 11.02 ps in the same run, from the delay stage's
       own mismatch (a stage's rising sigma 2.03 ps at tt against 0.7 ps, design review H1); the bias's share
       is now below 5% of line delay a sigma (H2).
   * - F10
     - major
     - ``cells/cp.sch``: current-steering pump with a replica amplifier setting the source and a source-drive clamp lowering the sink with it at the top of the range.
     - ``benches/cp.sp`` prints the up/down mismatch over the compliance range at every corner: at most 3%.
     - Met with the pump's reference from the bias cell's PTAT core (Icp 52.4 / 52.7 / 35.5 / 50.3 µA):
       0.81% tt, 0.44% ss, 0.97% ss_cold, 1.61% ff over compliance ranges of 0.200–0.535, 0.220–0.445,
       0.175–0.535 and 0.175–0.610 V, the worst at each range's top end (``signoff sim signoff/pohtap.toml cp
       --corner C``, the deck of commit 2c3dc31 on the cells of f5d01b3). At ss the forced-fast path puts about
       24 nA into vctrl at 125 °C (0.34% before it was built; its off switch's leakage is the likely source, not
       isolated by a run).
   * - F11
     - minor (stretch row)
     - Not built: the supply bench. Receiver share measured in its deck: −0.034 ps/mV tt (``signoff sim rx``).
     - Supply bench prints each block's share.
     - Open.

Second review of the plan
-------------------------

Six cases found by reading the plan and the specification. Each was read against the design as it
stands; every one holds for the plan. Where the part exists, the case was fixed in it; where it does not,
the rule below is the part's description, and the case stays on ``signoff/pending`` (key ``review2-N``)
until the part and the test that shows it are built.

.. list-table::
   :header-rows: 1
   :widths: 4 8 24 36 28

   * - #
     - Severity
     - Case
     - Rule the design keeps
     - Status
   * - 1
     - major
     - The word's window (0.875 T to 1.167 T) is far wider than the 4 ps lock limit, so a loop pinned at
       the end of its band's control range (vctrl at a compliance end, error of tens of ps) still reads as
       locked, and a re-acquisition can declare lock there.
     - The pump cell reports vctrl outside its compliance range (two comparators against references from
       replicas of the pump's own sink). The logic never declares lock while that flag is set, clears
       ``locked`` when it is set, and reruns the band search when it persists.
     - Built. ``cells/cp.sch``: vlo compares vctrl with the node where a replica of the dn switch and sink
       carries 8/9 of the sink's mid-range current; vhi compares the sink's gate gn (which the source-drive
       clamp lowers at the top end) with the gate voltage at which one sink fin carries 8/9 of it, and is
       held low while the pump is disabled; about 21 µA. Trip points against the compliance ends
       (``signoff sim signoff/pohtap.toml cp --corner C``, commit 0c643a4): vlo −3.6 / +13.0 / −20.0 / +1.5 mV,
       vhi +16.5 / +31.1 / +14.8 / +5.7 mV (tt / ss / ss_cold / ff); vhi 15 to 48 mV above V_fast, vlo 16 to
       102 mV below V_slow. ``rtl/seq.sv``, ``rtl/lockdet.sv``: no lock while vlo or vhi, lock cleared, the
       search rerun after 32 ckl. The model's comparators trip where the fit reads the cell's
       (``pohtap.fit.sim_pump``). The logic bench's case warm (the line slowed 10% after lock, vctrl pinned
       above the range with D − T = +26 ps and the word in its window): lock cleared 6 ckl after vhi, the search
       rerun 37 ckl after it, relock in the next faster band (the logic bench at tt on commit 4d9d76e with the
       fit's and the model's parameter lines for the new points applied: 120 checks, 0 failures); the planted
       fault ``logic_vhi_ignored`` fails it twice. Open (pending ``review2-1``): vhi trips up to 31 mV beyond
       the top end (ss); the loop bench's lock detector does not read the comparators yet.
   * - 2
     - critical
     - One ``ld`` toggle carries any position. A move of more than one phase (0 to 128: P0 to P4, which are
       never at the same level) has no moment where old and new selector inputs agree, so the load either
       never happens or cuts a pulse.
     - The logic walks to a requested position in steps of at most 32 positions (one phase), modulo 256,
       with one ``ld`` toggle each, and waits for each step's acknowledgement before the next.
     - The logic is built (``rtl/poswalk.sv``; the logic bench's walk case: 20→100 and 250→5, steps of at
       most 32, one ``ld`` toggle each, Gray selects); the circuit's ``ld`` path is not (pending
       ``review2-2``, ``rotator-ld``).
   * - 3
     - major
     - With binary selects, a one-phase step (011 to 100) changes three bits that reach the selector tree
       at different times; the selector passes a third phase for a moment, which may be high, and a false
       edge starts the DTC ramp.
     - Every selector is wired in a cyclic Gray order (``spice/rotator.spice``): phase k sits on the input
       whose binary select is gray(k), so a one-phase step changes one select bit, and the logic drives
       Gray-coded selects.
     - Wiring fixed in ``spice/rotator.spice``; its test (the F2 stepping run) is not built yet (pending
       ``review2-3``).
   * - 4
     - major
     - A sign-only arbiter with a path offset ``o`` gives sign(e + o) in one chop state and sign(e - o) in
       the other; averaging the decisions gives a dead zone of width 2·o instead of cancelling ``o``, and
       the trim can stop ``o`` away from the gap (3 ps is about 1.9 LSB of boundary DNL).
     - The trim runs a full search in each chop state, takes the code where the decision flips in each,
       and averages the two codes; per phase pair, then over the pairs.
     - Built: ``rtl/trim.sv`` (a 6-bit search in each chop state, each decision a vote over the eight phase
       pairs, the flip codes averaged); the logic bench's cold starts calibrate around the model's DTC and
       arbiter offset, and its ``trim_fail`` case sets ``cal_fail`` without claiming a trim. Fixed in the
       logic; the circuit's chop swap is pending under ``F3`` and ``rotator-ld``.
   * - 5
     - major
     - Four selectors give the lane its phase, preset and share edges and the replica only its phase, so
       the replica is preset and shared by the lane's edges, at another point of its own cycle in each chop
       role; the start-voltage errors differ and chopping does not remove them.
     - The replica has its own preset and share selectors, following its own phase in both roles: six
       selectors in all, their load on every tap and their power in the budgets.
     - Built in ``spice/rotator.spice``; its test (the calibration residue of the rotator bench) is not
       built yet (pending ``review2-5``).
   * - 6
     - minor
     - With only the two inset ends forced and a sign (``pq``) and a coarse word to read, the logic cannot
       tell which of two qualifying bands locks nearer mid-range, and may keep one that locks a few ps from
       its end.
     - The pump cell gets a second pair of forced points further inside the range (their own control
       inputs); of two qualifying bands, the logic keeps the one that still brackets T there.
     - Built. ``cells/cp.sch``: fifast forces V_ifast, the fast replica's node less the drop of its own
       sink current on a resistor, through the V_fast follower; fislow forces V_islow, a tap of the slow
       divider; insets 15.8 / 28.4 / 12.1 / 10.5% (fast) and 20.0 / 27.6 / 18.7 / 17.3% (slow) of
       V_fast − V_slow at tt / ss / ss_cold / ff (the run named under case 1). ``rtl/seq.sv``: a band that
       brackets T at the forced ends is tried at the inner points; failing there, the neighbour on that side
       is tried at all four and kept if it brackets T there, else the first. The logic bench's cases
       two_bands (T = 395 ps, band 3 from 360 to 420 ps, band 4 from 390 to 450 ps: band 4 found first, band 3
       kept) and two_bands_slow (the other side: band 5 kept over band 4): met in the run named under case 1.
       The fit's copy of the search (``pohtap.fit.logic_search``, which picks the band the detector and the
       DTC are fitted in and the loop bench's band) follows the same rule on the forced ends' straight line
       (``tests/test_fit.py``); the loop bench locks at every corner in the band it picks (bands 2 / 1 / 0 / 5
       at tt / ss / ss_cold / ff in the sign-off run named in ``README.md``). Fixed.

Design review, first loop (G1 to G7)
------------------------------------

One reviewer read the transistor netlists, the levels above them and the loop bench of the first loop, and
simulated the whole deck open at tt and ss. Loop figures below come from the sign-off run named in
``README.md`` (``bash .ci/run`` in a clean clone of commit f5d01b3: the loop bench at tt, ss, ss_cold and ff),
unless a figure names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Fix in the design
     - Test or run that shows it
     - Status
   * - G1
     - major
     - ``spice/dll.spice``, ``spice/rotator.spice``, ``spice/pohtap.spice``: the samplers' clock buffer and the
       position registers' own tap buffer (``xrck``) stay on P4, and every other tap carries a dummy of each;
       ``tests/test_taps.py`` checks that the nine taps carry the same fan-out, in the whole level and in the
       taps bench's deck down to its transistors.
     - Taps and delay-line benches with every tap on its real fan-out print each tap's deterministic error:
       at most 0.3 ps.
     - Built and measured; the 0.3 ps is open (pending ``G1``, ``F8``). In the sign-off run named in
       ``README.md`` P4 is no longer the worst tap: each tap's deterministic error reads at most 0.4401 /
       0.3224 / 0.3218 / 0.6466 ps (tt / ss / ss_cold / ff, P1 the worst), and the loop's step comparison
       holds (step_error_pct 13.30 / 6.19 / 9.44 / 12.43%, the model's detector fitted through loaded tap
       buffers). Before the equal loads the delay-line bench read P4 +4.778 ps (tt) at the lock point
       (commit cd9b160) and the rotator bench P4 7.1 ps late inside the rotator level (+6.23 LSB at the
       127/128 boundary, tt); on the equal loads the rotator bench reads every phase pair alike
       (``doc/failures.md``, rotator bench).
   * - G2
     - major
     - The detector's pair only: P8 carries what P0 drives beyond the detector, as dummies of the real inputs
       (the clock pin of a dummy sampler in ``spice/dll.spice``, a dummy selector's six inputs on the
       rotator's supply in ``spice/pohtap.spice``). With G1, P1 to P7 carry a dummy of the detector's input (``spice/pfd_in.spice``) and a
       dummy sampler clock pin.
     - As G1; the rotator bench's 255→0 boundary DNL; the loop's static phase error (the detector's inputs).
     - Built and measured (pending ``G2`` for the rotator's boundary): static phase error 0.5053 / 1.3046 /
       0.3409 / 0.2205 ps (tt / ss / ss_cold / ff) in the sign-off run named in ``README.md``, within 4 ps.
       Before: P0's buffer 17.1 ps and P8's 12.5 ps at tt, 1.3 to 2.0 ps of the static error
       (``doc/failures.md``). The rotator's 255→0 boundary on these loads: F1 to F4 below and
       ``signoff/pending``.
   * - G3
     - critical
     - ``ss_cold`` (ss, 0.665 V, −40 °C) is a locked corner: every bench runs there, and the leaf decks were
       mended to solve at −40 °C (``doc/failures.md``). ``cells/cp.sch``: the forced fast point comes from a
       replica of the up source and its switch at the compliance end (a sink copied from ibn), through a
       five-transistor follower, powered only while forcing; the slow point stays a divider. V_fast 0.530 /
       0.426 / 0.522 / 0.604 V at tt / ss / ss_cold / ff, where the up current is 92 to 95% of mid-range
       (``signoff sim signoff/pohtap.toml cp --corner C``). ``rtl/seq.sv`` reads a band's slow end from P1
       alone (the model's band search at ff, 3.0 GHz met a slow end near 1.5 T).
     - Every row at the new corner; delay_min and the band search at 3.0 GHz, ss_cold.
     - Fixed in the pump and the logic: the model bench locks at all twelve corner and fin points of the
       sign-off run named in ``README.md`` (lock_ns 81.9 to 184.8 ns); its fit there reads band 0 at V_fast as 306.4 ps (0.5222 V)
       at ss_cold, 3.0 GHz (353 ps before). The delay-line bench, every tap on its product load, reads
       delay_min 300.101 ps at ss_cold (band 0 at the compliance's fast end, 3.0 GHz;
       ``signoff sim signoff/pohtap.toml delay_line --corner ss_cold -j 1``, commit 8d8c337), and
       250.5 / 311.7 / 204.6 ps at tt / ss / ff in the sign-off run of 806e59c.
   * - G4
     - major
     - ``cells/bias.sch``: the pump's reference ibn comes from a PTAT core (n·Vt·ln 8 / R3, with a start-up),
       4.2% for 10% of vdd where the resistor from vdd moved 16.9%; the line's own current stays on R1. The
       pump bench (``benches/cp.sp``) takes its reference from an instance of the bias cell.
     - The pump bench at every corner; the loop bench's g fitted to its step response at every corner; the
       model bench's fitted g at every corner and fin.
     - Met at 2.5 GHz, partly open over fin: the loop bench's g fitted to the transistors' step response in
       the sign-off run named in ``README.md`` is 0.085 tt, 0.075 ss, 0.068 ss_cold, 0.074 ff (0.125 at
       ff before, with band 3 locked at 0.338 V; the loop now runs band 4 at 0.425 V, and the 2 ps step
       overstates the gain near lock there, ``doc/failures.md``).
       The model bench's fits of that run reach 0.044 (ss_cold, 3.0 GHz) to 0.117 (ff, 2.0 GHz) (pending ``G4``): Icp/Cloop goes as
       T_abs/(rscale·cscale), and KD with the period; a reference that scales with a capacitor and fin is
       the planned fix (``doc/failures.md``).
   * - G5
     - major
     - One select decode (``cells/seldec.sch``) for the six selectors; the whole deck starts at its operating
       point with vctrl at a preset T + 0.7 ps on the open line and runs a count of 149 cycles (16 before
       the window); the runs keep only the vectors they write; acquisition from the forced end is the
       model's part. The step comparison runs on the DLL deck beside the whole deck, on a thread of its own.
     - The loop bench's time at every corner in CI's log: at most 30 minutes.
     - Missed after three recorded attempts (pending ``G5``, ``doc/failures.md``): 30.1 / 28.6 / 31.0 / 31.9 minutes in the
       sign-off run of 806e59c, the four corners side by side, each with its step run and the
       model's fits (detector decks at 0.5 ps) beside it; 46.9 / 45.1 / 48.9 / 51.6 minutes in the sign-off
       run named in ``README.md``, eight benches at a time on eight cores so that the whole run ends within
       CI's time; 33.6 / 32.3 / 35.6 / 37.4 minutes in the run of
       f5d01b3 (the same deck; the time moves with what runs beside it), 32.5 / 30.3 / 32.4 / 33.6 minutes
       before, 50 for the first loop. The two-run form is not built: the specification reads static phase
       error and jitter from the whole deck over a settled 128-cycle window.
   * - G6
     - major
     - ``pohtap/measure.py``: lock needs the window settled, the means of e over its first and last 32
       cycles within 0.25 ps; the loop bench prints both means at every corner.
     - ``tests/test_measure.py``: a window inside 4 ps that still holds an acquisition's tail is no lock, and
       gives no figure; the settled limit read at 0.24 and 0.26 ps.
     - Fixed. Means (first, last) in the sign-off run named in ``README.md``: +0.555 / +0.532 ps tt,
       +1.258 / +1.169 ps ss, +0.533 / +0.425 ps ss_cold, +0.124 / +0.091 ps ff.
   * - G7
     - critical
     - The offset's sources, measured (``doc/failures.md``): the detector's complement outputs ran 2.6 to
       4.0 ps ahead and opened the pump's switches early (1.1 ps), the detector's own paths (0.4 to 0.9 ps),
       P0's heavier load (1.3 to 2.0 ps). ``cells/pfd.sch``: the splitter's transmission gate resized (p 2,
       n 1 fins), so the complements lag slightly; P8's dummies (G2). The second pole was the bias's
       replicas, which drive the line's starve gates too: three times wider at three times the current
       (``cells/bias.sch``). ``benches/pfdcp.sp`` prints the detector-and-pump offset.
     - Loop rows at every corner; the step comparison.
     - Fixed: static phase error 0.538 ps tt, 1.193 ps ss, 0.456 ps ss_cold, 0.099 ps ff in the sign-off run
       named in ``README.md`` (against the plan's 2.3 ps; the first loop: +3.01, +3.8, +4.09, +2.67 ps),
       deterministic jitter 0.20, 0.43, 0.39, 0.23 ps; the step response peaks 3 to 5 cycles after the step
       and then decays as one exponential (the bias's pole, 0.5 ns, stays in the model); the step
       comparison is met at every corner (step_error_pct 4.22, 8.12, 18.95, 12.89).

Review after the logic and the model (H1 to H5)
-----------------------------------------------

One reviewer read the cells, the levels, the logic's trim and the benches after the logic and the fitted
model were built, and ran the delay stage and the bias with one device's threshold moved by one sigma at a
time. Each case and the state of its fix; figures name their runs.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 28 30

   * - #
     - Severity
     - Fix in the design
     - Test or run that shows it
     - Status
   * - H1
     - critical
     - The delay stage's own mismatch (``cells/vcdl_stage.sch``). A trial degenerated each starve stack with
       an ideal 5 k source resistor (switches 16 fins, pmos 60 + 60): stage sigma 2.07 → 1.26 ps at tt, but
       the deterministic tap error at lock rose from 0.47 to 3.18 ps (tt) and 7.60 ps (ss_cold), band 7's
       slow end at ff fell to 472 ps and ss's slow bands lost the 2.0 GHz pulse: not kept
       (``doc/failures.md``, a trial of a degenerated delay stage).
     - The mismatch bench (``pohtap/mismatch.py``, ``signoff sim signoff/pohtap.toml mismatch --corner C``):
       each stage device's one-sigma shift of the rising stage delay and their root-sum-square, at most
       0.7 ps; the taps bench (tap_error at most 3 ps).
     - Open (pending ``H1``), three attempts recorded (``doc/failures.md``, a trial of a degenerated delay
       stage; the delay stage sized for mismatch, attempts 2 and 3): the kept stage reads 2.03 / 1.96 ps at
       tt / ss_cold (ae9522e); the best attempt, 0.83 ps, slowed the bias's pole to 1.87 ns and was not kept.
       tap_error in the sign-off run named in ``README.md``: 8.65 / 7.74 / 10.50 / 11.02 ps.
   * - H2
     - critical
     - The bias's mirrors (``cells/bias.sch``). A trial degenerated them by ideal resistors (150 to 195 mV)
       and widened them 8 to 16 times: 4.40 / 2.92 / 4.67 / 5.65% of line delay a sigma (tt / ss / ss_cold /
       ff), but its pole moved to 6.2 ns, at the loop's bandwidth, and the loop bench at tt missed
       model_agreement (92.36%, commit 89271f9): not kept (``doc/failures.md``, bias sized for mismatch).
     - The mismatch bench's bias part (each bias device's shift in % of line delay), below 5%; every
       taps-bench seed locks in a band.
     - Fixed by a third trial (``doc/failures.md``, the bias below 5% of line delay, commit b10e6cc): each
       replica's fixed current from an ideal resistor; 3.71 / 2.61 / 3.75 / 4.06% (tt / ss / ss_cold / ff,
       mismatch bench), tau_b 0.406 ns; every taps seed locks in a band at every corner in the sign-off run
       named in ``README.md``.
   * - H3
     - major
     - ``rtl/trim.sv`` asks for code 31 with ``dcal`` (K = 32), ``model/dtc.va``'s ``dcal`` is one unit; the
       DTC's comparator (n 4 / p 1 fins) trips 134 to 240 mV below the lowest ramp start; ``cal_en`` idles
       the replica's DTC, buffer and arbiter (``spice/dtcgate.spice``); equal tap loads (G1).
     - The DTC deck prints the comparator's margin at every corner; the rotator bench's trim at tt.
     - Trim fixed: the rotator bench's search ends inside its range at tt (trim 18; ``make rotator-trim`` on
       d1e2eed, before the equal tap loads and the band capacitors of H4); comparator margin 195.7 / 134.1 /
       155.6 / 239.8 mV (tt / ss / ss_cold / ff, ``signoff sim signoff/pohtap.toml dtc --corner C -j 1`` on
       82aa073). Open (pending ``F3``): the calibration residue (+2.43% against 0.5%; the chop swap in the
       circuit is not built) and the other corners.
   * - H4
     - major
     - ``cells/vcdl_stage.sch``: Cu 0.5 fF; b0 Cu and b1 2 Cu on x; b2 1.65 Cu on x and 3.6 Cu on out, each
       with its own switch, so that band 7's slow end carries 2.0 GHz at every corner.
     - The delay-line bench prints delay_max and band_overlap at every corner.
     - Fixed: delay_max and band_overlap met at all four corners in the sign-off run named in ``README.md``
       (delay_max 618.2 ps worst at ff; band_overlap 7.68% worst at ss, 24.53% at ss_cold).
   * - H5
     - major
     - Each bench fits its own corner and fin in its own folder (``pohtap/fit.py``, ``pohtap/corner.py``; the
       fit imports no bench and runs only the bands the logic's search visits and their neighbours); the taps
       bench in ``signoff/pohtap.toml``; the lock detector's dwell 10 words (``rtl/lockdet.sv``).
     - ``signoff run`` prints every row; no bench reads another's folder; the loop bench prints the logic's
       ``locked`` = 1.
     - Fixed in the benches: no bench reads another's folder; the loop bench prints locked = 1 at every
       corner (dwell 10 of 10), its detector reading the pump cell's comparators; each fit took 2.2 to 4.6
       CPU-minutes (run of 367166d); the taps bench prints tap_error at all four corners; ``.ci/run`` on a clean
       clone passed in 3,053 s (e24768a) and in 53.2 minutes with a fourth planted fault (14dd427, the sign-off
       run named in ``README.md``), within the 100 minutes asked.
       Open after three recorded attempts each: the loop bench (34.3 / 31.9 / 33.5 / 36.2 CPU-minutes in the
       run of 14dd427, against 30; pending ``G5``) and the taps bench (19.4 / 18.7 / 24.2 / 24.3 against 15;
       pending ``bench-taps``): ``doc/failures.md``, cost of the sign-off run.
