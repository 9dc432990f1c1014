* slicer_err: the error slicer. One StrongARM with a threshold pair twice
* as wide (tmul = 2), so its threshold step from the same DAC is about twice a
* data slicer's (measured 2.13..2.44 times over the corners: the wider pair
* also takes more of the tail current), and its SR latch.
* e = 1 when v(inp)-v(inn) > Ge*(v(tp)-v(tn)), Ge = 1.77..1.84.
* Schematic, drawn like one slicer of the pair, so it carries the pair's
* extracted wire loads (0.2 fF/um, length beside each). Without them e came
* 100..160 ps before the drawn pair's outputs (tt 215/178 ps after ck against
* 290/232, +-50 mV, rise/fall) and left deser's rank 1 no hold at ss_hot.
* With them (bench capture's hold at 100 mV, where e starts to switch; ck_d as then):
* tt 93.6 -> 124.8 ps, ss_hot -5.8 -> 38.5 ps, so e now moves about with the
* drawn pair's A and B outputs.
* The latch is srlatch's circuit (spice/srlatch.sp: same devices, same sizes;
* keep the two equal) written out here, because its wire loads sit on nodes
* inside it (s1, r1, nq, nqb, mc, md): a capacitor in srlatch itself would
* also enter slicer_pair's LVS schematic, where a plain C is an ideal element
* that no drawn device matches, and the pair's loads come from its extraction.
.subckt slicer_err inp inn tp tn ck e vdd_slc vss
xs inp inn tp tn ck op on vdd_slc vss strongarm tmul=2
* StrongARM outputs: the pair's extraction has 2.93..2.96 fF on each
cw_op op vss 2.9f ; wire, 15 um (StrongARM output to its latch inverter)
cw_on on vss 2.9f ; wire, 15 um
* ---- SR latch (srlatch.sp): on sets e = 1, op resets it
* isolating inverters (srlatch: 1.26 / 0.84 um)
xpi1 s1 on vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xni1 s1 on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpi3 r1 op vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xni3 r1 op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_s1 s1 vss 2.87f ; wire, 14 um (inverter to NOR a and the qb NOR)
cw_r1 r1 vss 2.87f ; wire, 14 um (inverter to NOR b and the q NOR)
* NOR a: nqb = nor(s1, nq)
xpa1 ma s1 vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2 nqb nq ma vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna1 nqb s1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xna2 nqb nq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NOR b: nq = nor(r1, nqb)
xpb1 mb r1 vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2 nq nqb mb vdd_slc sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 nq r1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnb2 nq nqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_nq nq vss 3.6f ; wire, 18 um (the cross-coupled pair and the qb NOR)
cw_nqb nqb vss 3.6f ; wire, 18 um (the cross-coupled pair and the q NOR)
cw_ma ma vss 0.52f ; wire, 3 um (series PMOS)
cw_mb mb vss 0.52f ; wire, 3 um (series PMOS)
* output NORs: e = nor(r1, nqb), e_n = nor(s1, nq)
xpd1 mc r1 vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xpd2 e nqb mc vdd_slc sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnd1 e r1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnd2 e nqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpc1 md s1 vdd_slc vdd_slc sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xpc2 e_n nq md vdd_slc sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnc1 e_n s1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnc2 e_n nq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_mc mc vss 2.1f ; wire, 10 um (the 2.7 um series PMOS)
cw_md md vss 2.1f ; wire, 10 um
cw_e e vss 2.8f ; wire, 14 um (inside the cell, to its output pin)
cw_en e_n vss 2.7f ; wire, 14 um
.ends slicer_err
