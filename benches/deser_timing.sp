deser timing: clk125 edges against q changes, and deser's power, behind the real slicers
* The lane's front from the slicer input y: clkbuf, the even and odd slicer_pair,
* slicer_err and deser, each loaded as in rx_lane; q, err_s and clk125 load the logic.
* y: runs of eight ones and eight zeros (16 bits, 8 ns), shaped by h0 = 100 mV and
* h1 = 60 mV: y(k) = h0 s(k) + h1 s(k-1), so the first bit of each run lies inside +-h1.
* Every word then differs from the one before in all eight bits whatever the word
* alignment, and e (threshold zero, even bits) flips too: each of q0..q7 and err_s
* changes once every 250 MHz cycle, and each clk125 edge can be timed against all nine.
* Source of y, thresholds and clock as in capture.sp.
* Figures (50 % points, the five clk125 edges after 14 ns, rising and falling):
*   deser_clk125_q_min_ps / _max_ps  clk125 edge (either) to the next change of q0..q7, err_s
*   deser_q_clk125_min_ps            last change of q0..q7, err_s to the next clk125 edge
*   deser_power_mw                   vdd_des, averaged over 14..34 ns (five words)
*   deser_fail                       1 if a timing measurement failed, else 0
vclk vdd_clk 0 {vdd}
vslc vdd_slc 0 {vdd}
vdes vdd_des 0 {vdd}
vckp ckp_s 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckn ckn_s 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rckp ckp_s ckp 50
rckn ckn_s ckn 50
xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf
.param ycm={14/19*vdd}
vyp yp_s 0 pwl(0.00n {ycm-0.080} 0.34n {ycm-0.080} 0.44n {ycm+0.020} 0.84n {ycm+0.020} 0.94n {ycm+0.080}
+ 4.34n {ycm+0.080} 4.44n {ycm-0.020} 4.84n {ycm-0.020} 4.94n {ycm-0.080} 8.00n {ycm-0.080}) r=0
vyn yn_s 0 pwl(0.00n {ycm+0.080} 0.34n {ycm+0.080} 0.44n {ycm-0.020} 0.84n {ycm-0.020} 0.94n {ycm-0.080}
+ 4.34n {ycm-0.080} 4.44n {ycm+0.020} 4.84n {ycm+0.020} 4.94n {ycm+0.080} 8.00n {ycm+0.080}) r=0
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
cw_qae qa_e 0 12f
cw_qbe qb_e 0 12f
cw_qao qa_o 0 12f
cw_qbo qb_o 0 12f
cw_e e 0 12f
xdes qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des 0 deser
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
.tran 10p 38n 0 20p
.control
run
let vh = v(vdd_des)[0]/2
let vd = v(vdd_des)[0]
meas tran ides avg i(vdes) from=14n to=34n
let deser_power_mw = -ides*vd*1e3
let amin = 1
let amax = 0
let bmin = 1
let fail = 0
let k = 1
while k <= 5
  let tk = 0
  meas tran tk when v(clk125)=$&vh cross=$&k td=14n
  if tk eq 0
    let fail = 1
  end
  foreach nd q0 q1 q2 q3 q4 q5 q6 q7 err_s
    let ta = 0
    meas tran ta when v($nd)=$&vh cross=1 td=$&tk
    if ta eq 0
      let fail = 1
    else
      let d = ta - tk
      if d < amin
        let amin = d
      end
      if d > amax
        let amax = d
      end
    end
    let tb = tk - 4n
    let tq = 0
    meas tran tq when v($nd)=$&vh cross=1 td=$&tb
    if tq eq 0
      let fail = 1
    else
      let d = tk - tq
      if d < bmin
        let bmin = d
      end
    end
  end
  let k = k + 1
end
let deser_clk125_q_min_ps = amin*1e12
let deser_clk125_q_max_ps = amax*1e12
let deser_q_clk125_min_ps = bmin*1e12
echo "deser_clk125_q_min_ps = $&deser_clk125_q_min_ps"
echo "deser_clk125_q_max_ps = $&deser_clk125_q_max_ps"
echo "deser_q_clk125_min_ps = $&deser_q_clk125_min_ps"
echo "deser_power_mw = $&deser_power_mw"
echo "deser_fail = $&fail"
.endc
.end
