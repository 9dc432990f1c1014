clkbuf timing: delays, duty, even-odd skew, ck_d placement and power at one corner
* ckp/ckn: complementary 1 GHz CMOS squares, 40 ps edges, through 50 ohm each.
* Loads: the real next stages. ck_e: even slicer_pair + slicer_err; ck_o: odd slicer_pair;
* ck_d: deser. The slicers see a small static input (their ck load is that of deciding).
* Figures (ps, %, mW):
*   clkbuf_tde_ps   ckp rise to ck_e rise       clkbuf_tdo_ps  ckn rise to ck_o rise
*   clkbuf_duty_e   ck_e high time, % of 1 ns   clkbuf_duty_o  the same for ck_o
*   clkbuf_skew_ps  (ck_o rise - ck_e rise) - 500 ps
*   clkbuf_tod_ps   ck_o rise to ck_d rise      clkbuf_power_mw  vdd_clk, averaged over 4 ns
vclk vdd_clk 0 {vdd}
vslc vdd_slc 0 {vdd}
vdes vdd_des 0 {vdd}
vckp ckp_s 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckn ckn_s 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rckp ckp_s ckp 50
rckn ckn_s ckn 50
xclk ckp ckn ck_e ck_o ck_d vdd_clk 0 clkbuf
* slicer inputs: 20 mV differential at the CTLE's output common mode; thresholds at zero
vyp yp 0 {0.9*vdd/1.8+0.01}
vyn yn 0 {0.9*vdd/1.8-0.01}
vth th 0 {0.9*vdd/1.8}
xspe yp yn th th th th ck_e qa_e qb_e vdd_slc 0 slicer_pair
xspo yp yn th th th th ck_o qa_o qb_o vdd_slc 0 slicer_pair
xse yp yn th th ck_e e vdd_slc 0 slicer_err
xdes qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des 0 deser
.tran 10p 10n 0 20p
.control
run
let vh = v(vdd_clk)[0]/2
meas tran tde trig v(ckp) val=$&vh rise=6 targ v(ck_e) val=$&vh rise=6
meas tran tdo trig v(ckn) val=$&vh rise=6 targ v(ck_o) val=$&vh rise=6
meas tran the trig v(ck_e) val=$&vh rise=6 targ v(ck_e) val=$&vh fall=6
meas tran tho trig v(ck_o) val=$&vh rise=6 targ v(ck_o) val=$&vh fall=7
meas tran teo trig v(ck_e) val=$&vh rise=6 targ v(ck_o) val=$&vh rise=6
meas tran tod trig v(ck_o) val=$&vh rise=6 targ v(ck_d) val=$&vh rise=6
meas tran iclk avg i(vclk) from=5n to=9n
let vdd_v = v(vdd_clk)[0]
let tde_ps = tde*1e12
let tdo_ps = tdo*1e12
let duty_e = the/1n*100
let duty_o = tho/1n*100
let skew_ps = (teo - 0.5n)*1e12
let tod_ps = tod*1e12
let p_mw = -iclk*vdd_v*1e3
echo "clkbuf_tde_ps = $&tde_ps"
echo "clkbuf_tdo_ps = $&tdo_ps"
echo "clkbuf_duty_e = $&duty_e"
echo "clkbuf_duty_o = $&duty_o"
echo "clkbuf_skew_ps = $&skew_ps"
echo "clkbuf_tod_ps = $&tod_ps"
echo "clkbuf_power_mw = $&p_mw"
.endc
.end
