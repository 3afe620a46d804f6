Second review of the plan (issue 4)
===================================

Six cases found by reading the plan and the specification. Each was read against the design as it
stands; every one holds for the plan. Where the part exists, the case was fixed in it; where it does not,
the rule below is the part's description, and the case stays on ``signoff/pending`` (key ``review2-N``)
until the part and the test that shows it are built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 40 30

   * - #
     - Case
     - Rule the design keeps
     - Status
   * - 1
     - The word's window (0.875 T to 1.167 T) is far wider than the 4 ps lock limit, so a loop pinned at
       the end of its band's control range (vctrl at a compliance end, error of tens of ps) still reads as
       locked, and a re-acquisition can declare lock there.
     - The pump cell reports vctrl outside its compliance range (two comparators against the inset
       points' references). The logic never declares lock while that flag is set, clears ``locked`` when it
       persists, and reruns the band search.
     - Not built yet: the comparators and the logic (pending ``review2-1``).
   * - 2
     - One ``ld`` toggle carries any position. A move of more than one phase (0 to 128: P0 to P4, which are
       never at the same level) has no moment where old and new selector inputs agree, so the load either
       never happens or cuts a pulse.
     - The logic walks to a requested position in steps of at most 32 positions (one phase), modulo 256,
       with one ``ld`` toggle each, and waits for each step's acknowledgement before the next.
     - Not built yet: the register block and the ``ld`` path (pending ``review2-2``).
   * - 3
     - With binary selects, a one-phase step (011 to 100) changes three bits that reach the selector tree
       at different times; the selector passes a third phase for a moment, which may be high, and a false
       edge starts the DTC ramp.
     - Every selector is wired in a cyclic Gray order (``spice/rotator.spice``): phase k sits on the input
       whose binary select is gray(k), so a one-phase step changes one select bit, and the logic drives
       Gray-coded selects.
     - Wiring fixed in ``spice/rotator.spice``; its test (the F2 stepping run) is not built yet (pending
       ``review2-3``).
   * - 4
     - A sign-only arbiter with a path offset ``o`` gives sign(e + o) in one chop state and sign(e - o) in
       the other; averaging the decisions gives a dead zone of width 2·o instead of cancelling ``o``, and
       the trim can stop ``o`` away from the gap (3 ps is about 1.9 LSB of boundary DNL).
     - The trim runs a full search in each chop state, takes the code where the decision flips in each,
       and averages the two codes; per phase pair, then over the pairs.
     - Not built yet: ``trim.sv`` (pending ``review2-4``).
   * - 5
     - Four selectors give the lane its phase, preset and share edges and the replica only its phase, so
       the replica is preset and shared by the lane's edges, at another point of its own cycle in each chop
       role; the start-voltage errors differ and chopping does not remove them.
     - The replica has its own preset and share selectors, following its own phase in both roles: six
       selectors in all, their load on every tap and their power in the budgets.
     - Built in ``spice/rotator.spice``; its test (the calibration residue of the rotator bench) is not
       built yet (pending ``review2-5``).
   * - 6
     - With only the two inset ends forced and a sign (``pq``) and a coarse word to read, the logic cannot
       tell which of two qualifying bands locks nearer mid-range, and may keep one that locks a few ps from
       its end.
     - The pump cell gets a second pair of forced points further inside the range (their own control
       inputs); of two qualifying bands, the logic keeps the one that still brackets T there.
     - Not built yet: the inner forced points and the band search (pending ``review2-6``). The loop bench
       applies the rule to its measured tuning table in the meantime.
