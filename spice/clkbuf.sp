* clkbuf: the lane's 1 GHz clock buffers. CMOS chains from the bench's complementary
* clocks ckp/ckn (through 50 ohm, 40 ps edges).
*   ck_e = ckp after two inverters: the even slicer_pair and slicer_err (three StrongARMs)
*   ck_o = ckn after two inverters: the odd slicer_pair (two StrongARMs); ck_e's complement
*   ck_d = ck_o delayed by a seven-inverter chain: rank 1 of deser and its first divider.
*          Its rising edge falls inside the common valid window of the even SR outputs of
*          one ck_e edge and the odd SR outputs of the next ck_o edge (from ck_o + D to
*          ck_e + 1 ns + D, D the slicer + SR delay, 231..492 ps ff_cold..ss); a CMOS
*          chain tracks D over the corners, which a fixed phase could not (the window
*          moves by about 200 ps).
* The e and o chains are equal up to their last stage, which is scaled to its load (3:2)
* so both run at the same fanout; weak cross-coupled inverters between the first stages
* hold the two phases complementary (duty cycle and even-odd skew).
.subckt clkbuf ckp ckn ck_e ck_o ck_d vdd_clk vss
* ---- first stages: 1.2/2.4 um, fanout about 3.5 into the last stage; input 5 fF
xne1 e1 ckp vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpe1 e1 ckp vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xno1 o1 ckn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpo1 o1 ckn vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* ---- cross-coupled keepers e1 <-> o1: 0.42/0.84 um, a quarter of the first stage's drive
xnx1 o1 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx1 o1 e1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnx2 e1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpx2 e1 o1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* ---- last stages. ck_e: 3 StrongARM ck inputs (about 15..20 fF each) + 3 x 100 um of wire
* + slicer-internal wire, about 130 fF: 4/8 um in four fingers, edges about 40 ps tt
xne2 ck_e e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xpe2 ck_e e1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
cw_cke ck_e vss 60f ; wire, 3 x 100 um to the even slicers
* ck_o: 2 StrongARMs, 2/3 of ck_e's load and driver (2.7/5.4 um, three fingers)
xno2 ck_o o1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=3 ad=0.522 as=0.522 pd=4.38 ps=4.38
xpo2 ck_o o1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=3 ad=1.044 as=1.044 pd=7.98 ps=7.98
cw_cko ck_o vss 40f ; wire, 2 x 100 um to the odd slicers
* ---- ck_d delay chain from o1 (seven inversions: ck_o's phase, later). Its first inverter
* (1.3/2.6 um) brings o1's load up to e1's, so the e and o chains stay matched.
* Stages 2..6 (about 80 ps each at tt, 125 ps at ss) make ck_d follow the slicers' SR delay
* over the corners (231..295 ps ff_cold, 315..369 tt, 420..492 ss_cold and ss_hot):
*   stages 2, 3: minimum inverters, each loaded by a 1.6/1 um NMOS gate capacitor: delay
*     equal at ss_hot and ss_cold (as the StrongARM + SR latch), short at ff_cold and tt;
*   stages 4..6: L = 0.38 um inverters: about 10 % slower at ss_hot than at ss_cold, and
*     follow the slicers from ff_cold to ss.
* Neither kind alone keeps rank 1's setup and hold margins >= 100 ps at all four corners.
* The two capacitor stages sit next to each other so that their unequal rise and fall
* cancel (alternating kinds added them up and lost ck_d at ss_cold). Every edge stays well
* under 500 ps, so the 1 GHz swing is full at ss_cold.
xnd1 d1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpd1 d1 o1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 d2 d1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcd2 vss d2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 d3 d2 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcd3 vss d3 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnd4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 d4 d3 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.38 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd5 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5 d5 d4 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.38 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnd6 d6 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd6 d6 d5 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.84 l=0.38 ad=0.244 as=0.244 pd=2.26 ps=2.26
* last stage: deser's five rank-1 flops, ckdb inverter and first divider (about 35 fF)
* + 100 um of wire (20 fF)
xnd7 ck_d d6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd7 ck_d d6 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ckd ck_d vss 20f ; wire, 100 um to deser
.ends clkbuf
