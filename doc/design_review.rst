Design review
=============

The plan (architecture revision 2) was reviewed before design work by reviewers who had no part in
it and got only the requirements and the plan; revision 2 carries their fixes R1..R6. A second
reading of the plan gave cases S1..S4. Each row below gives the failing case, its severity, the
fix (or the reason for none) and the test or run that covers it. "Not built yet" means the part
that carries the fix is not in the project yet; it stands in ``signoff/pending``.

First review (R1..R6)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Decision muxes at full rate left each decision valid for one UI; at ss_hot the capture slot
       was 20..120 ps wide and a clock placed for ss_hot missed it at ff_cold.
     - serious
     - Rank 1 of ``deser`` captures the four SR-latch outputs (valid about 800 ps) with one
       ``ck_d`` edge; both speculative streams are demultiplexed to 250 MHz and the chain of eight
       decision muxes resolves them there from the previous word's last bit.
     - bench ``capture`` (setup and hold margins of rank 1); bench ``lane`` (PRBS7 compare).
   * - R2
     - The error slicer's DAC could not reach L(+1,+1) = h0 + h1: sign-sign LMS pinned at the
       rail and h1 came out 34 mV low.
     - serious
     - The StrongARM's threshold pair has a multiplier m: 1 in the data slicers, 2 in
       ``slicer_err``; the data DAC is sized from h0max = 264 mV at the smallest-step corner.
     - m = 2 is in ``spice/slicer_err.sp``; row ``err_reach`` needs the model: not built yet.
   * - R3
     - The bench's clock phase left out the lane's clock path (0.38..0.77 UI late).
     - serious
     - The lane bench measures, at its corner, the delay from the bench's ckp edge to ck_e at
       the slicers and places ckp at the eye centre less that delay.
     - bench ``lane``: ``lane.clock_delay_ps`` and ``lane.phase_error_ui`` (tests of the
       crossing and phase measurements in ``tests/test_phase.py``). The StrongARM's aperture
       is not in the delay yet (listed).
   * - R4
     - AC coupling started charged to the first bit (tau = 10 us) and never settled.
     - serious
     - The bench transmitter holds zero differential at its common mode through the operating
       point and one channel delay (12 ns against 9.7 ns), then sends the pattern.
     - bench ``lane``: ``lane.pad_mean_mv`` over the pattern.
   * - R5
     - Trim codes found on the model's offsets were applied to a lane without them.
     - moderate
     - Each slicer's own threshold is measured on the lane's netlist at the corner, and the
       codes are trim +- h1 from that measurement.
     - bench ``lane``: ``lane.thr_err_a_mv``, ``thr_err_b_mv``, ``thr_err_e_mv`` at the applied
       codes. The model and the logic's trim on it: not built yet.
   * - R6
     - CI's time, and no source for the logic bench's model parameters.
     - moderate
     - Benches share no results; the model's parameter tables are committed with their
       generator (not built yet).
     - CI's time, printed by ``.ci/run``; ``lane.param_drift_pct``: not built yet.

Second reading (S1..S4)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - q[7:0] changed on the 250 MHz edges that also make both clk125 edges, on which the
       gearbox captures: at some corner the word mixes old and new bits.
     - serious
     - q and err_s are launched by the rising edge of the internal 250 MHz clock; clk125
       toggles on its falling edge, so every clk125 edge falls 2 ns from a q change. The
       clk125-to-q delays are measured per corner and become the flow's input delays.
     - ``deser`` (see doc/notes/deser.md for the measured delays); bench ``lane`` samples q on
       both clk125 edges. The flow's input delays: not built yet.
   * - S2
     - Which bit err_s belongs to was undefined; a one-cycle slip trains h1 to 0 and every row
       still passes.
     - serious
     - Defined: q0 is the earliest bit of a word, even bits on q0 q2 q4 q6, err_s is the error
       decision of the bit on q2, in the same 250 MHz cycle.
     - bench ``lane``: ``lane.err_mismatch`` over ``lane.err_checked`` (err_s against the sign
       of the slicer input at q2's sampling instant).
   * - S3
     - The pads' common mode settles in milliseconds (both 100 nF charge through the vcm
       divider) while CAL could run and pass before.
     - moderate
     - ``rx_term``'s divider has a Thevenin resistance of about 2 kohm: tau = 0.4 ms with
       200 nF, 2 ms to five time constants. train_seq must wait at least that long before CAL.
     - The wait and its test from discharged pads belong to train_seq: not built yet (listed).
   * - S4
     - The residual offset was checked only where it was trimmed (near zero threshold), not at
       the working thresholds +-h1, where unequal overdrive reweights the pairs' mismatch.
     - moderate
     - The offset bench is to trim as the logic does and report the worst threshold error at
       h1 = 0 and at 0.85 h0max as ``offset.residual_mv``.
     - bench ``offset``: not built yet (listed).

Review of plan revision 3 (V1..V4)
----------------------------------

The changes of revision 3 (``doc/architecture_changes.rst``) were given, with the
specification and revision 2, to a reviewer that had no part in them, which worked cases
through by calculation and with a StrongARM deck of its own built to the revision's sizes
(not the project's cells). Its
findings, and what the project's own cells and benches show for each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - With a 2 um threshold pair against a 4 um data pair and the DAC's gain of 0.285, the
       reviewer's StrongARM reaches only 243 mV at ss_hot (step 1.9..2.2 mV), short of
       0.85 h0max + 80 mV = 304 mV.
     - serious
     - The project's slicers were measured against this budget at every corner (the DAC's
       gain raised by 1.10 to centre the step; doc/notes/slicer.md). The row itself
       (h1_top, h1_step) is the model's: not built yet.
     - ``benches/slicer_thr.sp`` and ``nattap/slicer_char.py`` at each corner; the lane prints
       each slicer's step (``# slicer steps`` in its log); rows h1_top, h1_step: pending.
   * - V2
     - Rank 1 on ck_d rising, with ck_d seven inversions after ck_o, samples the even SR
       outputs right where the next even decision changes them: hold is short at the fast
       corner, and the outcome can depend on the input level.
     - serious
     - Shown not to apply to the project's cells: their SR outputs change 231..492 ps after
       the clock (not 119..193 ps), and ck_d was placed for those delays; rank 1's measured
       margins are at least 109 ps (hold, ss_hot) and 118 ps (setup, ff_cold) at the four
       corners (doc/notes/deser.md), measured with 40 mV of overdrive. A larger input
       decides sooner and eats hold margin: the capture bench does not sweep the input
       level yet (listed); the lane at each corner carries the full range of inputs.
     - bench ``capture`` at every corner; the lane at every corner (PRBS compare).
   * - V3
     - The LMS rule "h1 in data codes = L++ - L-+ in error codes" takes the error slicer's
       step as exactly twice the data step; with unequal pair widths it is 2.1..2.4, leaving
       h1 about 12 mV low at ss_hot.
     - moderate
     - The logic must scale the error-code difference by the measured ratio of the steps
       (a register set per corner from the model's DAC transfers), with a logic-bench case
       where the ratio is not 2.
     - the logic: not built yet (the rule is in its pending row); the lane prints the steps
       it measures.
   * - V4
     - The lane bench's first-cut characterisation (pulse responses at five codes, slicer
       thresholds at three codes) costs CPU time the plan did not budget; CI's 30 minute aim
       is passed.
     - minor
     - Accepted for the first lane: the cost is measured (``lane.cpu_s_total``) and printed
       by CI; the pulse runs already use the front end alone (rx_front).
     - CI's time, printed by ``.ci/run``; ``lane.cpu_s_per_bit``.
