* deser: the deserialiser of the half-rate speculative DFE, 1:8 to q[7:0] at 250 MHz.
* Static CMOS: master-slave transmission-gate flops with clocked (C2MOS) feedback in both
* latches, so no node is ever left floating; the kit's transistors and one kit poly resistor.
*
* Inputs: SR-latch outputs of the even slicer pair (qa_e: bit k decided with d(k-1) = 1,
* qb_e: with d(k-1) = 0), of the odd pair (qa_o, qb_o) and of the even error slicer (e).
* ck_d: 1 GHz from clkbuf, its rising edge inside the common valid window of the even
* outputs of one ck_e edge and the odd outputs of the ck_o edge after it. Rank 1 samples
* within about 30 ps of ck_d's 50 % point at every corner (its own clock pair ckdp/ckdb,
* below), so the windows at deser's pins are its setup and hold margins.
*
* Clocks (dividers without reset: toggle flops run from any start state; only the word
* alignment is arbitrary):
*   c500   toggles on ck_d rising
*   c250   toggles on c500 falling      (edges 0.4 ns ff_cold .. 1.0 ns ss_cold after ck_d rise)
*   c250x  = c250 retimed on c500 rising: the same 250 MHz clock 1 ns later
*   clk125 toggles on c250 falling: both its edges are 2 ns from a q change
* Datapath, per stream (qa_e qb_e qa_o qb_o):
*   rank 1  x  = ck_d rising (deser_r1 on ckdp/ckdb): one even bit and the odd bit after it
*   1:4     four slot flops sample x on the four 250 MHz phases, each 1 ns apart and near
*           the middle of x's 1 ns window:
*           s0 = c250 rise, s1 = c250x rise, s2 = c250 fall, s3 = c250x fall
*           (s0 holds the earliest ck_d cycle of the next word, s3 the latest)
*   muxes   d(k) = d(k-1) ? qa(k) : qb(k), k = 0..7, d(-1) = q7 of the previous word.
*           A slot's bits enter the chain where the remaining chain still settles before
*           the next c250 rise: s3 is captured 1 ns before it and feeds the last two muxes.
*   output  q0..q7 = c250 rising (d0..d7)
* The four phases form the 1:2:4 demultiplexer in one rank (c500 splits ck_d's cycles in
* two, c250/c250x in four); the flop count is 35 (every flop costs lane CPU time).
*
* Interface: q0 is the earliest bit of the word, q7 the latest; even-phase bits on
* q0 q2 q4 q6, odd on q1 q3 q5 q7. err_s is the error slicer's decision on the bit that
* leaves on q2, in the same word. q and err_s change a flop delay after the c250 rising
* edge; clk125 toggles a flop delay after the c250 falling edge.
*
* Sizes: 0.42/0.15 um NMOS and 0.64/0.15 um PMOS in flops and muxes (250 MHz and 1 GHz
* loads of a few fF need no more); rank 1's flop and the clock buffers as given below.

* ---- master-slave core. Captures d on the rising edge of ckp (ckn its complement).
* Master: TG + inverter + C2MOS feedback; slave the same. Each storage node is driven by
* its TG or its feedback at every clock level. The feedback is clocked, so it never
* fights the TG, and minimum devices suffice at every corner.
.subckt deser_ms d ckp ckn q qn vdd vss
* master: transparent while ckp is low
xnt1 d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt1 d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* master feedback, on while ckp is high
xpf1 x1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpf2 m ckn x1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnf2 m ckp y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf1 y1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave: transparent while ckp is high
xnt2 mb ckp qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt2 mb ckn qn vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni2 q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* slave feedback, on while ckp is low
xpf3 x2 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpf4 qn ckp x2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnf4 qn ckn y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf3 y2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends deser_ms

* ---- decision mux: y = s ? a : b, and yn for the next stage's select. Two TGs and two
* inverters: about 60 ps tt and 130 ps ss_hot a stage, the chain of eight well inside 4 ns
.subckt deser_mux a b s sn y yn vdd vss
xnta a s m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpta a sn m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xntb b sn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb b s m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni1 yn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 yn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni2 y yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 y yn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends deser_mux

* ---- divide-by-2 on the falling edge of ck (d = qn: every start state toggles); local
* clock inverters, 0.42/0.64 um: one small gate of load on ck
.subckt deser_tff ck q qn vdd vss
xnc1 ckp ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1 ckp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnc2 ckn ckp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2 ckn ckp vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xc qn ckp ckn q qn vdd vss deser_ms
.ends deser_tff

* ---- rising-edge flop with local clock inverters (the c250x retimer)
.subckt deser_dff d ck q qn vdd vss
xnc1 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1 ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnc2 ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc2 ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xc d ckp ckn q qn vdd vss deser_ms
.ends deser_dff

* ---- the same mux with L = 0.35 um inverters (about 2x slower): bits 0 and 1, whose
* inputs (slot s0, q7) change just after the c250 edge that captures the word; the slow
* stage lifts the output register's hold path at ff_cold by about 50 ps
.subckt deser_muxs a b s sn y yn vdd vss
xnta a s m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpta a sn m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xntb b sn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xptb b s m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni1 yn m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 yn m vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni2 y yn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 y yn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.35 ad=0.186 as=0.186 pd=1.86 ps=1.86
.ends deser_muxs

* ---- rank-1 flop: deser_ms with its master sized for the SR latches' slow edges. The SR
* output reaches deser through 12 fF of wire with a 20-80 % edge of 100..200 ps; deser_ms
* (TG 0.42/0.64 um, inverter 0.42/0.64 um) on ck_d/ckdb needed 170 ps of setup for rising
* data at ss_cold against 70 for falling: the PMOS of a TG passes a rising level weakly in
* mid swing, and its gate (ck_d) turned it off before ckdb turned off the NMOS.
*   master TG 0.42/0.84 um: P twice N, rising and falling data pass alike; larger TGs load
*     the SR output and moved its 50 % point later by up to 40 ps at ss_cold
*   master inverter 0.42/0.84 um: threshold near vdd/2 for the slow input edge
*   master feedback clocked devices at L = 0.5 um: while ckp rises they turn on weakly, so
*     the TG, not the feedback, settles m; still static (holds m at every clock level)
*   ckp = ckdp lags ckn = ckdb by one inverter, so the TG's NMOS and PMOS turn off together
* Slave and its feedback as in deser_ms; x = d after ckp rises.
.subckt deser_r1 d ckp ckn x vdd vss
* master: transparent while ckp is low
xnt1 d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt1 d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* master feedback, on while ckp is high; the clocked pair long (L = 0.5 um)
xpf1 x1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpf2 m ckn x1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.5 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnf2 m ckp y1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf1 y1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* slave: transparent while ckp is high
xnt2 mb ckp qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpt2 mb ckn qn vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xni2 x qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 x qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* slave feedback, on while ckp is low
xpf3 x2 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpf4 qn ckp x2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xnf4 qn ckn y2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnf3 y2 x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends deser_r1

.subckt deser qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des vss
* ---- clocks. A flop on a global pair loads each phase with four gates (about 4 fF).
* ck_d: rank 1's clock pair and the first divider
cw_ck_d ck_d vss 8f ; wire, 40 um across rank 1
* rank 1's pair: ck_d -> R -> ckdb -> ckdp, each inverter 1.68/3.36 um in two fingers for
* the five rank-1 flops (about 12 fF a phase with wire): 20-80 % edges of 36..87 ps, so the
* flops' TGs turn off within a few ps of each other. ckp (ckdp) lags ckn (ckdb) by one
* inverter: the TG's NMOS (falling data) and PMOS (rising data) then stop passing together.
* R, kit high_po poly 0.69 x 4 um (about 2.4 kohm at tt, +-15 % over the corners) with
* ckdb's input (about 8 fF), delays rank 1's sampling by 11..20 ps at every corner: the
* flop then samples within 30 ps of ck_d's 50 % point (without it, 12..48 ps before it),
* so the data windows at deser's pins and rank 1's margins agree. A resistor, not two more
* inverters: two inverters added 50..110 ps and overshot.
xrckd ck_d ckdr vss sky130_fd_pr__res_high_po_0p69 l=4
xnckdb ckdb ckdr vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
xpckdb ckdb ckdr vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
xnckdp ckdp ckdb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
xpckdp ckdp ckdb vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
cw_ckdb ckdb vss 4f ; wire, 20 um across rank 1
cw_ckdp ckdp vss 4f ; wire, 20 um across rank 1
* dividers and the c250x retimer: local clock inverters (deser_tff, deser_dff), so the two
* phases inside a toggle loop overlap by one small inverter (15 ps), well under the loop delay
* c500 toggles on ck_d rising (a deser_dff with d = qn): the slot clocks then land near
* the middle of rank 1's 1 ns output window at every corner
xdv1 c500_qn ck_d c500 c500_qn vdd_des vss deser_dff
xdv2 c500 c250r c250_qn vdd_des vss deser_tff
xdvx c250r c500 c250xr c250xr_qn vdd_des vss deser_dff
* c250 pair: s0, s2, the output register and the last divider (19 flops, about 80 fF a
* phase with wire). c250 and c250b come from the divider's q and qn through equal
* chains (0.84/1.68 um, then 1.68/3.36 um in two fingers), so the two phases are only
* the divider's own output inverter (about 15 ps) apart
* c250 pre-driver: 0.84/1.68 um, fanout 4 into the last stage
xnc2a c250ra c250r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc2a c250ra c250r vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* c250
xnc2b c250 c250ra vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
xpc2b c250 c250ra vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
* c250b pre-driver, equal to c250's
xnc2d c250rb c250_qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc2d c250rb c250_qn vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* c250b
xnc2e c250b c250rb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=2 ad=0.244 as=0.487 pd=2.26 ps=4.52
xpc2e c250b c250rb vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=2 ad=0.487 as=0.974 pd=3.94 ps=7.88
cw_c250 c250 vss 20f ; wire, 100 um
cw_c250b c250b vss 20f ; wire, 100 um
* c250x pair: s1, s3 and the error slot (9 flops, about 45 fF a phase with wire)
xncxa c250xa c250xr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcxa c250xa c250xr vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* c250x: 0.84/1.68 um
xncxb c250x c250xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcxb c250x c250xa vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xncxd c250xc c250xr_qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpcxd c250xc c250xr_qn vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* c250xb: 0.84/1.68 um
xncxe c250xb c250xc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpcxe c250xb c250xc vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
cw_c250x c250x vss 10f ; wire, 50 um
cw_c250xb c250xb vss 10f ; wire, 50 um
* clk125 toggles on the c250 falling edge; 0.84/1.68 um drives the logic's gearbox (about 40 fF)
xdv3 c250 c125r c125_qn vdd_des vss deser_tff
xnc1a c125a c125_qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc1a c125a c125_qn vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* clk125 driver
xnc1b clk125 c125a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc1b clk125 c125a vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
* ---- rank 1: one ck_d rising edge (through ckdp/ckdb) captures all five SR outputs
xr_ae qa_e ckdp ckdb x_ae vdd_des vss deser_r1
xr_be qb_e ckdp ckdb x_be vdd_des vss deser_r1
xr_ao qa_o ckdp ckdb x_ao vdd_des vss deser_r1
xr_bo qb_o ckdp ckdb x_bo vdd_des vss deser_r1
xr_e e ckdp ckdb x_e vdd_des vss deser_r1
cw_x x_ae vss 4f ; wire, 20 um (each rank-1 output fans out to four slot flops)
* ---- 1:4 slots (s0 c250 rise, s1 c250x rise, s2 c250 fall, s3 c250x fall)
xs0_ae x_ae c250 c250b s0_ae s0_ae_qn vdd_des vss deser_ms
xs1_ae x_ae c250x c250xb s1_ae s1_ae_qn vdd_des vss deser_ms
xs2_ae x_ae c250b c250 s2_ae s2_ae_qn vdd_des vss deser_ms
xs3_ae x_ae c250xb c250x s3_ae s3_ae_qn vdd_des vss deser_ms
xs0_be x_be c250 c250b s0_be s0_be_qn vdd_des vss deser_ms
xs1_be x_be c250x c250xb s1_be s1_be_qn vdd_des vss deser_ms
xs2_be x_be c250b c250 s2_be s2_be_qn vdd_des vss deser_ms
xs3_be x_be c250xb c250x s3_be s3_be_qn vdd_des vss deser_ms
xs0_ao x_ao c250 c250b s0_ao s0_ao_qn vdd_des vss deser_ms
xs1_ao x_ao c250x c250xb s1_ao s1_ao_qn vdd_des vss deser_ms
xs2_ao x_ao c250b c250 s2_ao s2_ao_qn vdd_des vss deser_ms
xs3_ao x_ao c250xb c250x s3_ao s3_ao_qn vdd_des vss deser_ms
xs0_bo x_bo c250 c250b s0_bo s0_bo_qn vdd_des vss deser_ms
xs1_bo x_bo c250x c250xb s1_bo s1_bo_qn vdd_des vss deser_ms
xs2_bo x_bo c250b c250 s2_bo s2_bo_qn vdd_des vss deser_ms
xs3_bo x_bo c250xb c250x s3_bo s3_bo_qn vdd_des vss deser_ms
* error sample: slot s1, the even bit of the word's second ck_d cycle (the bit on q2)
xs1_e x_e c250x c250xb s1_e s1_e_qn vdd_des vss deser_ms
* ---- decision muxes: d(k) = d(k-1) ? qa(k) : qb(k); d(-1) = q7 of the previous word
xnq7n q7n q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpq7n q7n q7 vdd_des vdd_des sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xm0 s0_ae s0_be q7 q7n d0 d0n vdd_des vss deser_muxs
xm1 s0_ao s0_bo d0 d0n d1 d1n vdd_des vss deser_muxs
xm2 s1_ae s1_be d1 d1n d2 d2n vdd_des vss deser_mux
xm3 s1_ao s1_bo d2 d2n d3 d3n vdd_des vss deser_mux
xm4 s2_ae s2_be d3 d3n d4 d4n vdd_des vss deser_mux
xm5 s2_ao s2_bo d4 d4n d5 d5n vdd_des vss deser_mux
xm6 s3_ae s3_be d5 d5n d6 d6n vdd_des vss deser_mux
xm7 s3_ao s3_bo d6 d6n d7 d7n vdd_des vss deser_mux
* ---- output register: q and err_s launched by the c250 rising edge
xo0 d0 c250 c250b q0 o0_qn vdd_des vss deser_ms
xo1 d1 c250 c250b q1 o1_qn vdd_des vss deser_ms
xo2 d2 c250 c250b q2 o2_qn vdd_des vss deser_ms
xo3 d3 c250 c250b q3 o3_qn vdd_des vss deser_ms
xo4 d4 c250 c250b q4 o4_qn vdd_des vss deser_ms
xo5 d5 c250 c250b q5 o5_qn vdd_des vss deser_ms
xo6 d6 c250 c250b q6 o6_qn vdd_des vss deser_ms
xo7 d7 c250 c250b q7 o7_qn vdd_des vss deser_ms
xoe s1_e c250 c250b err_s oe_qn vdd_des vss deser_ms
.ends deser
