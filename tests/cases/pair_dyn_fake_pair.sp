* pair_dyn_fake_pair.sp: waveform sources in place of slicer_pair, for tests/test_pair_dyn.py.
* They feed benches/pair_dyn_meas.inc outputs whose decision times are known by construction.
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

* ck: rising through vdd/2 at k + 0.52 ns (40 ps edges), except in cycles 6 and 8 (tc6, tc8)
.subckt pair_dyn_fake_ck ck params: tc6=6.52n tc8=8.52n
vck ck 0 pwl(0 0
+ 4.5n 0 4.54n {vdd} 5.0n {vdd} 5.04n 0
+ 5.5n 0 5.54n {vdd} 6.0n {vdd} 6.04n 0
+ {tc6-20p} 0 {tc6+20p} {vdd} {tc6+480p} {vdd} {tc6+520p} 0
+ 7.5n 0 7.54n {vdd} 8.0n {vdd} 8.04n 0
+ {tc8-20p} 0 {tc8+20p} {vdd} {tc8+480p} {vdd} {tc8+520p} 0)
.ends pair_dyn_fake_ck
