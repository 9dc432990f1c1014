* pair_dyn_fake_pair.sp: waveform sources in place of slicer_pair, for tests/test_pair_dyn.py.
* They feed benches/pair_dyn_meas.inc outputs whose decision times (StrongARM outputs) and output
* times (SR latch outputs qa, qb) are known by construction.
* Schedule of benches/pair_dyn.sp: decisions at the ck edges of cycles 5 (-8 mV), 6 (+2 mV,
* timed), 7 (+8 mV) and 8 (-2 mV, timed).
*
* One StrongARM's outputs for a decision d after ck's vdd/2 crossing at tc: both at vdd, both
* droop together to 0.45 vdd until tc + d - 50 ps, then over 100 ps the loser falls to 0 and
* the winner returns to vdd, so outp - outn passes +-vdd/2 at tc + d exactly (and one output
* alone passes vdd/2 during the droop, well before it); precharge to vdd at tc + 480..520 ps.
* A positive decision (input above threshold) lets outn fall; a negative one outp.
* Cycles 5 and 7 decide after 400 and 350 ps, slower than any timed one, outside the windows.
* Parameters: tc6, tc8 ck's crossings in cycles 6 and 8; dp, dn the decisions there;
* sp, sn the signs decided there (+1 right, -1 the wrong sign); swp, swn the outputs' final
* split there (1: full swing; below 0.5 they never come apart by vdd/2).
.subckt pair_dyn_fake_sa outp outn params: tc6=6.52n tc8=8.52n dp=150p dn=180p sp=1 sn=1 swp=1 swn=1
.param a = {0.45*vdd}
.param hi6p = {sp > 0 ? a+(vdd-a)*swp : a-a*swp}
.param hi6n = {sp > 0 ? a-a*swp : a+(vdd-a)*swp}
.param hi8p = {sn > 0 ? a-a*swn : a+(vdd-a)*swn}
.param hi8n = {sn > 0 ? a+(vdd-a)*swn : a-a*swn}
vp outp 0 pwl(0 {vdd}
+ 5.52n {vdd} 5.87n {a} 5.97n 0 6.0n 0 6.04n {vdd}
+ {tc6} {vdd} {tc6+dp-50p} {a} {tc6+dp+50p} {hi6p} {tc6+480p} {hi6p} {tc6+520p} {vdd}
+ 7.52n {vdd} 7.82n {a} 7.92n {vdd} 8.0n {vdd} 8.04n {vdd}
+ {tc8} {vdd} {tc8+dn-50p} {a} {tc8+dn+50p} {hi8p} {tc8+480p} {hi8p} {tc8+520p} {vdd})
vn outn 0 pwl(0 {vdd}
+ 5.52n {vdd} 5.87n {a} 5.97n {vdd} 6.0n {vdd} 6.04n {vdd}
+ {tc6} {vdd} {tc6+dp-50p} {a} {tc6+dp+50p} {hi6n} {tc6+480p} {hi6n} {tc6+520p} {vdd}
+ 7.52n {vdd} 7.82n {a} 7.92n 0 8.0n 0 8.04n {vdd}
+ {tc8} {vdd} {tc8+dn-50p} {a} {tc8+dn+50p} {hi8n} {tc8+480p} {hi8n} {tc8+520p} {vdd})
.ends pair_dyn_fake_sa

* ck: rising through vdd/2 at k + 0.52 ns (40 ps edges), except in cycles 2, 3, 6 and 8 (tc2, tc3,
* tc6, tc8: the cycles that the measures time)
.subckt pair_dyn_fake_ck ck params: tc2=2.52n tc3=3.52n tc6=6.52n tc8=8.52n
vck ck 0 pwl(0 0
+ 0.5n 0 0.54n {vdd} 1.0n {vdd} 1.04n 0
+ 1.5n 0 1.54n {vdd} 2.0n {vdd} 2.04n 0
+ {tc2-20p} 0 {tc2+20p} {vdd} {tc2+480p} {vdd} {tc2+520p} 0
+ {tc3-20p} 0 {tc3+20p} {vdd} {tc3+480p} {vdd} {tc3+520p} 0
+ 4.5n 0 4.54n {vdd} 5.0n {vdd} 5.04n 0
+ 5.5n 0 5.54n {vdd} 6.0n {vdd} 6.04n 0
+ {tc6-20p} 0 {tc6+20p} {vdd} {tc6+480p} {vdd} {tc6+520p} 0
+ 7.5n 0 7.54n {vdd} 8.0n {vdd} 8.04n 0
+ {tc8-20p} 0 {tc8+20p} {vdd} {tc8+480p} {vdd} {tc8+520p} 0
+ 9.5n 0 9.54n {vdd})
.ends pair_dyn_fake_ck

* One SR latch output (qa or qb) as the bench's schedule flips it: low until cycle 2, then set by
* +50 mV (cycle 2), reset by -50 mV (3), set by +8 mV (4), reset by -8 mV (5), set by +2 mV (6),
* held by +8 mV (7), reset by -2 mV (8). Each edge passes vdd/2 exactly d after that cycle's ck
* crossing (a 40 ps ramp about it): d2, d3, d6, d8 after tc2, tc3, tc6, tc8; 300 ps after
* k + 0.52 ns in cycles 4 and 5, which the measures do not time. A d past 1 ns puts that edge in
* the next cycle, out of its window. inv = 1 gives the complement (an output of the wrong sign).
.subckt pair_dyn_fake_q q params: tc2=2.52n tc3=3.52n tc6=6.52n tc8=8.52n d2=400p d3=300p
+ d6=500p d8=400p inv=0
.param lo = {inv > 0 ? vdd : 0}
.param hi = {inv > 0 ? 0 : vdd}
vq q 0 pwl(0 {lo}
+ {tc2+d2-20p} {lo} {tc2+d2+20p} {hi}
+ {tc3+d3-20p} {hi} {tc3+d3+20p} {lo}
+ 4.8n {lo} 4.84n {hi}
+ 5.8n {hi} 5.84n {lo}
+ {tc6+d6-20p} {lo} {tc6+d6+20p} {hi}
+ {tc8+d8-20p} {hi} {tc8+d8+20p} {lo})
.ends pair_dyn_fake_q
