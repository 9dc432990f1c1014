capture: rank 1 of deser behind the real slicers, even samples inside +-h1, pattern 0-1-1
* The front of the lane from the slicer input y to deser's rank 1: clkbuf, the even and
* odd slicer_pair, slicer_err and deser, each loaded as in rx_lane.
* y: the bit pattern 0-1-1 repeated, shaped by a main cursor h0 = 100 mV and a first
* post-cursor h1 = 60 mV: y(k) = h0 s(k) + h1 s(k-1) (s = +-1), so two samples in three
* lie inside +-h1 (y = +-40 mV: qa != qb) and the even and odd qa outputs switch while
* the qb outputs stay high. Levels held one UI (500 ps), centred on the slicers' sampling
* instants (ckp rise + about 140 ps), with 100 ps edges, through 400 ohm and 40 fF a side
* (the CTLE's output and the rest of node y), at the CTLE's output common mode (14/19 vdd).
* Thresholds: DC at the DAC's output common mode (0.72 vdd), +-120 mV differential for
* +-h1 = +-60 mV at the StrongARM's threshold gain of 0.5; error slicer at zero.
* Clock: ckp/ckn 1 GHz CMOS through 50 ohm, 40 ps edges.
* Figures, rank 1 (the five SR outputs at deser's pins against ck_d, 50 % crossings,
* the worst of four switching events each):
*   setup_ps  last change of an odd output (qa_o) to the next ck_d rising edge
*   hold_ps   ck_d rising edge to the next change of an even output (qa_e, e)
* These are the data windows around the capturing edge; the rank-1 flop's own setup
* and hold times (doc/notes/deser.md) come off them to give the margins.
vclk vdd_clk 0 {vdd}
vslc vdd_slc 0 {vdd}
vdes vdd_des 0 {vdd}
vckp ckp_s 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckn ckn_s 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rckp ckp_s ckp 50
rckn ckn_s ckn 50
xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf
* y: bits s(k) = -1 +1 +1 ..., bit k centred at 0.64 ns + k*0.5 ns (k even: ck_e, odd: ck_o);
* differential levels +40 +160 -40 mV repeating (bits 1 1 0 after a 0), one UI each,
* edges centred at 0.39 ns + k*0.5 ns, repeating every 1.5 ns
.param ycm={14/19*vdd}
vyp yp_s 0 pwl(0 {ycm-0.02} 0.34n {ycm-0.02} 0.44n {ycm+0.02} 0.84n {ycm+0.02} 0.94n {ycm+0.08}
+ 1.34n {ycm+0.08} 1.44n {ycm-0.02} 1.5n {ycm-0.02}) r=0
vyn yn_s 0 pwl(0 {ycm+0.02} 0.34n {ycm+0.02} 0.44n {ycm-0.02} 0.84n {ycm-0.02} 0.94n {ycm-0.08}
+ 1.34n {ycm-0.08} 1.44n {ycm+0.02} 1.5n {ycm+0.02}) r=0
ryp yp_s yp 400
ryn yn_s yn 400
cyp yp 0 40f
cyn yn 0 40f
.param tcm={0.72*vdd}
vtap tap 0 {tcm+0.06}
vtan tan 0 {tcm-0.06}
vtbp tbp 0 {tcm-0.06}
vtbn tbn 0 {tcm+0.06}
vte te 0 {tcm}
xspe yp yn tap tan tbp tbn ck_e qa_e qb_e vdd_slc 0 slicer_pair
xspo yp yn tap tan tbp tbn ck_o qa_o qb_o vdd_slc 0 slicer_pair
xse yp yn te te ck_e e vdd_slc 0 slicer_err
* SR outputs to deser: about 60 um each (as in rx_lane)
cw_qae qa_e 0 12f
cw_qbe qb_e 0 12f
cw_qao qa_o 0 12f
cw_qbo qb_o 0 12f
cw_e e 0 12f
xdes qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des 0 deser
* next stage: the logic's flops and wire
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cqe err_s 0 10f
cc125 clk125 0 40f
.tran 10p 12n 0 20p
.control
run
let vh = v(vdd_des)[0]/2
let su = 1
let ho = 1
* a measurement that fails keeps its old value: each is preset to 0 and checked, and a
* failure prints a negative window (-1000 ps), which fails any limit
let bad = 0
* setup: qa_o crossings 1..4 (after the first 4 ns) to the next ck_d rise
let k = 1
while k <= 4
  let to = 0
  let tc = 0
  meas tran to when v(qa_o)=$&vh cross=$&k td=4n
  meas tran tc when v(ck_d)=$&vh rise=1 td=$&to
  if to eq 0
    let bad = 1
  end
  if tc eq 0
    let bad = 1
  end
  let d = tc - to
  if d < su
    let su = d
  end
  let k = k + 1
end
* hold: ck_d rise before each qa_e / e crossing to that crossing
let k = 1
while k <= 4
  let te1 = 0
  let tc = 0
  meas tran te1 when v(qa_e)=$&vh cross=$&k td=4n
  let tb = te1 - 1n
  meas tran tc when v(ck_d)=$&vh rise=1 td=$&tb
  if te1 eq 0
    let bad = 1
  end
  if tc eq 0
    let bad = 1
  end
  let d = te1 - tc
  if d < ho
    let ho = d
  end
  let te2 = 0
  let tc = 0
  meas tran te2 when v(e)=$&vh cross=$&k td=4n
  let tb = te2 - 1n
  meas tran tc when v(ck_d)=$&vh rise=1 td=$&tb
  if te2 eq 0
    let bad = 1
  end
  if tc eq 0
    let bad = 1
  end
  let d = te2 - tc
  if d < ho
    let ho = d
  end
  let k = k + 1
end
if bad eq 1
  let su = -1n
  let ho = -1n
end
let setup_ps = su*1e12
let hold_ps = ho*1e12
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc
.end
