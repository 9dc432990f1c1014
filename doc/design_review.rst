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
       is in the delay (plan revision 8): bench model measures it (``model.clock_aperture_ps``,
       nattap/char/aperture.py, 45.0 / 65.4 / 67.0 / 32.1 ps even at tt / ss_hot / ss_cold /
       ff_cold), the tables' clock.delay_s is the crossing plus it, and the lane reads y at the
       crossing plus it (``lane.aperture_ps``); tests/test_char_aperture.py.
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
       both clk125 edges; flow/rx_ctrl.sdc takes bench deser_timing's window (1.533..1.870 ns
       after either edge, rounded out to 1.50..1.90) on both edges, and bench flow meets it.
   * - S2
     - Which bit err_s belongs to was undefined; a one-cycle slip trains h1 to 0 and every row
       still passes.
     - serious
     - Defined: q0 is the earliest bit of a word, even bits on q0 q2 q4 q6, err_s is the error
       decision of the bit on q2, in the same 250 MHz cycle.
     - bench ``lane``: row lane_err_s_mismatch (``lane.err_s_mismatch`` over
       ``lane.err_s_checked``: err_s of every compared word against the error slicer's own
       decision on the word's q2 bit; tests/test_words.py shows a q4 slip and a stuck err_s).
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

Review of the first lane (G1..G12)
----------------------------------

Held on the first lane (first-cut codes, schematic, four corners); the failing cases are those
of the review's record. What the project did for each:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - The DFE was never exercised: h1 0..16 mV against h0 207..263 mV; swapped thresholds or an
       inverted mux select still gave 0 errors and the same eye.
     - serious
     - Bench ``dfe``: y with h1 = 0.5 h0 whose eye without the DFE is closed (12 of 127 bits
       wrong without it); the lane checks every data slicer's decision, the mux chain and the
       threshold pair (``lane.dfe_mismatch``); a fault inverting the mux select.
     - rows dfe_* and lane_dfe_mismatch; fault ``deser_mux_select``; tests/test_lanepost.py.
   * - G2
     - The main cursor exceeded h0max (322 mV against 264) and the DAC's top fell short.
     - serious
     - h0max measured on the repaired front end: 315.8 mV (ss_cold, code 7) + 5 % = 335 mV;
       thdac's gain A 0.285 -> 0.308 (range 372 mV at ss_hot against 364.75 needed); h1 of
       either sign; the budget's phase by the eye alone.
     - rows h1_top, h1_floor, h1_step, err_reach (bench ``model``) at every corner; the budget's
       eligibility (budget/choose.py).
   * - G3
     - Poly resistors and MIMs at sizes the kit's generator does not draw.
     - serious
     - Every res_high_po at 0.35, 0.69, 1.41 or 5.73 um; every MIM at most 30 x 30 um
       (arrays of equal units); values rechecked at the four corners (doc/notes/frontend.md,
       doc/notes/ctle.md).
     - bench ``ctle`` (row ctle_peaking_slow); bench ``model`` (the .ibs rows, termination).
   * - G4
     - The lane's own arithmetic was untested (bit rate doubled, a supply dropped, h1's sign,
       the code formula).
     - serious
     - The lane's post-processing is nattap/lanepost.py with known-answer tests; the codes come
       from the logic, not a formula in the bench.
     - tests/test_lanepost.py (energy of every supply and its sum, h1's sign, cursors of either
       sign, the DFE check catching each slip).
   * - G5
     - The capture bench biased the threshold pairs at 0.72 vdd with one input level.
     - moderate
     - benches/capture.sp uses the real DACs at 0.78 vdd, finds the slicer's threshold in the
       deck and sweeps the overdrive from 1 to 300 mV of either sign; it counts rank 1's wrong
       captures (``capture.rank1_errors``).
     - bench ``capture`` at every corner.
   * - G6
     - The CTLE was characterised with its slicers in precharge.
     - moderate
     - benches/ctle_ac.sp and the model's .ac load y with the slicers in evaluation (clocks high).
     - bench ``ctle``; bench ``model``.
   * - G7
     - The eye left out the pulse's tail beyond 8 UI.
     - moderate
     - The budget takes the whole pulse (to 1e-4 of its peak, 120 ns) and the lane's eye is the
       transient over the compared period after a 30-bit pre-roll; the README prints the
       budget's peak-distortion margin beside the transient eye.
     - budget/ tests; bench ``lane``.
   * - G8
     - The ESD clamps were core devices.
     - moderate
     - The kit's ESD devices: sky130_fd_pr__nfet_01v8_esd to vss and
       sky130_fd_pr__esd_pfet_g5v0d10v5 to vdd_pad, gates tied off; no rating is claimed.
     - the lane's transient at every corner; the front end's PRBS stress runs
       (doc/notes/frontend.md).
   * - G9
     - CPU was counted from ngspice's analysis time only.
     - moderate
     - nattap/cpu.py: getrusage of the process and its finished children.
     - tests/test_cpu.py; ``lane.cpu_s``, ``model.cpu_s``, ``dfe.cpu_s``.
   * - G10
     - Figures in the docs did not name their run.
     - moderate
     - Each table in the README and the datasheet names its commit and command.
     - review of the README and datasheet.
   * - G11
     - A test judged a locked row; a test skipped when ngspice was missing.
     - minor
     - The channel test keeps its cross-check with the generator and drops the limit; the
       stand-in test fails when ngspice is missing.
     - tests/test_channel.py, tests/test_slicer_char.py.
   * - G12
     - Pending reasons were untrue.
     - minor
     - Each row of signoff/pending rewritten against what the run shows.
     - signoff/pending (printed by CI).

Review of the plan for the remaining work (P1..P8)
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - CI's time: the lane at 1,070..1,120 CPU s a corner and more benches to come.
     - serious
     - The CPU table of revision 4 (section 9, recosted in section 10); the lane's PRBS run at a
       20 ps maximum step and a shorter span, the pulse runs replaced by the model's pulse: 609
       CPU s at tt (getrusage), against 1,093.
     - CI's time, printed by .ci/run; ``lane.cpu_s``.
   * - P2
     - The DAC's step under resistor mismatch: 13..15 % of DACs step over 5 mV at ff_cold.
     - serious
     - The same as W6: units of res_high_po_1p41 (55 kohm); a 40,000-draw resistor-only Monte
       Carlo with the kit's coefficients shows no step above 5 mV among four slicers (99.99 %
       worst 4.56 mV). The offset bench's per-sample step row comes with the layout.
     - doc/notes/slicer.md (the Monte Carlo); the offset bench: not built yet (listed).
   * - P3
     - Stale committed tables pass every row.
     - serious
     - Bench ``model`` prints the drift of fresh figures from the committed table.
     - row model_param_drift (at most 5 %), every corner.
   * - P4
     - The residual offset from tt only.
     - moderate
     - Each corner's table is to carry its own residual from the offset bench at that corner
       (a recorded make target), with the layout.
     - not built yet (listed as offset_bench).
   * - P5
     - A .ibs with C_comp = 0 or a fixed 100 ohm passes if the comparison feeds the lane's pad
       waveform.
     - moderate
     - The .ibs is generated from the tables (typ/min/max); the agreement builds its input from
       the channel and the .ibs analog as a board tool would; bench ``model`` compares the
       shipped .ibs with a fresh .ac (W12).
     - rows model_ibs_c, model_ibs_r; tests/test_model_ibs.py parses the shipped .ibs and .ami.
   * - P6
     - Architecture changes unreviewed.
     - moderate
     - Revision 4 was reviewed before building (W1..W14 below).
     - this table.
   * - P7
     - New figures without tests.
     - moderate
     - Each figure computed (dfe_mismatch, agreement, h1 range and step, budget margins, drift)
       has the three kinds of test.
     - tests/test_lanepost.py, test_budget_*.py, test_char_table.py, test_model_bench.py,
       test_dfe_bench.py.
   * - P8
     - The logic's energy and area in neither table.
     - moderate
     - The flow's routed area and power at tt come with the flow.
     - not built yet (listed with the flow).

Review of plan revision 4 (W1..W14)
-----------------------------------

Revision 4 (``doc/architecture_changes.rst``) was given, with the specification, the limits
file, revision 2 and known-here, to a reviewer that had no part in it, which worked each case
with scripts and a deck of its own. Section 10 of revision 4 carries every fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - W1
     - offset_cal's end test (count in N/4..3N/4) fails healthy slicers: the final code is only
       within a step of the offset, so under 0.6 % of five-slicer sets pass at sigma/step <= 0.5,
       and a noiseless transistor run always fails.
     - serious
     - The search passes when the counts at the final code and its neighbour lie on opposite
       sides of N/2; it fails only at -128/+127 with a one-sided count.
     - bench ``logic``: training converges at every corner; the case where calibration can't
       succeed ends in FAIL (CAL, trim range).
   * - W2
     - CHECK passes a dead or inverted lane: q stuck at 0 locks the all-zero register with 0
       errors; an inverted stream never locks and counts 0.
     - serious
     - No lock on an all-zero register; CHECK passes only when locked for a register-set number
       of words with zero errors.
     - bench ``logic``: cases stuck-at-0, inverted and reversed bit order each end in FAIL.
   * - W3
     - h1 from a ratio register only the bench knows: the true error/data step ratio runs
       2.13..2.44 (now 2.59..2.66) over the corners; silicon knows no corner.
     - serious
     - R is one design value (the mean of the four tables); the h1 error it leaves is a term of
       the budget and a penalty of the model (lms_h1_codes); the logic bench runs one R on all
       four tables.
     - bench ``logic`` (every corner, one R); budget/choose.py (``ratio_v`` term).
   * - W4
     - The sign-sign LMS snapshot is coarse: h1 error sigma 8..19 mV with residual ISI, latency
       or a long tail; the filter saw decisions made without the DFE.
     - serious
     - Each level is the mean of ce over the last half of its block with fractional bits; the
       DAC settles after each ce change; h1 is applied after every pair of blocks; the spread
       measured on the model is a budget term.
     - bench ``logic`` (h1 within one step at each corner; ``make -C tb spread`` records the
       spread in doc/notes/logic.md).
   * - W5
     - CI's time: the build does not overlap the benches; the offset bench's 32 samples.
     - serious
     - Recosted (section 10); the 32 samples run at tt alone by the tool's help; the offset
       bench aimed at 0.5 CPU min a sample.
     - CI's time printed by .ci/run; the offset bench's cost when it lands (listed).
   * - W6
     - The DAC's 0.35 um units step over 5 mV under mismatch in 97 % of four-slicer sets.
     - moderate
     - Units of res_high_po_1p41 (55 kohm, 17,900 um2 of poly a DAC, full-scale settling 37..76
       ns): 40,000 draws show no step over 5 mV (doc/notes/slicer.md).
     - doc/notes/slicer.md (the Monte Carlo); row h1_step (nominal); the offset bench's step row
       with the layout (listed).
   * - W7
     - h1_top and err_reach never test "after its trim" (nominal offsets are near zero).
     - moderate
     - The reach is taken from each trim code less 80 mV of trim headroom in the adverse
       direction.
     - rows h1_top, h1_floor, err_reach (tests/test_char_table.py).
   * - W8
     - Bench dfe could pass with a dead DFE: a long tail closes the peak-distortion eye while
       PRBS7's 127 bits leave it open.
     - moderate
     - The pulse's tail ends 5 UI after h1; the bench counts the bits that would be wrong
       without the DFE (12 of 127) and requires at least 5; eye_dfe at the measured thresholds.
     - bench ``dfe``: rows dfe_nodfe_wrong, dfe_eye_nodfe.
   * - W9
     - lane.dfe_mismatch is blind to an inverted threshold pair.
     - moderate
     - dfe_check also requires thr(qa) - thr(qb) to carry the sign of the measured h1 and to
       equal 2 h1 within two steps plus 20 %.
     - tests/test_lanepost.py (swapped thresholds of either sign caught).
   * - W10
     - The budget had no even-odd timing term.
     - moderate
     - The characterisation measures ck_e and ck_o each; the model samples each phase at its
       own instant; the budget adds the spacing error to DJ.
     - bench ``model`` (clock_delay_odd_ps, clock_skew_ps); budget/choose.py (``eo_ui``).
   * - W11
     - The lane's eye from the first period after a zero hold (+16 % / -12 %).
     - minor
     - A 30-bit pre-roll before the compared period; the bench fails if the compared bits start
       inside it.
     - bench ``lane``.
   * - W12
     - The .ibs C_comp is invisible to the 20 % agreement.
     - minor
     - Bench ``model`` compares the shipped .ibs with a fresh .ac: C_comp within 10 %,
       termination within 5 %.
     - rows model_ibs_c, model_ibs_r.
   * - W13
     - The drift row divides by near-zero figures.
     - minor
     - A floor per kind (thresholds 20 mV, times 100 ps, gains 0.1 V/V, noise 1 mV,
       capacitance 100 fF).
     - row model_param_drift; tests/test_char_table.py.
   * - W14
     - The register map is short.
     - minor
     - regs is 32 x 8 with a register for every register-set figure (doc/notes/logic.md).
     - bench ``logic`` (the time-out cases write their registers); bench ``reset``.

Review of the changes met while building (X1..X4)
-------------------------------------------------

Section 11 of revision 4 was given, with the specification and the plan, to a reviewer that
had no part in it; it worked each case with scripts of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - X1
     - The err_s alignment check as the plan's text put it ("agree with the level the pattern
       predicts") fails a healthy lane at h1 = 0 (P = 4e-5 at the levels' midpoint) or passes
       err_s one word late or early (P = 0.998 with ce at L++).
     - serious
     - The logic checks the main cursor's sign, as the reviewer proposed: ce at trim_E (0 V),
       err_s against the decided bit it is paired with, 48 of 64. The plan's text was mended.
       Harness: err_s one word early added beside late.
     - bench ``logic``: cases align_h1_zero, align_h1_small_negative (-0.05 h0), align_h1_085_tt,
       each aligned (DONE), late and early (FAIL, "ADAPT, err_s alignment").
   * - X2
     - ADAPT takes about 3 ms, not 2; register values the plan allows (settle 15, M 4096) time
       it out at the 4.2 ms default.
     - minor
     - The plan states about 2.9 ms (the bench's cycle counts: 695,000..714,000 cycles from
       reset to DONE, 5.6..5.7 ms with WAIT_CM and CAL). The time-out stays a register, not
       derived from M, K and settle: listed (adapt_timeout).
     - bench ``logic`` (every training case ends DONE at the defaults); signoff/pending.
   * - X3
     - A data code past its rail ended ADAPT in FAIL, inside the h1 range at ss_hot with a trim
       at the headroom's edge.
     - moderate
     - The data code is clamped at the rail and flagged (flags bit 1); FAIL stays for an error
       level pinned at an end.
     - bench ``logic``: case clip_ss_hot (DONE, flag set, cae 127).
   * - X4
     - The divider's Thevenin span 1.71..2.00 kohm is impossible for one poly over the res
       corners; tau could exceed 0.41 ms.
     - minor
     - The span was misquoted (1.71 kohm is tt, not the least). An .op of rx_term at the four
       corners gives 1.71 / 2.00 / 1.90 / 1.44 kohm (tt / ss_hot / ss_cold / ff_cold); the worst
       tau is 200 nF x (2.00 k + 25) = 0.405 ms, and WAIT_CM (2.10 ms) is 5.2 tau.
     - doc/notes/frontend.md (the four Thevenin figures); bench ``logic``: case cal_held_off.

Review of plan revision 5 (Y1..Y10)
-----------------------------------

Section 13 of ``doc/architecture_changes.rst`` was given, with the specification and the plan
only, to a reviewer that had no part in it; it timed cost probes of its own (five slicers with
their DACs, tt, schematic) and checked with netgen that LVS evaluates ``w={2*tmul}``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Y1
     - The offset bench as the logic's search in one long transient (DAC settles of 80 ns after
       each code) costs about 15 CPU min a sample; even one short transient a decision from a
       fresh operating point costs about 1.2 CPU min a sample, over the plan's 0.5, and CI then
       passes 120 min on 2 cores.
     - serious
     - The bench takes one 1.9 ns transient a decision from a fresh operating point (no settling
       simulated); its first cut cost 214 CPU s a sample at tt (130 transients), the third 133 s
       on a quiet core (91..92 transients: each search starts from what is bracketed), about
       71 CPU min for the 32 samples. CPU freed elsewhere: the lane reads its table (402 CPU s at tt, was
       841..1040), and the DAC bit-weight fault aims at bench slicer_dac's DNL row (about
       30 s a corner) instead of bench model (about 8 min a corner).
     - ``.ci/run`` prints its own time; the CPU table in doc/architecture_changes.rst; bench
       offset's CPU in its runs (doc/failures.rst O3).
   * - Y2
     - A residual the model applies from power-up is trimmed away by offset_cal on the model, so
       the transistor lane gets codes about r off; a residual recorded outside CI outlives a
       re-layout.
     - serious
     - The AMI model applies the residual to its decisions only (adverse direction); the logic's
       harness lane, which trains on the model, has none, so its trims are the nominal
       transistors'. The table records the digests of the slicer cells the residual was measured
       on, and bench model prints whether they equal its own netlist's (project row).
     - project row model_residual_netlist (bench model, every corner); the AMI tests of the
       adverse decision (tests/test_model_ami.py, model/test/selftest.cpp).
   * - Y3
     - The drift row (5 % of at least 20 mV, 100 ps) lets a threshold move 1 mV and a clock path
       5 ps; the lane now takes both from the table.
     - serious
     - Measured what the lane sees (lane.thr_err_*, the lane's own thresholds at the trained
       codes against the table): even pair -2.7..-3.0 mV at all four corners, odd pair within
       0.22 mV, E -9.9..+1.0 mV (CI run of 3812942). The even pair's -3 mV is the error
       slicer's kickback at its trained code (27..38) against the table's E at code 0
       (doc/failures.rst E3); E's -9.9 mV at ff_cold is 1.05 of its step. A row of one step
       would fail E at ff_cold: not added; listed (thr_err_row). Phase: lane.phase_error_ui
       -0.0098 UI at tt.
     - signoff/pending thr_err_row.
   * - Y4
     - B slicers work at trim - n, E up to 1.85 h0max, and the five slicers searched together
       see each other's kickback, where CAL trims one at a time.
     - moderate
     - B measured at trim - n (the bench's second pass; tests/cases/offset_thr_sides.sp). E at
       1.85 h0max and the simultaneous against sequential trims: not run; listed.
     - signoff/pending offset_bench.
   * - Y5
     - The step row at tt only misses ff_cold, where steps are largest.
     - moderate
     - make offset-corners prints the step at every corner (3.17, 3.48, 3.87 mV worst at ss_hot,
       ss_cold, ff_cold over 8, 8 and 4 samples; 3.70 mV at tt over 32); 32 samples at the other
       corners not run yet.
     - signoff/pending offset_bench.
   * - Y6
     - An extraction that writes fingers as one device with m would draw one mismatch for all
       of them.
     - moderate
     - Read the extraction (signoff extract, third cut): no device carries m; every finger is
       its own instance (the data pair as 2 x w = 2 a side), so each draws its own mismatch and
       their parallel sum has the schematic device's statistics.
     - build/extracted/slicer_pair.spice (read, not committed).
   * - Y7
     - pair_dyn's 2 mV is against zero; a systematic layout offset of 1.5 mV leaves 0.5 mV of
       overdrive and fails the row on offset, not regeneration.
     - moderate
     - Kept: the row and the plan define the input as 2 mV with the thresholds at zero, so the
       drawn pair's systematic offset must stay well under 2 mV. The layout cuts measure it
       with a staircase input (-12, -4.5, +1.0..+1.5 mV: doc/failures.rst P5, P6, P8).
     - bench pair_dyn; signoff/pending slicer_pair:spec:pair_decide_2mv.
   * - Y8
     - If CI regenerated model/params the drift check would compare fresh with fresh.
     - moderate
     - Bench model writes its table into its run folder only; .ci/run ends with
       ``git diff --exit-code -- model/params`` and fails when the tables changed.
     - ``.ci/run``.
   * - Y9
     - The extracted wiring capacitance is Magic's typical at every corner; the kit's cap-high
       corner is up to 19 % higher.
     - minor
     - Seen: the extracted netlist the tool gives pair_dyn is byte-for-byte the same at tt,
       ss_hot, ss_cold and ff_cold. A corner-scaled extraction is not built; listed.
     - signoff/pending extracted_cap_corner.
   * - Y10
     - If ngspice had read the old ``m=2`` as an instance multiplier, slicer_err would have been
       double size in every result so far.
     - minor
     - Run: a subcircuit with ``params: m=1`` instanced with ``m=2`` and R = 1000*m gave 2 kohm
       and 0.5 mA at 1 V (a parameter, no multiplication), and slicer_dyn at tt after the rename
       gave the kickback and t_dec of before (6.17 mV, 160.25 ps): slicer_err was and is the
       size the schematic states.
     - the run recorded here; bench slicer_dyn.

Review of plan revision 6 (Z1..Z4)
----------------------------------

Section 14 of ``doc/architecture_changes.rst`` was given, with the specification and the plan
only, to a reviewer that had no part in it. It built a StrongARM of its own to the sizes the plan
states (the tail, latch PMOS and precharge sizes its own choice, so its threshold gain was
0.58..0.64 against the design's 0.7..0.9) and ran ngspice on the kit's models with the kit's
matching constants (no Monte Carlo, no layout). Its cases rest on differences and sensitivities.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - Z1
     - The committed nominal's cell digests do not see the simulator's settings: in the
       reviewer's cell the threshold at 0.85 h0max moved +3.9 mV at a 10 ps and +28.1 mV at a
       20 ps maximum step against 1 ps, with the trim point unchanged (0.002 mV). A sample deck
       with a coarser step would then be judged against a stale nominal with every digest
       equal; so would a change of the kit's model files, the options, or ngspice.
     - serious
     - The nominal file also records, per corner, a digest of the bench's own deck and
       includes as the run reads them, the run header's options and model includes with each
       model file's content digest, and the ngspice version; every sample's post compares them
       and fails naming ``make offset-nominal``.
     - tests/test_offset_nominal.py (a changed step, options line, model file and ngspice
       version each fail; two seeds pass).
   * - Z2
     - The lane's 20 ps step was accepted on y and the bits only: in the reviewer's cell the
       threshold at 0.85 h0max is +28.1 mV off at tt, +39.7 at ff_cold and -7.6 at ss_cold
       against 1 ps (reltol 1e-4 with trtol 1 at 20 ps: within 0.9 mV, at 2.4 times the CPU).
     - serious
     - Not built: a bench of the lane's thresholds at +-0.85 h0 at the lane's step against 1 ps
       at every corner, held to 1 mV, and the lane's cost taken again with the setting that
       passes. The lane already prints each slicer's threshold at its trained codes against
       the table (lane.thr_err_*, review Y3), measured on its own netlist.
     - signoff/pending lane_step.
   * - Z3
     - The nominal and the tables depend on what no slicer digest sees: in the reviewer's cell
       the threshold at 0.85 h0max moves +8.4 / -4.1 mV with the clock edge at 86 / 37 ps
       (53), -6.8 mV with y's source at 300 ohm (400), 2.85 mV per 1 % of the DAC's gain; the
       tables' drift row allows 5 % (14 mV at 285 mV).
     - moderate
     - Bench offset's clocks and y source are its own deck's (no clkbuf, no CTLE), so the deck
       digest of Z1 covers them, and thdac is among the cell digests. The drift row's 5 % and
       the lane's threshold errors (printed, no row: review Y3) are not changed here.
     - tests/test_offset_nominal.py; signoff/pending thr_err_row.
   * - Z4
     - No check measures the memory of the last decision: with precharge on the outputs and
       the equaliser only, the reviewer's threshold after a 1 differed from that after a 0 by
       -3.9 mV at ss_cold (0.27 mV with the internal nodes precharged too).
     - moderate
     - The design precharges the internal nodes xp and xn as well (spice/strongarm.sp, pr3 and
       pr4); the plan now says so. No memory row is built: pair_dyn decides each 2 mV input
       after an 8 mV input of the other sign (the sign only), and bench offset's noiseless
       search does not see a memory.
     - bench pair_dyn (sign after the opposite decision); signoff/pending slicer_memory.

Review of plan revision 7 (V1..V6)
----------------------------------

Section 15 of ``doc/architecture_changes.rst`` was given, with the specification and the plan
only, to a reviewer that had no part in it. It read the cells and benches and ran ngspice on
copies (schematic, and revision 7's extraction where one existed); no sign-off, lane, bench
model, bench offset or capture run. Its section 15 had A = 0.324; the revision now reads
A = 0.339 after V2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - The odd pair's reset lands at the even pair's sampling edge on the shared y: with the
       odd pair deciding +-50 mV alternately, a +2 mV input after an odd -50 mV decision is
       decided wrong at tt, ss_hot and ss_cold with the 1.5 um precharge, right with 0.6 um
       (schematic); at ss_cold the previous-bit threshold shift grows from under 1 mV to
       2.5..3 mV. On the extraction at ss_cold the 2 mV decision takes 299.2 ps on clkbuf's
       clock, 390.9 ps with slicer_err and a second pair on the other phase (277.8 ps as
       pair_dyn measures it).
     - serious
     - Sizes between were tried on the same deck (doc/failures.rst P32): every reset stronger
       than 0.6 um decides the 2 mV input wrong at tt, and 0.6 um leaves the ss_cold memory
       that stops bench model and voids capture (P30, P31). Kept at 1.5 um. Not built: a row
       on the 2 mV decision (sign and time) in the lane's arrangement, both phases, slicer_err
       and clkbuf on one y, and the model's term for it.
     - signoff/pending cross_phase_kick; the lane's every-corner rows (PRBS, eyes, the
       model's agreement) run on this arrangement.
   * - V2
     - At A = 0.324 bench offset's odd pair needs code 120 of 127 for 0.85 h0max at ss_hot (7
       codes, about 17 mV, of trim room against the plan's 80 mV): a sample stops there about
       one time in seven (ss_hot sample 6 did); bench model's table scaled to A = 0.324
       reaches 357.6..361.6 mV against the plan's 364.75. The two benches differ by about
       14 % in the nominal gain at one corner (bench model through clkbuf's edges, bench
       offset on an ideal 40 ps clock).
     - serious
     - A = 0.339 (Rsh 2.944 R): n = 116 on the odd pair at ss_hot (11 codes of room), the
       DAC's full-scale settling 79.7 ns at ss_hot against the logic's 80 ns (P33). Not
       built: one clock for both benches, or a row on their agreement.
     - make offset-corners (model/params/offset_residual.json); row h1_top (bench model);
       signoff/pending offset_bench, gain_benches.
   * - V3
     - pair_decide_2mv is measured with the pair alone on an ideal 40 ps clock and typical
       wiring: 293.5 ps at ss_cold with every extracted capacitance x1.19, 303.6..320.3 ps on
       ck_e's own edges as ramps, 299.2..315.6 ps driven by clkbuf.
     - moderate
     - The locked row's bench is as its row defines it (the pair alone as in the lane, ck
       through 50 ohm with 40 ps edges); the slower clock is the lane's, where bench capture
       holds rank 1's windows and the lane its PRBS. Not built: pair_dyn on clkbuf's clock at
       the cap-high corner.
     - signoff/pending extracted_cap_corner (figures updated), pair_clock.
   * - V4
     - The wider precharge raises the kickback at ss_hot from 4.97 to 6.32 mV (tt 6.11 ->
       6.53), the energy a decision from 176.2 to 187.8 fJ at tt, clkbuf's ckp-to-ck_e delay
       by 12..15 ps and ck_e's edges by about 15 %, with ck_d unmoved.
     - moderate
     - The budgets' rows say so (kickback, energy); the tables are regenerated (make params:
       the clock delays), and capture and the lane measure rank 1 on the changed clock.
     - signoff/pending slicer_kickback, slicer_energy; rows capture_setup_window,
       capture_hold_window, capture_rank1.
   * - V5
     - thdac's full-scale settling at ss_hot rose to 77.9 ns (76.3) and its comment kept the old
       figure; pair_dyn's hand copy of the DAC divider had no test tying it to thdac.sp.
     - minor
     - thdac.sp states 56.8 / 79.7 ns at tt / ss_hot for A = 0.339; a test compares
       pair_dyn's copy with thdac.sp.
     - tests/test_pair_dyn.py::test_pair_dyn_dac_network_is_thdacs_output_divider.
   * - V6
     - (holds) On revision 7's extraction at ss_cold the outputs start each evaluation within
       0.02..0.15 mV of each other (3..7 mV at 0.6 um).
     - none
     - No row measures it.
     - signoff/pending slicer_memory.

Review of the drawn pair and the trained lane (H1..H17) and of the repairs' plan (J1..J5)
-----------------------------------------------------------------------------------------

Three reviewers read plan revision 7 as built (netlists, the layout script, benches, the logic,
the C++ model and the budget) and a clean-clone CI run; a fourth read the plan of the repairs.
The rows below are the cases that the work so far answers, each with what covers it now; the
others stand in ``signoff/pending`` or are not yet taken up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - H9
     - At ss_cold the lane trains h1 to zero (all data codes 0, h1 applied 0.74 mV), so the
       lane's DFE check cannot see a swapped select there, and the every-corner DFE claim rests
       on bench dfe alone.
     - moderate
     - The 20 dB channel's lane at every corner with its applied h1 printed and held at 0.1 h0
       or more. Not built: the 20 dB channel.
     - signoff/pending channel_20db; bench dfe (h1 = 0.50 h0, eye closed without the DFE) at
       every corner in the meantime.
   * - H14
     - CI can't take the flow and still land on two cores: the same commits cost 99 CPU minutes
       on one host and 200..221 on another, bench offset about 59 % of it.
     - serious
     - Bench offset's threshold search by decision times (doc/failures.rst O25..O28): 0.70 of
       the old deck's CPU a sample, side by side on one host, every threshold within 0.125 mV
       (two of 40 one bin apart). The aim of a third is missed (O28). Not built: the flow in CI;
       a run pinned to two cores is recorded in the README's CPU table.
     - signoff/pending ci_cpu and offset_bench; .ci/run prints its CPU (``times``);
       tests/test_offset_search.py (the search's bins, decision times, and a wrong law).
   * - J4
     - The CPU budget judged on the wrong host: on the host of 221 CPU minutes, offset at a
       third, the flow at 30 and the 20 dB lane at four corners come to about 200 CPU minutes.
     - serious
     - The budget as a ratio on one host: commit 910c547's CI and this one's run one after the
       other on one host (README, CPU), with the 0.75 bar for CI with the flow and the 20 dB lane
       in. Not met: neither is built, and CI without them is above 0.75 of 910c547's.
     - signoff/pending ci_cpu; the README's CPU table names both runs.
   * - H3
     - The PRBS31 checker locks on one matching word, whose 16 predictions test only s[0..18] of
       its 31 register bits: a bit flipped in word 1 then enters the free-running register and is
       counted 19 or 23 times.
     - serious
     - PRBS31 locks after two matching words in a row (32 predictions); PRBS7 stays on one.
     - prbs_chk's bench (tb/prbs_chk_tb.sv, in bench logic; row logic_prbs_chk_failures): cases
       lock31_two_words and flip_loading (every bit position of the first four words); bench
       logic case prbs31_flip_loading on the trained lane model; fault
       tests/faults/prbs_lock_one_word.patch. The checker as it was fails four of the five cases
       of prbs_chk's bench (run by hand on a copy; doc/notes/logic.md).
   * - H12
     - The trim lands a step off, not half: every converge case of bench logic ends one code from
       the ideal, hidden by a tolerance of one code.
     - moderate
     - The cause found was not the tie rule but the DAC settle: at 10 cycles every count began
       with one word decided at the previous code, which pulled the end test to its later code
       (doc/failures.rst R11). Settle 12 (83.5 ns against the DAC's 79.7 ns), the harness's hold
       80 ns; the tie rule (the count nearer N/2, the later code on an exact tie) stays, and
       bench offset's copy, which sees no noise and so always ties, says so in its header.
     - bench logic case trim_nearer (8 of 10 trims on the nearer code, where the counts can tell;
       6 of 10 with settle 10); training cases hold a trim exact where the counts tell by three
       standard deviations; fault tests/faults/cal_settle_short.patch.
   * - H15
     - The README's main command stops on a fresh clone: no build/layout/slicer_pair.gds.
     - serious
     - ``make lane`` (and ``make signoff``) build the layout first.
     - tests/test_make.py: ``make -n lane`` in a copy of the tracked files with no build/ runs
       Magic on layout/slicer_pair.tcl before bench lane (it failed before the Makefile's change).
   * - H16
     - Small slips: ``checked`` a cycle before the count's carry; the budget's margin line printed
       1e-12 whatever --ber said; the notes gave R 162 where regs.sv has 183.
     - minor
     - One 16-bit saturating add with ``checked`` on the same edge; the margin line prints the
       rate it was given; the notes restated (R 183, settle 12, ADAPT's time-out 47).
     - prbs_chk's bench case count_carry (and saturate); tests/test_budget_choose.py
       test_report_prints_the_rate_it_was_given (both orders of 1e-12 and 1e-6).
   * - H17
     - err_s decided up to 10 mV below E's measured threshold, and the lane checked it on 2..4
       steady words with a 15 mV margin.
     - moderate
     - The lane reads E's SR output at every even compared bit (64 at 128 bits) and compares it
       with y at the bit's instant and E's threshold measured at the lane's code, with no margin
       and no pattern filter; it prints the largest disagreement (``lane.err_thr_diff_mv``, and
       in E's local steps), the one shift that explains the decisions best
       (``lane.err_thr_shift_mv``) and err_s against E's decision on every word. In the CI run
       of d270675 the largest disagreement is 27.3 / 24.4 / 28.2 / 40.8 mV at tt / ss_hot /
       ss_cold / ff_cold (2.83..3.61 steps) and the decisions sit 11.5..41.0 mV below the
       measured threshold; err_s matched E on all 16 words at each corner. The row stays
       pending (signoff/pending). Cause
       (doc/failures.rst L12): the threshold searches drive y through 400 ohm with 40 fF, which
       takes the slicers' common-mode kickback with about twice the CTLE's dip, and a lower
       input common mode during the decision raises the StrongARM's threshold. Not built: the
       searches on the CTLE's own output, which the model's tables (and so its E) then carry.
     - row lane_err_thr_diff (pending) and lane_err_s_mismatch at every corner;
       tests/test_words.py (err_thr_check, err_thr_shift, err_s_chain: known answers, both
       orders, the sign of the shift, garbled inputs); tests/test_lane_err.py (E's local step).

Review of plan revision 8, the 20 dB channel (K1..K4)
-----------------------------------------------------

Section 16 of ``doc/architecture_changes.rst`` was given, with the specification and the plan
only, to a reviewer that had no part in it. It ran the budget on every corner's committed table
with the 20 dB channel, the logic's harness (``build/logic/rx_ctrl_tb train``) with the budget's
cursors on seeds 1..3, the AMI model and the channel generator on a copy; no transistor lane.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - K1
     - At ff_cold the budget's FIR (-0.02, 0.72, -0.26) leaves h0 = 110 mV; the logic's training
       ends ``FAIL (ADAPT, h0 floor)`` on seeds 1, 2 and 3: 2 h0 = 17.7 error codes against the
       floor register's 24 (11.6..11.8 mV a code). Even FIR (0, 1, 0) leaves 1.12 times the
       floor; the budget did not know the floor. The lane's own run at ff_cold failed the same
       way.
     - serious
     - The floor's reset value 12 (rtl/regs.sv), and the budget holds every (code, FIR) to
       2 h0 >= floor + 4 of E's codes (doc/failures.rst R13). The 16 dB choices do not change.
     - make lane20-corners and row lane20_errors in CI (doc/notes/lane20.md: DONE and 0 errors at
       every corner, ff_cold's h1 -4 data codes); bench logic's 31 cases (timeout_adapt: no
       signal still times out);
       tests/test_budget_choose.py test_the_logics_h0_floor_is_held (64 and 80 mV known
       answers, either order of the codes).
   * - K2
     - On the 20 dB channel the eye without the DFE is open (the reviewer's linear model: 280 /
       316 / 350 / 158 mV at tt / ss_hot / ss_cold / ff_cold), so the eye rows as planned pass
       with h1 = 0 and show no DFE at work.
     - moderate
     - Row lane20_dfe_gain: ``lane.dfe_gain`` = (eye with the DFE - without) / (2 |h1|) at least
       0.5, not printed (so failed) where |h1| < 5 mV. Bench dfe stays the case of an eye that
       only the DFE opens.
     - row lane20_dfe_gain, both eyes read at the slicers' sampling instant (doc/failures.rst
       L13; tt in CI, f8ade31: 0.852; 0.846 / 0.857 / 0.889 at ss_hot / ss_cold / ff_cold by
       make lane20-corners); tests/test_eye.py test_dfe_gain_known_answers (1, 0.5, 0, a
       swapped pair and a wrong-sign tap -1), test_height_at_reads_the_phase_asked and the
       refusals.
   * - K3
     - The budget's width at ff_cold is 0.335 UI at 1e-12 (RJ 0.01 UI, DJ 0.02 UI), under the
       0.35 UI the plan carries to the 20 dB lane; the transistor row, noiseless, cannot see it.
     - minor
     - None in the design: the specification's width row is on the transistors at the slow
       corners; the budget's figure is a model estimate (0.336 UI with the aperture in the
       tables) and is printed by the lane and stated in doc/notes/lane20.md and the README.
     - doc/notes/lane20.md (budget width per corner)
   * - K4
     - The plan counted lane20's cost as "five more bits"; it is a whole lane run in CI.
     - moderate
     - Counted: 193..212 CPU s at tt (getrusage of the bench; 2.4..3.2 CPU minutes of analysis
       in the CI runs of 79d703a and f8ade31); CI's CPU against 910c547's is recorded in the
       README and in signoff/pending ci_cpu, which stays open.
     - README, CPU; signoff/pending ci_cpu
   * - (none)
     - No fault in: the 20 dB realisation (88 cells of 120.8 ps, Bragg frequency 4.14 GHz at
       52.4 dB, 20.000 dB against the equations' 20.198), the budget's pulse window and tail,
       the data DACs' reach for |t| up to 46 mV, the least-squares h1/h0 (within 0.001 of the
       pulse's), the 30-bit pre-roll; ``ami_eye`` without the channel fails its row loudly.
     -
     -
     - tests/test_channel.py (both channels), tests/test_lane20.py
