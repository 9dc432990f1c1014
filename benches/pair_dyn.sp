* pair_dyn: decision time of the slicer pair alone as in the lane (row pair_decide_2mv)
* One slicer_pair (the cell the row judges, schematic or extracted) between the lane's sources and
* loads: y from the CTLE's output impedance, both threshold pairs from the threshold DAC's output
* network at threshold 0, ck from a CMOS source, qa and qb into deser's rank-1 flops.
* Input differential vd, one level a 1 GHz cycle (ck rises from 0.5 ns + k ns): +-50 mV in
* cycles 0..3 (every decision flips the latches), +8 (4), -8 (5), +2 (6, timed), +8 (7),
* -2 (8, timed): each 2 mV decision follows an 8 mV decision of the other sign, as in
* benches/slicer_dyn.sp. The level changes 300..250 ps before its ck edge, in the precharge.
* Prints t_dec_2mv_ps, the slowest of both StrongARMs and both signs, and its four parts
* t_dec_2mv_{a,b}_{pos,neg}_ps (benches/pair_dyn_meas.inc: ck rising through vdd/2 to that
* StrongARM's outputs apart by vdd/2).
* Also prints the SR latch outputs' timing, for the datasheet and deser's capture (no row): ck rising
* through vdd/2 to qa and to qb through vdd/2 after the +-50 mV decisions of cycles 2 and 3 and
* after the timed 2 mV ones, t_q_{50mv,2mv}_{a,b}_{pos,neg}_ps, the slowest of each four as
* t_q_50mv_ps and t_q_2mv_ps. The run goes on to 9.6 ns, past cycle 8's output window.
* Probes (benches/pair_dyn_meas.inc): the StrongARM outputs xdut.oap, xdut.oan (A) and
* xdut.obp, xdut.obn (B), nets of slicer_pair itself; an extracted layout keeps them only
* where they are labelled in its top cell.

vdd_slc vdd_slc 0 {vdd}
vdd_des vdd_des 0 {vdd}

* ---- y: the CTLE's output behind its output impedance, at its output common mode
* vcm_y = 14/19 vdd (the CTLE's replica reference, doc/notes/ctle.md).
* 400 ohm a side: the CTLE's output resistance (RL = 526 ohm a side in parallel with its input
* pair's drains), measured by .ac at tt (current into outp/outn, inputs behind the
* termination's 50 ohm): 500 ohm at code 0; 452 / 416 / 407 ohm at 1 / 2 / 2.5 GHz at code 7.
* 400 ohm is its low end, as in the other slicer benches.
* 74 fF a side: the rest of node y. The CTLE's own output capacitance is 40 fF at code 0
* (drain junctions and overlap of its 40.5 um pair, its loads' poly, 30 um of its wire;
* 80..51 fF at code 7 over 1..2.5 GHz, where the degeneration network adds; the smaller value
* holds y least against kickback), plus 20 fF of y wire (100 um past the five slicers,
* rx_lane.sp), the odd pair's two StrongARM inputs in precharge (2 x 3.15 fF, slicer_cin)
* and the error slicer's in evaluation (7.6 fF, slicer_cin).
.param vcm_y = {14/19*vdd}
vd vd 0 pwl(0 50m 1.2n 50m 1.25n -50m 2.2n -50m 2.25n 50m 3.2n 50m 3.25n -50m 4.2n -50m
+ 4.25n 8m 5.2n 8m 5.25n -8m 6.2n -8m 6.25n 2m 7.2n 2m 7.25n 8m 8.2n 8m 8.25n -2m)
bsp ysp 0 v = '{vcm_y} + v(vd)/2'
bsn ysn 0 v = '{vcm_y} - v(vd)/2'
rsp ysp yp 400
rsn ysn yn 400
cyp yp 0 74f
cyn yn 0 74f

* ---- thresholds: each pair from its own DAC's output network, both at threshold 0.
* thdac.sp: each ladder's output looks back into R (one unit, res_high_po_1p41 l = 237 um,
* 54.9 kohm at tt), with Rup = 0.787 R to vdd_dac and Rsh = 2.944 R across the outputs. At
* equal levels both ladders sit at u = 127.5 (v = 127.5/256 vdd = 0.498 vdd open), so each
* output is at (0.498 + 1/0.787) / (1 + 1/0.787) = 0.779 vdd, and its source impedance is
*   common mode:  R || Rup = 0.440 R = 24.2 kohm at tt,
*   differential (a side, Rsh/2 to the virtual ground): R || Rup || 1.472 R = 0.339 R = 18.6 kohm,
* that is, the ladder's Thevenin resistance with its output divider. The ladder's top stage is
* kept in kit poly, as drawn: the MSB leg 2R (u's bit 7 = 0: from its low driver) and the series
* R to node 6, which looks back into R at 127.5/128 vdd (bits 0..6 high, with the half LSB):
* (0.996 vdd / 2R) / (2 / 2R) = 0.498 vdd open, and 2R || 2R = R. So the output node carries
* the poly of the two units that meet there (18 fF each), half of Rup's and Rsh's, the 50 fF MIM
* and 8 fF of wire, as in thdac.sp; the rest of the ladder's poly (about 0.9 pF, distributed)
* sits behind the unit to node 6, at time constants of nanoseconds.
.subckt pair_dyn_dacnet outp outn vdd_dac vss
vtop top vss {127.5/128*vdd}
* outp side
xrtp top p6p vss sky130_fd_pr__res_high_po_1p41 l=237
xrsp p6p outp vss sky130_fd_pr__res_high_po_1p41 l=237
xrlap vss pl7p vss sky130_fd_pr__res_high_po_1p41 l=237
xrlbp pl7p outp vss sky130_fd_pr__res_high_po_1p41 l=237
* outn side, equal
xrtn top p6n vss sky130_fd_pr__res_high_po_1p41 l=237
xrsn p6n outn vss sky130_fd_pr__res_high_po_1p41 l=237
xrlan vss pl7n vss sky130_fd_pr__res_high_po_1p41 l=237
xrlbn pl7n outn vss sky130_fd_pr__res_high_po_1p41 l=237
* output divider as in thdac.sp: Rup = 0.787 R a side, Rsh = 2.944 R across
xrup outp vdd_dac vss sky130_fd_pr__res_high_po_1p41 l=186.3
xrun outn vdd_dac vss sky130_fd_pr__res_high_po_1p41 l=186.3
xrsh outp outn vss sky130_fd_pr__res_high_po_1p41 l=697.7
* decoupling 50 fF a side and the 40 um output wire, as in thdac.sp
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_outp outp vss 8f ; wire, 40 um
cw_outn outn vss 8f ; wire, 40 um
.ends pair_dyn_dacnet
xdaca tap tan vdd_slc 0 pair_dyn_dacnet
xdacb tbp tbn vdd_slc 0 pair_dyn_dacnet

* ---- ck: 1 GHz CMOS through 50 ohm, 40 ps edges, first rise at 0.5 ns
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck ck_src ck 50

* ---- the block
xdut yp yn tap tan tbp tbn ck qa qb vdd_slc 0 slicer_pair

* ---- loads on qa and qb as in the lane: 60 um of wire (cw_qae, cw_qbe of rx_lane.sp) into a
* rank-1 flop of deser (deser_r1 of spice/deser.sp, an instance: deser is no cell of this
* configuration, so its file is included as a schematic) on its own clock pair ckdp/ckdb.
cw_qa qa 0 12f ; wire, 60 um
cw_qb qb 0 12f ; wire, 60 um
xr1a qa ckdp ckdb xa vdd_des 0 deser_r1
xr1b qb ckdp ckdb xb vdd_des 0 deser_r1
* the lane's three other rank-1 flops (odd pair, error slicer) load the same clock pair; their
* data held low
xr1c 0 ckdp ckdb xc vdd_des 0 deser_r1
xr1d 0 ckdp ckdb xd vdd_des 0 deser_r1
xr1e 0 ckdp ckdb xe vdd_des 0 deser_r1
* rank 1's clock pair, as deser.sp builds it from ck_d: kit poly 0.69 x 4 um, then two
* inverters 1.68/3.36 um in two fingers for the five flops, 20 um of wire on each phase
xrckd ck_d ckdr 0 sky130_fd_pr__res_high_po_0p69 l=4
xnckdb ckdb ckdr 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
xpckdb ckdb ckdr vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xnckdp ckdp ckdb 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
xpckdp ckdp ckdb vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
cw_ckdb ckdb 0 4f ; wire, 20 um across rank 1
cw_ckdp ckdp 0 4f ; wire, 20 um across rank 1
* ck_d as in the lane at tt: clkbuf's ck_d rises 618 ps after ck_o rises, that is 1118 ps after
* the even ck edge, 118 ps after the next one (at vdd/2: 0.638 ns + k ns); 20-80 % edges of
* 60 / 48 ps (clkbuf.sp: 63 / 49 ps at tt), through 50 ohm, with 100 um of wire to deser and
* 40 um across rank 1 (cw_ckd, cw_ck_d)
vckd ckd_src 0 pulse(0 {vdd} 0.588n 100p 80p 412p 1n)
rckd ckd_src ck_d 50
cw_ckd ck_d 0 28f ; wire, 100 um to deser + 40 um across rank 1

.include spice/deser.sp
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
