capture: rank 1 of deser behind the real slicers, overdrive 1..300 mV of either sign
* The front of the lane from the slicer input y to deser's rank 1: clkbuf, the even and odd
* slicer_pair, slicer_err, the five thdac and deser, each loaded as in rx_lane.
* Thresholds: the lane's own DACs at their output common mode (0.78 vdd), data codes +16 (A)
* and -17 (B) on both phases, so that A sits at +h1 and B at -h1 with h1 = G x the DAC's
* 16.5 steps (about 50..70 mV over the corners, G the StrongARM's threshold gain), and the
* error slicer at code 0.
* Step 1, the threshold: a successive-approximation loop finds the threshold of the odd A
* slicer (qa_o) at the applied code, with every slicer clocked and loaded as in the lane. An
* integrator vd (1 pF) moves after each odd decision by 20/1.7^k mV against it, k = 0..12
* (reach 49 mV either side of its 60 mV start, last step 0.034 mV), and then holds:
* thr_mv = v(vd) at the end, g_thr = thr_mv over the DAC's output, both printed.
* Step 2, the overdrive sweep: y = v(vd) + p(t), so the overdrive at qa_o is p itself. After
* one cycle at -1 mV, each overdrive od = 1, 3, 10, 30, 100 and 300 mV is held one clock
* cycle (an even and the odd sample after it) at +od, then one at -od: qa_o switches at each
* cycle, one edge of each sense an overdrive (qa_e too once od passes the few mV between its
* threshold and qa_o's). The error slicer (at 0 mV) switches from od = 100 mV, the B slicers
* (at -h1) at 300 mV. y moves between the odd sample and the next even one, with 100 ps
* edges, at the CTLE's output common mode (14/19 vdd) through 400 ohm a side (the CTLE's
* output resistance) and the 100 um wire past the slicers.
* Clock: ckp/ckn 1 GHz CMOS through 50 ohm, 40 ps 20-80 % edges.
* Figures (the five SR outputs at deser's pins against ck_d, 50 % crossings):
*   setup_ps   worst over the sweep of: an odd output's change (qa_o at every od, qb_o at
*              300 mV) to the next ck_d rising edge. A small overdrive decides late.
*   hold_ps    worst over the sweep of: the ck_d rising edge before an even output's change
*              (qa_e from 30 mV, whose threshold may sit a few mV from qa_o's; e from 100 mV;
*              qb_e at 300 mV) to that change. A large overdrive decides early.
*   setup_ps_odN, hold_ps_odN   the worst at each overdrive N (mV; hold from 30 mV)
*   rank1_errors   rank-1 captures, at the ck_d rises before and after each change measured,
*              that hold another value than the SR output had at that rise (0 expected)
* setup_ps and hold_ps are the data windows around the capturing edge; the rank-1 flop's own
* setup and hold times (doc/notes/deser.md) come off them to give the margins, and
* rank1_errors shows whether the flop met them. A measurement that fails sets both windows to
* -1000 ps and rank1_errors to 1000, which fails any limit.
vclk vdd_clk 0 {vdd}
vslc vdd_slc 0 {vdd}
vdes vdd_des 0 {vdd}
vdac vdd_dac 0 {vdd}
vhi hi 0 {vdd}
* clock: first rising midpoint of ckp at 0.5 ns; 66.7 ps 0-100 % ramps are 40 ps 20-80 %
vckp ckp_s 0 pulse(0 {vdd} 0.46667n 66.667p 66.667p 433.33p 1n)
vckn ckn_s 0 pulse({vdd} 0 0.46667n 66.667p 66.667p 433.33p 1n)
rckp ckp_s ckp 50
rckn ckn_s ckn 50
xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf
* threshold DACs, codes from DC levels (the logic's register bits): A +16, B -17, E 0
xdae 0 0 0 0 hi 0 0 0 tap_e tan_e vdd_dac 0 thdac
xdbe hi hi hi hi 0 hi hi hi tbp_e tbn_e vdd_dac 0 thdac
xdao 0 0 0 0 hi 0 0 0 tap_o tan_o vdd_dac 0 thdac
xdbo hi hi hi hi 0 hi hi hi tbp_o tbn_o vdd_dac 0 thdac
xde 0 0 0 0 0 0 0 0 tp_e tn_e vdd_dac 0 thdac
* y = 14/19 vdd +- (v(vd) + v(pat))/2 behind the CTLE's 400 ohm a side
bysp ysp 0 v = '14/19*{vdd} + (v(vd) + v(pat))/2'
bysn ysn 0 v = '14/19*{vdd} - (v(vd) + v(pat))/2'
ryp ysp yp 400
ryn ysn yn 400
cw_yp yp 0 20f ; wire, 100 um past the five slicers
cw_yn yn 0 20f ; wire, 100 um past the five slicers
xspe yp yn tap_e tan_e tbp_e tbn_e ck_e qa_e qb_e vdd_slc 0 slicer_pair
xspo yp yn tap_o tan_o tbp_o tbn_o ck_o qa_o qb_o vdd_slc 0 slicer_pair
xse yp yn tp_e tn_e ck_e e vdd_slc 0 slicer_err
* SR outputs to deser: about 60 um each (as in rx_lane)
cw_qae qa_e 0 12f
cw_qbe qb_e 0 12f
cw_qao qa_o 0 12f
cw_qbo qb_o 0 12f
cw_e e 0 12f
xdes qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des 0 deser
* next stage: the logic's inputs and wire
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cqe err_s 0 5f
cc125 clk125 0 5f
* step 1: the search. The odd decision of cycle c is taken at ckp's falling edge 1.0 + c ns
* (ck_o 113..167 ps later); qa_o settles within 0.65 ns of it, then vd moves in the window
* 1.75..1.93 + c ns by the cycle's step (a trapezoid of rate v(rate) mV/ns), and y settles
* 180 ps before the next odd decision. 13 cycles, c = 0..12.
vrate rate 0 pwl(0 0 1.75n 0 1.77n 125 1.91n 125 1.93n 0 2.75n 0 2.77n 73.529 2.91n 73.529
+ 2.93n 0 3.75n 0 3.77n 43.253 3.91n 43.253 3.93n 0 4.75n 0 4.77n 25.443 4.91n 25.443 4.93n 0
+ 5.75n 0 5.77n 14.966 5.91n 14.966 5.93n 0 6.75n 0 6.77n 8.8037 6.91n 8.8037 6.93n 0 7.75n 0
+ 7.77n 5.1786 7.91n 5.1786 7.93n 0 8.75n 0 8.77n 3.0463 8.91n 3.0463 8.93n 0 9.75n 0
+ 9.77n 1.7919 9.91n 1.7919 9.93n 0 10.75n 0 10.77n 1.0541 10.91n 1.0541 10.93n 0 11.75n 0
+ 11.77n 0.62004 11.91n 0.62004 11.93n 0 12.75n 0 12.77n 0.36473 12.91n 0.36473 12.93n 0
+ 13.75n 0 13.77n 0.21455 13.91n 0.21455 13.93n 0)
* integrator: dv(vd)/dt = -rate * sign(v(qa_o) - vdd/2) (1 mV/ns = 1e6 V/s into 1 pF)
cint vd 0 1p
bint 0 vd i = '1e-6*v(rate)*tanh(20*({vdd}/2-v(qa_o)))'
rint vd 0 1e12
.ic v(vd)=0.06
* step 2: the sweep. Lead-in at -1 mV from 14.0 ns (odd samples at 14.1 and 15.1 ns, even at
* 14.6); overdrive od_s (s = 0..5) at +od_s from 15.39 + 2s ns and -od_s from 16.39 + 2s ns.
vpat pat 0 pwl(0 0 13.95n 0 14.05n -0.001
+ 15.34n -0.001 15.44n 0.001 16.34n 0.001 16.44n -0.001
+ 17.34n -0.001 17.44n 0.003 18.34n 0.003 18.44n -0.003
+ 19.34n -0.003 19.44n 0.010 20.34n 0.010 20.44n -0.010
+ 21.34n -0.010 21.44n 0.030 22.34n 0.030 22.44n -0.030
+ 23.34n -0.030 23.44n 0.100 24.34n 0.100 24.44n -0.100
+ 25.34n -0.100 25.44n 0.300 26.34n 0.300 26.44n -0.300)
.save v(vd) v(ck_d) v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(tap_o) v(tan_o) v(vdd_des)
.save v(xdes.x_ae) v(xdes.x_be) v(xdes.x_ao) v(xdes.x_bo) v(xdes.x_e)
.tran 10p 29n 0 20p
.options klu
.control
run
let vh = v(vdd_des)[0]/2
let bad = 0
let su = 1
let ho = 1
let r1e = 0
* the threshold found, and the threshold gain at the applied code
let thr_v = 0
let dp = 0
let dn = 0
meas tran thr_v find v(vd) at=13.96n
meas tran dp find v(tap_o) at=13.96n
meas tran dn find v(tan_o) at=13.96n
let da = dp - dn
if da < 1e-3
  let bad = 1
  let da = 1
end
let thr_mv = thr_v*1000
let g_thr = thr_v/da
echo "thr_mv = $&thr_mv"
echo "g_thr = $&g_thr"
* Events: the decisions of cycles c = 15 + 2s (at +od) and 16 + 2s (at -od), s = 0..5; an
* even decision at ckp's rising edge 0.5 + c ns, an odd one at its falling edge 1.0 + c ns.
* The change that a decision causes is the output's first crossing after that edge, and it
* must come within 1 ns. The outputs measured are those whose decision flips there: qa_o at
* every cycle; qa_e from 30 mV (c >= 21; at 1..10 mV it may not switch, its threshold sitting
* a few mV from qa_o's); e where y crosses 0 (c >= 24); qb_o and qb_e where y crosses -h1
* (c = 26). A measure that fails keeps an earlier value, which lies before the edge: every
* time is checked against its window. rank1_errors counts the rank-1 flops (deser's x_*)
* that hold, 0.8 ns after a ck_d rise, another value than their SR output had at that rise.
compose ods values 1 3 10 30 100 300
let s = 0
while s < 6
  let odv = ods[s]
  let sus = 1
  let hos = 1
  let k = 0
  while k < 2
    let c = 15 + 2*s + k
    let tdo = (1.0 + c)*1e-9
    let tde = (0.5 + c)*1e-9
    * qa_o: its change, the ck_d rises before (t1) and after (t2) it; setup = t2 - tx; rank 1
    * must hold qa_o's value at each of the two edges 0.8 ns after it
    let tx = 0
    let t1 = 0
    let t2 = 0
    meas tran tx when v(qa_o)=$&vh cross=1 td=$&tdo
    let tb = tx - 1e-9
    meas tran t1 when v(ck_d)=$&vh rise=1 td=$&tb
    meas tran t2 when v(ck_d)=$&vh rise=1 td=$&tx
    if tx < tdo
      let bad = 1
    end
    if tx > tdo + 1e-9
      let bad = 1
    end
    if t1 > tx
      let bad = 1
    end
    if t2 < tx
      let bad = 1
    end
    let d = t2 - tx
    if d < sus
      let sus = d
    end
    let ta = t1 + 0.8e-9
    let tq = t2 + 0.8e-9
    let q1 = -1
    let x1 = -1
    let q2 = -1
    let x2 = -1
    meas tran q1 find v(qa_o) at=$&t1
    meas tran x1 find v(xdes.x_ao) at=$&ta
    meas tran q2 find v(qa_o) at=$&t2
    meas tran x2 find v(xdes.x_ao) at=$&tq
    if q1 < -0.5
      let bad = 1
    end
    if x1 < -0.5
      let bad = 1
    end
    if q2 < -0.5
      let bad = 1
    end
    if x2 < -0.5
      let bad = 1
    end
    let r1e = r1e + abs((q1 gt vh) - (x1 gt vh)) + abs((q2 gt vh) - (x2 gt vh))
    if c eq 26
      * qb_o: its change, the ck_d rises before (t1) and after (t2) it; setup = t2 - tx; rank 1
      * must hold qb_o's value at each of the two edges 0.8 ns after it
      let tx = 0
      let t1 = 0
      let t2 = 0
      meas tran tx when v(qb_o)=$&vh cross=1 td=$&tdo
      let tb = tx - 1e-9
      meas tran t1 when v(ck_d)=$&vh rise=1 td=$&tb
      meas tran t2 when v(ck_d)=$&vh rise=1 td=$&tx
      if tx < tdo
        let bad = 1
      end
      if tx > tdo + 1e-9
        let bad = 1
      end
      if t1 > tx
        let bad = 1
      end
      if t2 < tx
        let bad = 1
      end
      let d = t2 - tx
      if d < sus
        let sus = d
      end
      let ta = t1 + 0.8e-9
      let tq = t2 + 0.8e-9
      let q1 = -1
      let x1 = -1
      let q2 = -1
      let x2 = -1
      meas tran q1 find v(qb_o) at=$&t1
      meas tran x1 find v(xdes.x_bo) at=$&ta
      meas tran q2 find v(qb_o) at=$&t2
      meas tran x2 find v(xdes.x_bo) at=$&tq
      if q1 < -0.5
        let bad = 1
      end
      if x1 < -0.5
        let bad = 1
      end
      if q2 < -0.5
        let bad = 1
      end
      if x2 < -0.5
        let bad = 1
      end
      let r1e = r1e + abs((q1 gt vh) - (x1 gt vh)) + abs((q2 gt vh) - (x2 gt vh))
    end
    if c ge 21
      * qa_e: its change, the ck_d rises before (t1) and after (t2) it; hold = tx - t1; rank 1
      * must hold qa_e's value at each of the two edges 0.8 ns after it
      let tx = 0
      let t1 = 0
      let t2 = 0
      meas tran tx when v(qa_e)=$&vh cross=1 td=$&tde
      let tb = tx - 1e-9
      meas tran t1 when v(ck_d)=$&vh rise=1 td=$&tb
      meas tran t2 when v(ck_d)=$&vh rise=1 td=$&tx
      if tx < tde
        let bad = 1
      end
      if tx > tde + 1e-9
        let bad = 1
      end
      if t1 > tx
        let bad = 1
      end
      if t2 < tx
        let bad = 1
      end
      let d = tx - t1
      if d < hos
        let hos = d
      end
      let ta = t1 + 0.8e-9
      let tq = t2 + 0.8e-9
      let q1 = -1
      let x1 = -1
      let q2 = -1
      let x2 = -1
      meas tran q1 find v(qa_e) at=$&t1
      meas tran x1 find v(xdes.x_ae) at=$&ta
      meas tran q2 find v(qa_e) at=$&t2
      meas tran x2 find v(xdes.x_ae) at=$&tq
      if q1 < -0.5
        let bad = 1
      end
      if x1 < -0.5
        let bad = 1
      end
      if q2 < -0.5
        let bad = 1
      end
      if x2 < -0.5
        let bad = 1
      end
      let r1e = r1e + abs((q1 gt vh) - (x1 gt vh)) + abs((q2 gt vh) - (x2 gt vh))
    end
    if c ge 24
      * e: its change, the ck_d rises before (t1) and after (t2) it; hold = tx - t1; rank 1
      * must hold e's value at each of the two edges 0.8 ns after it
      let tx = 0
      let t1 = 0
      let t2 = 0
      meas tran tx when v(e)=$&vh cross=1 td=$&tde
      let tb = tx - 1e-9
      meas tran t1 when v(ck_d)=$&vh rise=1 td=$&tb
      meas tran t2 when v(ck_d)=$&vh rise=1 td=$&tx
      if tx < tde
        let bad = 1
      end
      if tx > tde + 1e-9
        let bad = 1
      end
      if t1 > tx
        let bad = 1
      end
      if t2 < tx
        let bad = 1
      end
      let d = tx - t1
      if d < hos
        let hos = d
      end
      let ta = t1 + 0.8e-9
      let tq = t2 + 0.8e-9
      let q1 = -1
      let x1 = -1
      let q2 = -1
      let x2 = -1
      meas tran q1 find v(e) at=$&t1
      meas tran x1 find v(xdes.x_e) at=$&ta
      meas tran q2 find v(e) at=$&t2
      meas tran x2 find v(xdes.x_e) at=$&tq
      if q1 < -0.5
        let bad = 1
      end
      if x1 < -0.5
        let bad = 1
      end
      if q2 < -0.5
        let bad = 1
      end
      if x2 < -0.5
        let bad = 1
      end
      let r1e = r1e + abs((q1 gt vh) - (x1 gt vh)) + abs((q2 gt vh) - (x2 gt vh))
    end
    if c eq 26
      * qb_e: its change, the ck_d rises before (t1) and after (t2) it; hold = tx - t1; rank 1
      * must hold qb_e's value at each of the two edges 0.8 ns after it
      let tx = 0
      let t1 = 0
      let t2 = 0
      meas tran tx when v(qb_e)=$&vh cross=1 td=$&tde
      let tb = tx - 1e-9
      meas tran t1 when v(ck_d)=$&vh rise=1 td=$&tb
      meas tran t2 when v(ck_d)=$&vh rise=1 td=$&tx
      if tx < tde
        let bad = 1
      end
      if tx > tde + 1e-9
        let bad = 1
      end
      if t1 > tx
        let bad = 1
      end
      if t2 < tx
        let bad = 1
      end
      let d = tx - t1
      if d < hos
        let hos = d
      end
      let ta = t1 + 0.8e-9
      let tq = t2 + 0.8e-9
      let q1 = -1
      let x1 = -1
      let q2 = -1
      let x2 = -1
      meas tran q1 find v(qb_e) at=$&t1
      meas tran x1 find v(xdes.x_be) at=$&ta
      meas tran q2 find v(qb_e) at=$&t2
      meas tran x2 find v(xdes.x_be) at=$&tq
      if q1 < -0.5
        let bad = 1
      end
      if x1 < -0.5
        let bad = 1
      end
      if q2 < -0.5
        let bad = 1
      end
      if x2 < -0.5
        let bad = 1
      end
      let r1e = r1e + abs((q1 gt vh) - (x1 gt vh)) + abs((q2 gt vh) - (x2 gt vh))
    end
    let k = k + 1
  end
  let x = sus*1e12
  echo "setup_ps_od$&odv = $&x"
  if s ge 3
    let x = hos*1e12
    echo "hold_ps_od$&odv = $&x"
  end
  if sus < su
    let su = sus
  end
  if hos < ho
    let ho = hos
  end
  let s = s + 1
end
if bad eq 1
  let su = -1e-9
  let ho = -1e-9
  let r1e = 1000
end
let setup_ps = su*1e12
let hold_ps = ho*1e12
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "rank1_errors = $&r1e"
.endc
.end
