* slicer_dyn: one slicer_pair and one slicer_err on one input y, as in the lane:
* decision time against input level, kickback at y and energy a decision.
* The input differential vd: +-50, +-8, +-2 mV, one level a 1 GHz cycle, so
* every decision flips the latches (cycles 0..11), then +8 +8 -8 -8 twice, half
* the decisions flipping as in random data (cycles 12..19). vd drives y as
* vcm +- vd/2 (vcm = 14/19 vdd, the CTLE's output common mode) through
* 400 ohm a side (the CTLE's output) with 40 fF a side for the rest of
* node y (the odd pair, the CTLE's drains, about 50 um of wire). Thresholds are
* held at zero by equal ideal levels on the threshold pairs (0.78 vdd, the
* DAC's common mode), so v(y) is the overdrive. Clock: 1 GHz CMOS through 50 ohm,
* 40 ps edges, first rise at 0.5 ns. Each q drives 10 fF (deser flop, wire).
* Decision time: ck at vdd/2 to the StrongARM's outputs apart by vdd/2
* (t_dec; both outputs first droop together to about 0.45*vdd, so a single
* output at vdd/2 would time the droop, not the decision), and to q at vdd/2
* (t_q, through the SR latch).
vdd_slc vdd_slc 0 {vdd}
vdd_err vdd_err 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck ck_src ck 50
vth tp 0 {0.78*vdd}
.param vcm_y = {14/19*vdd}
vd vd 0 pwl(0 50m 1.2n 50m 1.25n -50m 2.2n -50m 2.25n 50m 3.2n 50m 3.25n -50m 4.2n -50m 4.25n 50m 5.2n 50m 5.25n -50m 6.2n -50m 6.25n 8m 7.2n 8m 7.25n -8m 8.2n -8m 8.25n 2m 9.2n 2m 9.25n -2m 10.2n -2m 10.25n 50m 11.2n 50m 11.25n -50m 12.2n -50m 12.25n 8m 14.2n 8m 14.25n -8m 16.2n -8m 16.25n 8m 18.2n 8m 18.25n -8m)
bsp ysp 0 v = '{vcm_y} + v(vd)/2'
bsn ysn 0 v = '{vcm_y} - v(vd)/2'
rsp ysp yp 400
rsn ysn yn 400
cyp yp 0 40f
cyn yn 0 40f
xpair yp yn tp tp tp tp ck qa qb vdd_slc 0 slicer_pair
xerr yp yn tp tp ck e vdd_err 0 slicer_err
cqa qa 0 10f
cqb qb 0 10f
cqe e 0 10f
* StrongARM A's differential output
bod od 0 v = 'v(xpair.oap)-v(xpair.oan)'
* input error at y: differential and common mode, against the source
bkd kd 0 v = 'v(yp)-v(yn)-v(vd)'
bkc kc 0 v = '(v(yp)+v(yn))/2-{vcm_y}'
.tran 2p 21n
.meas tran t_dec_50mv trig v(ck) val='vdd/2' td=4.3n rise=1 targ v(od) val='vdd/2' td=4.5n rise=1
.meas tran t_dec_50mvn trig v(ck) val='vdd/2' td=5.3n rise=1 targ v(od) val='-vdd/2' td=5.5n fall=1
.meas tran t_dec_8mv trig v(ck) val='vdd/2' td=6.3n rise=1 targ v(od) val='vdd/2' td=6.5n rise=1
.meas tran t_dec_8mvn trig v(ck) val='vdd/2' td=7.3n rise=1 targ v(od) val='-vdd/2' td=7.5n fall=1
.meas tran t_dec_2mv trig v(ck) val='vdd/2' td=8.3n rise=1 targ v(od) val='vdd/2' td=8.5n rise=1
.meas tran t_dec_2mvn trig v(ck) val='vdd/2' td=9.3n rise=1 targ v(od) val='-vdd/2' td=9.5n fall=1
.meas tran t_q_2mv trig v(ck) val='vdd/2' td=8.3n rise=1 targ v(qa) val='vdd/2' td=8.5n rise=1
.meas tran t_q_2mvn trig v(ck) val='vdd/2' td=9.3n rise=1 targ v(qa) val='vdd/2' td=9.5n fall=1
.meas tran t_dec_2mv_worst param='max(t_dec_2mv,t_dec_2mvn)'
.meas tran t_dec_8mv_worst param='max(t_dec_8mv,t_dec_8mvn)'
.meas tran t_dec_50mv_worst param='max(t_dec_50mv,t_dec_50mvn)'
.meas tran t_dec_2mv_ps param='1e12*t_dec_2mv_worst'
.meas tran t_dec_8mv_ps param='1e12*t_dec_8mv_worst'
.meas tran t_dec_50mv_ps param='1e12*t_dec_50mv_worst'
.meas tran t_q_2mv_ps param='1e12*max(t_q_2mv,t_q_2mvn)'
.meas tran kdx4 max v(kd) from=4.3n to=5.18n
.meas tran kdn4 min v(kd) from=4.3n to=5.18n
.meas tran kcx4 max v(kc) from=4.3n to=5.18n
.meas tran kcn4 min v(kc) from=4.3n to=5.18n
.meas tran kdx5 max v(kd) from=5.3n to=6.18n
.meas tran kdn5 min v(kd) from=5.3n to=6.18n
.meas tran kcx5 max v(kc) from=5.3n to=6.18n
.meas tran kcn5 min v(kc) from=5.3n to=6.18n
.meas tran kdx6 max v(kd) from=6.3n to=7.18n
.meas tran kdn6 min v(kd) from=6.3n to=7.18n
.meas tran kcx6 max v(kc) from=6.3n to=7.18n
.meas tran kcn6 min v(kc) from=6.3n to=7.18n
.meas tran kdx7 max v(kd) from=7.3n to=8.18n
.meas tran kdn7 min v(kd) from=7.3n to=8.18n
.meas tran kcx7 max v(kc) from=7.3n to=8.18n
.meas tran kcn7 min v(kc) from=7.3n to=8.18n
.meas tran kdx8 max v(kd) from=8.3n to=9.18n
.meas tran kdn8 min v(kd) from=8.3n to=9.18n
.meas tran kcx8 max v(kc) from=8.3n to=9.18n
.meas tran kcn8 min v(kc) from=8.3n to=9.18n
.meas tran kdx9 max v(kd) from=9.3n to=10.18n
.meas tran kdn9 min v(kd) from=9.3n to=10.18n
.meas tran kcx9 max v(kc) from=9.3n to=10.18n
.meas tran kcn9 min v(kc) from=9.3n to=10.18n
.meas tran kdx10 max v(kd) from=10.3n to=11.18n
.meas tran kdn10 min v(kd) from=10.3n to=11.18n
.meas tran kcx10 max v(kc) from=10.3n to=11.18n
.meas tran kcn10 min v(kc) from=10.3n to=11.18n
.meas tran kdx11 max v(kd) from=11.3n to=12.18n
.meas tran kdn11 min v(kd) from=11.3n to=12.18n
.meas tran kcx11 max v(kc) from=11.3n to=12.18n
.meas tran kcn11 min v(kc) from=11.3n to=12.18n
.meas tran kick_diff_mv param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(kdx4,-kdn4),kdx5),-kdn5),kdx6),-kdn6),kdx7),-kdn7),kdx8),-kdn8),kdx9),-kdn9),kdx10),-kdn10),kdx11),-kdn11)'
.meas tran kick_cm_mv param='1000*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(kcx4,-kcn4),kcx5),-kcn5),kcx6),-kcn6),kcx7),-kcn7),kcx8),-kcn8),kcx9),-kcn9),kcx10),-kcn10),kcx11),-kcn11)'
* energy a decision from vdd_slc: every decision flipping (cycles 4..11) and
* half of them flipping (cycles 12..19, the figure held to 150 fJ); the pair
* makes two decisions a cycle, slicer_err one (its own supply vdd_err)
.meas tran q_pair_flip integ i(vdd_slc) from=4.2n to=12.2n
.meas tran q_pair integ i(vdd_slc) from=12.2n to=20.2n
.meas tran q_err integ i(vdd_err) from=12.2n to=20.2n
.meas tran e_dec_flip_fj param='-1e15*vdd*q_pair_flip/16'
.meas tran e_dec_fj param='-1e15*vdd*q_pair/16'
.meas tran e_dec_err_fj param='-1e15*vdd*q_err/8'
.end
