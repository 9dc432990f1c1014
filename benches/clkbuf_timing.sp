clkbuf timing: delays, duty, edges, even-odd skew, ck_d placement, rank 1's sampling, power
* ckp/ckn: complementary 1 GHz CMOS squares, 40 ps edges, through 50 ohm each.
* Loads: the real next stages. ck_e: even slicer_pair + slicer_err; ck_o: odd slicer_pair;
* ck_d: deser. The slicers see a small static input (their ck load is that of deciding).
* Figures (ps, %, mW), 50 % points at vdd/2 of the corner, edges 20-80 % of vdd:
*   clkbuf_tde_ps   ckp rise to ck_e rise       clkbuf_tdo_ps  ckn rise to ck_o rise
*   clkbuf_duty_e   ck_e high time, % of 1 ns   clkbuf_duty_o  the same for ck_o
*   clkbuf_duty_d   the same for ck_d
*   clkbuf_skew_ps  (ck_o rise - ck_e rise) - 500 ps
*   clkbuf_tod_ps   ck_o rise to ck_d rise      clkbuf_power_mw  vdd_clk, averaged over 4 ns
*   clkbuf_tr_e_ps, clkbuf_tf_e_ps, clkbuf_tr_o_ps, clkbuf_tf_o_ps, clkbuf_tr_d_ps,
*   clkbuf_tf_d_ps  rise (20-80 %) and fall (80-20 %) times of ck_e, ck_o, ck_d
* Rank 1's sampling point against ck_d (second run): fifteen probe flops, each a copy of
* deser's rank-1 flop (deser_r1) whose clock pins are ideal copies of deser's own ckdp and
* ckdb (B sources: the probes add no load to the clock they measure). Probe k's data comes
* through the SR latch's output inverter (0.5/1.0 um) and 12 fF of wire, rises at ck_d's
* rise + dk (dk = -170 + 10k ps, before the inverter's delay; 3 ns + ck_d's phase), holds
* 2 ns and falls on the same phase: one rising and one falling test a probe, each after at
* least 2 ns of the old value. ck_d's phase comes from the first run (alterparam, reset),
* and the second run lasts 7 ns. For each test:
* setup = ck_d rise - data crossing (at deser_r1's input), and whether the flop holds the new
* value 0.8 ns after that edge.
*   rank1_tsu_ps   setup time: over rising and falling data, the largest of the smallest
*                  setup that still captured the new value
*   rank1_th_ps    hold time: over both, the largest of (- the largest setup that kept the
*                  old value); negative when data may change before the edge
*   rank1_fail     1 if a measurement failed, or the sweep did not bracket both boundaries
*                  (then both times print as 1000), else 0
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
* ---- rank-1 probes. tph: ck_d's rise phase (0..1 ns), set after the first run; 20 ns in
* the first run keeps the probes' data still there
.param tph=20n t0p=3n
bckp1 ckp1 0 v = 'v(xdes.ckdp)'
bckn1 ckn1 0 v = 'v(xdes.ckdb)'
* a probe: the SR latch's output inverter, 12 fF of wire (60 um), a rank-1 flop
.subckt r1probe pi ckp ckn pd x vdd vss
xpn pd pi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpp pd pi vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpd pd vss 12f
xr pd ckp ckn x vdd vss deser_r1
.ends r1probe
vpi0 pi0 0 pwl(0 {vdd} {t0p+tph+(-170p)-25p} {vdd} {t0p+tph+(-170p)+25p} 0 {t0p+tph+(-170p)+2n-25p} 0 {t0p+tph+(-170p)+2n+25p} {vdd})
xpr0 pi0 ckp1 ckn1 pd0 px0 vdd_des 0 r1probe
vpi1 pi1 0 pwl(0 {vdd} {t0p+tph+(-160p)-25p} {vdd} {t0p+tph+(-160p)+25p} 0 {t0p+tph+(-160p)+2n-25p} 0 {t0p+tph+(-160p)+2n+25p} {vdd})
xpr1 pi1 ckp1 ckn1 pd1 px1 vdd_des 0 r1probe
vpi2 pi2 0 pwl(0 {vdd} {t0p+tph+(-150p)-25p} {vdd} {t0p+tph+(-150p)+25p} 0 {t0p+tph+(-150p)+2n-25p} 0 {t0p+tph+(-150p)+2n+25p} {vdd})
xpr2 pi2 ckp1 ckn1 pd2 px2 vdd_des 0 r1probe
vpi3 pi3 0 pwl(0 {vdd} {t0p+tph+(-140p)-25p} {vdd} {t0p+tph+(-140p)+25p} 0 {t0p+tph+(-140p)+2n-25p} 0 {t0p+tph+(-140p)+2n+25p} {vdd})
xpr3 pi3 ckp1 ckn1 pd3 px3 vdd_des 0 r1probe
vpi4 pi4 0 pwl(0 {vdd} {t0p+tph+(-130p)-25p} {vdd} {t0p+tph+(-130p)+25p} 0 {t0p+tph+(-130p)+2n-25p} 0 {t0p+tph+(-130p)+2n+25p} {vdd})
xpr4 pi4 ckp1 ckn1 pd4 px4 vdd_des 0 r1probe
vpi5 pi5 0 pwl(0 {vdd} {t0p+tph+(-120p)-25p} {vdd} {t0p+tph+(-120p)+25p} 0 {t0p+tph+(-120p)+2n-25p} 0 {t0p+tph+(-120p)+2n+25p} {vdd})
xpr5 pi5 ckp1 ckn1 pd5 px5 vdd_des 0 r1probe
vpi6 pi6 0 pwl(0 {vdd} {t0p+tph+(-110p)-25p} {vdd} {t0p+tph+(-110p)+25p} 0 {t0p+tph+(-110p)+2n-25p} 0 {t0p+tph+(-110p)+2n+25p} {vdd})
xpr6 pi6 ckp1 ckn1 pd6 px6 vdd_des 0 r1probe
vpi7 pi7 0 pwl(0 {vdd} {t0p+tph+(-100p)-25p} {vdd} {t0p+tph+(-100p)+25p} 0 {t0p+tph+(-100p)+2n-25p} 0 {t0p+tph+(-100p)+2n+25p} {vdd})
xpr7 pi7 ckp1 ckn1 pd7 px7 vdd_des 0 r1probe
vpi8 pi8 0 pwl(0 {vdd} {t0p+tph+(-90p)-25p} {vdd} {t0p+tph+(-90p)+25p} 0 {t0p+tph+(-90p)+2n-25p} 0 {t0p+tph+(-90p)+2n+25p} {vdd})
xpr8 pi8 ckp1 ckn1 pd8 px8 vdd_des 0 r1probe
vpi9 pi9 0 pwl(0 {vdd} {t0p+tph+(-80p)-25p} {vdd} {t0p+tph+(-80p)+25p} 0 {t0p+tph+(-80p)+2n-25p} 0 {t0p+tph+(-80p)+2n+25p} {vdd})
xpr9 pi9 ckp1 ckn1 pd9 px9 vdd_des 0 r1probe
vpi10 pi10 0 pwl(0 {vdd} {t0p+tph+(-70p)-25p} {vdd} {t0p+tph+(-70p)+25p} 0 {t0p+tph+(-70p)+2n-25p} 0 {t0p+tph+(-70p)+2n+25p} {vdd})
xpr10 pi10 ckp1 ckn1 pd10 px10 vdd_des 0 r1probe
vpi11 pi11 0 pwl(0 {vdd} {t0p+tph+(-60p)-25p} {vdd} {t0p+tph+(-60p)+25p} 0 {t0p+tph+(-60p)+2n-25p} 0 {t0p+tph+(-60p)+2n+25p} {vdd})
xpr11 pi11 ckp1 ckn1 pd11 px11 vdd_des 0 r1probe
vpi12 pi12 0 pwl(0 {vdd} {t0p+tph+(-50p)-25p} {vdd} {t0p+tph+(-50p)+25p} 0 {t0p+tph+(-50p)+2n-25p} 0 {t0p+tph+(-50p)+2n+25p} {vdd})
xpr12 pi12 ckp1 ckn1 pd12 px12 vdd_des 0 r1probe
vpi13 pi13 0 pwl(0 {vdd} {t0p+tph+(-40p)-25p} {vdd} {t0p+tph+(-40p)+25p} 0 {t0p+tph+(-40p)+2n-25p} 0 {t0p+tph+(-40p)+2n+25p} {vdd})
xpr13 pi13 ckp1 ckn1 pd13 px13 vdd_des 0 r1probe
vpi14 pi14 0 pwl(0 {vdd} {t0p+tph+(-30p)-25p} {vdd} {t0p+tph+(-30p)+25p} 0 {t0p+tph+(-30p)+2n-25p} 0 {t0p+tph+(-30p)+2n+25p} {vdd})
xpr14 pi14 ckp1 ckn1 pd14 px14 vdd_des 0 r1probe
.tran 10p 10n 0 20p
.control
run
let vh = v(vdd_clk)[0]/2
let v20 = v(vdd_clk)[0]*0.2
let v80 = v(vdd_clk)[0]*0.8
meas tran tde trig v(ckp) val=$&vh rise=6 targ v(ck_e) val=$&vh rise=6
meas tran tdo trig v(ckn) val=$&vh rise=6 targ v(ck_o) val=$&vh rise=6
meas tran the trig v(ck_e) val=$&vh rise=6 targ v(ck_e) val=$&vh fall=6
meas tran tho trig v(ck_o) val=$&vh rise=6 targ v(ck_o) val=$&vh fall=7
meas tran thd trig v(ck_d) val=$&vh rise=5 targ v(ck_d) val=$&vh fall=6
meas tran teo trig v(ck_e) val=$&vh rise=6 targ v(ck_o) val=$&vh rise=6
meas tran tod trig v(ck_o) val=$&vh rise=6 targ v(ck_d) val=$&vh rise=6
meas tran tre trig v(ck_e) val=$&v20 rise=6 targ v(ck_e) val=$&v80 rise=6
meas tran tfe trig v(ck_e) val=$&v80 fall=6 targ v(ck_e) val=$&v20 fall=6
meas tran tro trig v(ck_o) val=$&v20 rise=6 targ v(ck_o) val=$&v80 rise=6
meas tran tfo trig v(ck_o) val=$&v80 fall=6 targ v(ck_o) val=$&v20 fall=6
meas tran trd trig v(ck_d) val=$&v20 rise=5 targ v(ck_d) val=$&v80 rise=5
meas tran tfd trig v(ck_d) val=$&v80 fall=5 targ v(ck_d) val=$&v20 fall=5
meas tran iclk avg i(vclk) from=5n to=9n
let vdd_v = v(vdd_clk)[0]
let tde_ps = tde*1e12
let tdo_ps = tdo*1e12
let duty_e = the/1n*100
let duty_o = tho/1n*100
let duty_d = thd/1n*100
let skew_ps = (teo - 0.5n)*1e12
let tod_ps = tod*1e12
let p_mw = -iclk*vdd_v*1e3
echo "clkbuf_tde_ps = $&tde_ps"
echo "clkbuf_tdo_ps = $&tdo_ps"
echo "clkbuf_duty_e = $&duty_e"
echo "clkbuf_duty_o = $&duty_o"
echo "clkbuf_duty_d = $&duty_d"
echo "clkbuf_skew_ps = $&skew_ps"
echo "clkbuf_tod_ps = $&tod_ps"
let x = tre*1e12
echo "clkbuf_tr_e_ps = $&x"
let x = tfe*1e12
echo "clkbuf_tf_e_ps = $&x"
let x = tro*1e12
echo "clkbuf_tr_o_ps = $&x"
let x = tfo*1e12
echo "clkbuf_tf_o_ps = $&x"
let x = trd*1e12
echo "clkbuf_tr_d_ps = $&x"
let x = tfd*1e12
echo "clkbuf_tf_d_ps = $&x"
echo "clkbuf_power_mw = $&p_mw"
* ---- second run: the probes' data on ck_d's phase
let fail = 0
let tck = 0
meas tran tck when v(ck_d)=$&vh rise=1 td=5n
let tphv = tck - 5e-9
if tphv < 0
  let fail = 1
  let tphv = 0
end
if tphv ge 1e-9
  let fail = 1
  let tphv = 0
end
* let vectors belong to their run's plot: carry the phase and the flag as variables
set tph_s = $&tphv
set fail_s = $&fail
alterparam tph = $&tphv
reset
tran 10p 7n 0 20p
let tphv = $tph_s
let fail = $fail_s
let vh = v(vdd_des)[0]/2
* per direction (r rising, f falling): smallest setup captured, largest setup not captured
let okr = 1
let okf = 1
let badr = -1
let badf = -1
let j = 0
while j < 2
  let te = 3e-9 + tphv + j*2e-9 - 0.3e-9
  let e = 0
  meas tran e when v(ck_d)=$&vh rise=1 td=$&te
  if e < te
    let fail = 1
  end
  if e > te + 0.6e-9
    let fail = 1
  end
  let tq = e + 0.8e-9
  let tb = e - 0.5e-9
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let td = 0
    let xq = -1
    meas tran td when v(pd$k)=$&vh cross=1 td=$&tb
    meas tran xq find v(px$k) at=$&tq
    if td < tb
      let fail = 1
    end
    if xq < -0.5
      let fail = 1
    end
    let s = e - td
    let got = (xq gt vh)
    if j eq 0
      if got eq 1
        if s < okr
          let okr = s
        end
      else
        if s > badr
          let badr = s
        end
      end
    else
      if got eq 0
        if s < okf
          let okf = s
        end
      else
        if s > badf
          let badf = s
        end
      end
    end
  end
  let j = j + 1
end
* the sweep must bracket both boundaries: a capture and a miss in each direction, the misses
* all at smaller setups than the captures
if okr eq 1 or okf eq 1 or badr eq -1 or badf eq -1
  let fail = 1
end
if badr ge okr or badf ge okf
  let fail = 1
end
let tsu = okr
if okf > tsu
  let tsu = okf
end
let th = -badr
if -badf > th
  let th = -badf
end
let rank1_tsu_ps = tsu*1e12
let rank1_th_ps = th*1e12
if fail eq 1
  let rank1_tsu_ps = 1000
  let rank1_th_ps = 1000
end
echo "rank1_tsu_ps = $&rank1_tsu_ps"
echo "rank1_th_ps = $&rank1_th_ps"
echo "rank1_fail = $&fail"
.endc
.end
