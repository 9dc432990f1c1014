* clkbuf: the lane's 1 GHz clock buffers. CMOS chains from the bench's complementary
* clocks ckp/ckn (through 50 ohm, 40 ps edges).
*   ck_e = ckp after two inverters: the even slicer_pair and slicer_err (three StrongARMs)
*   ck_o = ckn after two inverters: the odd slicer_pair (two StrongARMs); ck_e's complement
*   ck_d = ck_o delayed by a nine-inverter chain: rank 1 of deser and its first divider.
*          Its rising edge falls inside the common valid window of the even SR outputs of
*          one ck_e edge and the odd SR outputs of the next ck_o edge (from ck_o + D(1 mV)
*          to ck_e + 1 ns + D(300 mV), D the slicer + SR delay at that overdrive); a CMOS
*          chain tracks D over the corners, which a fixed phase could not (the window
*          moves by about 300 ps from ff_cold to ss).
* Edges, 20-80 % rise / 80-20 % fall (benches/clkbuf_timing.sp, real loads: the drawn pair's
* extraction, slicer_err and deser as schematics; signoff sim ... clkbuf_timing --corner C):
*   ck_e  104/72 ps tt, 121/95 ss_hot, 133/76 ss_cold, 95/56 ff_cold
*   ck_o  109/74 ps tt, 126/99 ss_hot, 139/79 ss_cold, 99/58 ff_cold
*   ck_d   64/49 ps tt,  77/63 ss_hot,  77/52 ss_cold, 53/41 ff_cold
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
* + slicer-internal wire, about 130 fF: 4/8 um in four fingers (edges above: the StrongARMs'
* clock input is larger than first estimated; kept, as the slicers' thresholds and the
* model's tables are measured with these edges)
xne2 ck_e e1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xpe2 ck_e e1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
cw_cke ck_e vss 60f ; wire, 3 x 100 um to the even slicers
* ck_o: 2 StrongARMs, 2/3 of ck_e's load and driver (2.7/5.4 um, three fingers)
xno2 ck_o o1 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=3 ad=0.522 as=0.522 pd=4.38 ps=4.38
xpo2 ck_o o1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=3 ad=1.044 as=1.044 pd=7.98 ps=7.98
cw_cko ck_o vss 40f ; wire, 2 x 100 um to the odd slicers
* ---- ck_d delay chain from o1 (nine inversions: ck_o's phase, later). Its first inverter
* (1.3/2.6 um) brings o1's load up to e1's, so the e and o chains stay matched.
* ck_o -> ck_d rise, 50 % points (clkbuf_timing): 565 ps tt, 726 ss_hot, 742 ss_cold,
* 424 ff_cold, that is 1 : 1.28 : 1.31 : 0.75; duty 51.5 / 51.5 / 54.1 / 51.8 %.
* Stages 2..7: six equal inverters, NMOS 0.42/0.18 um, PMOS 0.64/0.41 um. Each stage's rise
* (its long PMOS) is the slow edge, its fall about 57 ps at tt; from tt the rises slow
* x1.16 at ss_hot and x1.28 at ss_cold, the falls x1.49 and x1.31 (at L = 0.45 um). ck_d's
* rising edge passes three rises and three falls, so the chain slows about as much at
* ss_hot as at ss_cold, as the StrongARMs do (the former chain of capacitor-loaded and
* L = 0.38 um stages slowed x1.31 to ss_hot against x1.24 to ss_cold and left rank 1 late at
* ss_hot). An even number of equal stages: each stage's unequal rise and fall is undone by
* the next, so ck_d's duty stays 51..55 %, and every node swings fully at ss_cold.
* Placement: rank 1 samples between the odd outputs' latest change (a rise at 1 mV, setup)
* and the even outputs' earliest (a fall at 300 mV, hold). The drawn pair's outputs come
* earlier than the schematic's that the chain was first placed for (ps after ck at +-50 mV,
* rise/fall, schematic -> extraction: tt 339/285 -> 290/232, ss_cold 452/370 -> 377/278),
* so with PMOS L = 0.45 (stage 7 0.43) um capture's hold fell to 118.8 / 25.2 / 4.2 ps at
* tt / ss_hot / ss_cold (od 300 mV, slicer_err with its wire loads) while ff_cold's setup
* stood at 158 ps (1 mV). srlatch's slower fall gave back about 50 ps of the window; the
* rest is this placement. The PMOS L sets the shift: on clkbuf alone (lumped loads)
* L = 0.45 / 0.40 / 0.36 / 0.32 um gave ck_o -> ck_d 610 / 549 / 500 / 453 ps at tt,
* 778 / 708 / 649 / 589 ss_hot, 778 / 721 / 670 / 615 ss_cold, 456 / 409 / 372 / 337
* ff_cold. The shift scales as the chain does, so ff_cold's setup and ss_cold's hold trade
* about 1 : 1.3: at L = 0.40 (stage 7 0.38) ff_cold's setup fell to 102 ps once srlatch's
* inverter NMOS was widened; L = 0.41 (stage 7 0.39, 7 ps shorter at tt, as before) moves
* ck_d 53 / 60 / 49 / 38 ps earlier than L = 0.45 did and gives capture (extracted pair)
* setup / hold tt 176 / 218, ss_hot 207 / 140, ss_cold 216 / 116, ff_cold 121 / 289 ps
* (ss_cold's from its per-overdrive figures: the bench voids that run, as its odd A slicer
* read 1 at -1 mV in the lead-in after the threshold search). Rank 1's own setup / hold
* (clkbuf_timing) 1.9 / 28.7, 15.8 / 33.7, 19.6 / -1.8, -4.8 / 22.9 ps come off these.
xnd1 d1 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpd1 d1 o1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xnd2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 d2 d1 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.64 l=0.41 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnd3 d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 d3 d2 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.64 l=0.41 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnd4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 d4 d3 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.64 l=0.41 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnd5 d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd5 d5 d4 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.64 l=0.41 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnd6 d6 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd6 d6 d5 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.64 l=0.41 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnd7 d7 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd7 d7 d6 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=0.64 l=0.39 ad=0.186 as=0.186 pd=1.86 ps=1.86
* ---- last two stages, sized to the load: deser's rank-1 clock buffer (ckdb's inverter,
* 5 um of gate behind 2.4 kohm of poly), the first divider's clock inverter, 8 fF of wire
* inside deser and 100 um (20 fF) to it, about 45 fF. 0.64/1.28 um (fanout 2.6 from the
* long-L stage 7) then 3/6 um in two fingers (fanout 4.7): ck_d's rise 63..77 ps. The
* former 1/2 um driver after a long-L stage gave 236 ps at ss_cold, and rank 1 then needed
* 268 ps of setup there (doc/notes/deser.md).
xnd8 d8 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpd8 d8 d7 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.371 as=0.371 pd=3.14 ps=3.14
xnd9 ck_d d8 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xpd9 ck_d d8 vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
cw_ckd ck_d vss 20f ; wire, 100 um to deser
.ends clkbuf
