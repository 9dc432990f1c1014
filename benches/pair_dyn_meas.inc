* pair_dyn_meas.inc: the decision-time measurement of benches/pair_dyn.sp, kept apart so that
* tests/test_pair_dyn.py feeds known waveforms to these same lines (tests/cases/pair_dyn_*.sp).
* Needs: .param vdd; node ck (the pair's clock pin); the StrongARM outputs of the pair instance
* xdut: oap/oan (StrongARM A) and obp/obn (StrongARM B), the nets of spice/slicer_pair.sp.
* Schedule of pair_dyn.sp (ck rises from 0.5 ns + k ns, 40 ps edges, so it passes vdd/2 at
* k + 0.52 ns): the +2 mV input is decided at the ck edge of cycle 6 (6.5 ns), after -8 mV;
* the -2 mV input at cycle 8 (8.5 ns), after +8 mV.
* Decision time: ck rising through vdd/2 to the two outputs of one StrongARM apart by vdd/2
* (both outputs first droop together, so one output at vdd/2 would time the droop). Each
* crossing is sought inside its own cycle only: ck from 0.1 ns before its edge, the outputs
* over the evaluation phase (ck high, 500 ps). An output pair that does not come apart by
* vdd/2 with the input's sign in that window fails its measure, and so the figures that use it.
bda da 0 v = 'v(xdut.oap)-v(xdut.oan)'
bdb db 0 v = 'v(xdut.obp)-v(xdut.obn)'
* ck at vdd/2, rising, in cycles 6 and 8
.meas tran tck_pos when v(ck)='vdd/2' rise=1 from=6.4n to=6.7n
.meas tran tck_neg when v(ck)='vdd/2' rise=1 from=8.4n to=8.7n
* +2 mV: outn falls, outp - outn rises through +vdd/2; -2 mV: falls through -vdd/2
.meas tran tod_a_pos when v(da)='vdd/2' rise=1 from=6.5n to=7.0n
.meas tran tod_b_pos when v(db)='vdd/2' rise=1 from=6.5n to=7.0n
.meas tran tod_a_neg when v(da)='-vdd/2' fall=1 from=8.5n to=9.0n
.meas tran tod_b_neg when v(db)='-vdd/2' fall=1 from=8.5n to=9.0n
.meas tran t_dec_2mv_a_pos_ps param='1e12*(tod_a_pos-tck_pos)'
.meas tran t_dec_2mv_a_neg_ps param='1e12*(tod_a_neg-tck_neg)'
.meas tran t_dec_2mv_b_pos_ps param='1e12*(tod_b_pos-tck_pos)'
.meas tran t_dec_2mv_b_neg_ps param='1e12*(tod_b_neg-tck_neg)'
* the figure: the slowest of both slicers and both signs. The added 0 * (sum of the parts)
* makes it fail whenever one part failed: ngspice 45 evaluates max() with a failed measure as
* the first argument of the inner max to a number (measured: max(max(failed, x), max(x, x))
* printed x), while a sum with any failed term fails.
.meas tran t_dec_2mv_ps param='max(max(t_dec_2mv_a_pos_ps,t_dec_2mv_a_neg_ps),max(t_dec_2mv_b_pos_ps,t_dec_2mv_b_neg_ps))
+ + 0*(t_dec_2mv_a_pos_ps+t_dec_2mv_a_neg_ps+t_dec_2mv_b_pos_ps+t_dec_2mv_b_neg_ps)'
*
* Output timing (for the datasheet and deser's capture; no row): ck rising through vdd/2 to the
* SR latch output qa (slicer A) and qb (slicer B) through vdd/2, in the cycle that sets it: q rises
* after a positive decision and falls after a negative one, and every measured decision flips
* both latches. +50 mV at cycle 2 (ck edge 2.5 ns, after -50 mV) and -50 mV at cycle 3 (3.5 ns);
* +2 mV at cycle 6 and -2 mV at cycle 8 as above. Each q crossing is sought from its ck edge to
* the next one (1 ns): a q that does not move in its cycle fails its measure and the figures
* that use it. Needs nodes qa and qb (the pair's output pins, loaded by deser's rank-1 flops).
.meas tran tck50_pos when v(ck)='vdd/2' rise=1 from=2.4n to=2.7n
.meas tran tck50_neg when v(ck)='vdd/2' rise=1 from=3.4n to=3.7n
.meas tran tqa50_pos when v(qa)='vdd/2' rise=1 from=2.5n to=3.5n
.meas tran tqb50_pos when v(qb)='vdd/2' rise=1 from=2.5n to=3.5n
.meas tran tqa50_neg when v(qa)='vdd/2' fall=1 from=3.5n to=4.5n
.meas tran tqb50_neg when v(qb)='vdd/2' fall=1 from=3.5n to=4.5n
.meas tran tqa2_pos when v(qa)='vdd/2' rise=1 from=6.5n to=7.5n
.meas tran tqb2_pos when v(qb)='vdd/2' rise=1 from=6.5n to=7.5n
.meas tran tqa2_neg when v(qa)='vdd/2' fall=1 from=8.5n to=9.5n
.meas tran tqb2_neg when v(qb)='vdd/2' fall=1 from=8.5n to=9.5n
.meas tran t_q_50mv_a_pos_ps param='1e12*(tqa50_pos-tck50_pos)'
.meas tran t_q_50mv_a_neg_ps param='1e12*(tqa50_neg-tck50_neg)'
.meas tran t_q_50mv_b_pos_ps param='1e12*(tqb50_pos-tck50_pos)'
.meas tran t_q_50mv_b_neg_ps param='1e12*(tqb50_neg-tck50_neg)'
.meas tran t_q_2mv_a_pos_ps param='1e12*(tqa2_pos-tck_pos)'
.meas tran t_q_2mv_a_neg_ps param='1e12*(tqa2_neg-tck_neg)'
.meas tran t_q_2mv_b_pos_ps param='1e12*(tqb2_pos-tck_pos)'
.meas tran t_q_2mv_b_neg_ps param='1e12*(tqb2_neg-tck_neg)'
* the slowest of each, failing with any of its parts (as t_dec_2mv_ps)
.meas tran t_q_50mv_ps param='max(max(t_q_50mv_a_pos_ps,t_q_50mv_a_neg_ps),max(t_q_50mv_b_pos_ps,t_q_50mv_b_neg_ps))
+ + 0*(t_q_50mv_a_pos_ps+t_q_50mv_a_neg_ps+t_q_50mv_b_pos_ps+t_q_50mv_b_neg_ps)'
.meas tran t_q_2mv_ps param='max(max(t_q_2mv_a_pos_ps,t_q_2mv_a_neg_ps),max(t_q_2mv_b_pos_ps,t_q_2mv_b_neg_ps))
+ + 0*(t_q_2mv_a_pos_ps+t_q_2mv_a_neg_ps+t_q_2mv_b_pos_ps+t_q_2mv_b_neg_ps)'
