* thdac: 8-bit signed differential R-2R threshold DAC of kit high poly.
* code[7:0] two's complement (code7 = sign), CMOS levels from the logic.
* Two R-2R ladders: the outp ladder takes the offset-binary word u = code+128
* (bit 7 inverted), the outn ladder its complement 255-u, so with A the gain
* of the output divider
*   v(outp)-v(outn) = A * vdd_dac * (2*code+1)/256   (code 0 sits at +1/2 LSB).
* Output divider: each ladder (Thevenin R) sees Rup to vdd_dac, which lifts the
* common mode to 0.78*vdd_dac (1.40 V at 1.8 V) so that the threshold pair's
* lower gate stays about 0.6 V above its source at full scale, and Rsh across
* outp-outn, which sets the differential gain A = 0.339 (4.77 mV a code at
* 1.8 V; a data slicer's threshold gain G scales it down to its step).
* All ratios are of one poly, so A and the common mode track vdd_dac only.
* Unit R = res_high_po_1p41, l = 237 um (54.9 kohm at tt with its heads): sized
* against resistor mismatch (plan W6). The kit's sigma is 2.06 %/sqrt(w l) for
* the body and 6.3 %/sqrt(w) for the head: 0.114 % a unit here (0.40 % at the
* earlier 0.35 x 80 um). A resistor-only Monte Carlo of the two ladders on the
* measured step profile at ff_cold (the largest steps) gives no data slicer
* with a step above 5 mV within trim +- 0.85 h0max in 40,000 draws (0.69 um
* units: 2.8 % that one of four does); doc/notes/slicer.md. The cost is the
* units' poly capacitance (36 fF a unit): a full-scale code step settles to
* 0.1 mV in 56.8 ns at tt and 79.7 ns at ss_hot (15 ns before), and 55 kohm (not
* 80) keeps that time down at 58..91 uA (limit 100). 2R = two units in series,
* so the poly heads scale with the legs at every corner. high_po rather than
* xhigh_po: the xhigh_po model's voltage-dependent body costs about 1.7 ms a
* time step a DAC in ngspice, which made a slicer bench with three DACs 15
* times slower.
* Leg drivers 6/18 um: their on-resistance adds to the 2R legs but not to the
* series R, which shortens the upper bits; with 1/2 um drivers (80 kohm units)
* the MSB carry came out one LSB short; at 55 kohm 4/12 um left it 0.13 LSB
* short at ff_cold, 6/18 um 0.08 (0.10..0.12 at the other corners).
.subckt thdac code0 code1 code2 code3 code4 code5 code6 code7 outp outn vdd_dac vss

* per bit two inverters, 6/18 um: cb = not code drives the outn ladder's leg
* (bits 0..6) and the second inverter, which drives the outp ladder's leg;
* for bit 7 (the sign, inverted in u) the roles swap. The codes are static,
* so the logic's one 16 um gate a bit costs nothing but a slower edge.
xpa0 cb0 code0 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna0 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc0 cc0 cb0 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc0 cc0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa1 cb1 code1 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc1 cc1 cb1 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc1 cc1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa2 cb2 code2 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna2 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc2 cc2 cb2 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc2 cc2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa3 cb3 code3 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna3 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc3 cc3 cb3 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc3 cc3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa4 cb4 code4 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna4 cb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc4 cc4 cb4 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc4 cc4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa5 cb5 code5 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna5 cb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc5 cc5 cb5 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc5 cc5 cb5 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa6 cb6 code6 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna6 cb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc6 cc6 cb6 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc6 cc6 cb6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpa7 cb7 code7 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xna7 cb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xpc7 cc7 cb7 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xnc7 cc7 cb7 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
* ladder p: nodes p0..p6 and outp; 2R termination to vss at the LSB end.
* Each unit 1.41 x 237 um of poly (334 um2, 36 fF to substrate split between
* its ends); 25 units a ladder
xrpta p0 pt_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrptb pt_m vss vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl0a cc0 pl0_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl0b pl0_m p0 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps0 p0 p1 vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl1a cc1 pl1_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl1b pl1_m p1 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps1 p1 p2 vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl2a cc2 pl2_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl2b pl2_m p2 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps2 p2 p3 vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl3a cc3 pl3_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl3b pl3_m p3 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps3 p3 p4 vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl4a cc4 pl4_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl4b pl4_m p4 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps4 p4 p5 vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl5a cc5 pl5_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl5b pl5_m p5 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps5 p5 p6 vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl6a cc6 pl6_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl6b pl6_m p6 vss sky130_fd_pr__res_high_po_1p41 l=237
xrps6 p6 outp vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl7a cb7 pl7_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrpl7b pl7_m outp vss sky130_fd_pr__res_high_po_1p41 l=237
* ladder n: nodes n0..n6 and outn; 2R termination to vss at the LSB end
xrnta n0 nt_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrntb nt_m vss vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl0a cb0 nl0_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl0b nl0_m n0 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns0 n0 n1 vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl1a cb1 nl1_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl1b nl1_m n1 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns1 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl2a cb2 nl2_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl2b nl2_m n2 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns2 n2 n3 vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl3a cb3 nl3_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl3b nl3_m n3 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns3 n3 n4 vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl4a cb4 nl4_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl4b nl4_m n4 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns4 n4 n5 vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl5a cb5 nl5_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl5b nl5_m n5 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns5 n5 n6 vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl6a cb6 nl6_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl6b nl6_m n6 vss sky130_fd_pr__res_high_po_1p41 l=237
xrns6 n6 outn vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl7a cc7 nl7_m vss sky130_fd_pr__res_high_po_1p41 l=237
xrnl7b nl7_m outn vss sky130_fd_pr__res_high_po_1p41 l=237
* output divider: pull-up Rup = 0.787 R (186.3 um) to vdd_dac puts the common
* mode at (0.498 + 1/0.787)/(1 + 1/0.787) = 0.779 of vdd_dac (at 0.72, 1.30 V,
* the lower gate of the threshold pair starved at ss_hot and full scale: the
* data slicer's range fell to 301 mV); the shunt Rsh = 2.944 R (697.7 um)
* sets A = 1/(1 + R/Rup + 2 R/Rsh) = 0.339. At 1.61 R (A = 0.285) the range
* at ss_hot was 345 mV against the 365 mV that h0max = 335 mV needs; 2.06 R
* (0.308) was enough on the schematic pair, but the drawn pair's wiring and
* its 1.5 um precharge lower G by about 14 %: the highest threshold after
* trim at ss_hot came to 0.845 h0 against 0.85, and 5 % more gain (2.45 R)
* still left bench offset's odd pair 7 codes above 0.85 h0max at ss_hot. The
* extraction's lower G keeps the largest step (at ff_cold, the range's ends)
* below the schematic's 4.6 mV. Cost: the larger Rsh slows the differential
* settling, a full-scale step to 0.1 mV in 79.7 ns at ss_hot (77.9 at 2.45 R,
* 76.3 at 2.06 R) against the logic's default settle of 80 ns
xrup outp vdd_dac vss sky130_fd_pr__res_high_po_1p41 l=186.3
xrun outn vdd_dac vss sky130_fd_pr__res_high_po_1p41 l=186.3
xrsh outp outn vss sky130_fd_pr__res_high_po_1p41 l=697.7
* decoupling: 50 fF MIM a side holds the outputs against the StrongARM's
* kickback through the threshold pair's gates; the ladders' own poly
* (about 0.9 pF a ladder, distributed) sets the settling: a full-scale code
* step to 0.1 mV in 56.8 / 79.7 ns at tt / ss_hot (the DAC alone, 4 fF a side;
* 54 / 76 / 71 / 37 ns at tt / ss_hot / ss_cold / ff_cold at A = 0.308)
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* code inputs: about 30 um each from the port row to the bit's inverters
cw_code0 code0 vss 6f ; wire, 30 um
cw_code1 code1 vss 6f ; wire, 30 um
cw_code2 code2 vss 6f ; wire, 30 um
cw_code3 code3 vss 6f ; wire, 30 um
cw_code4 code4 vss 6f ; wire, 30 um
cw_code5 code5 vss 6f ; wire, 30 um
cw_code6 code6 vss 6f ; wire, 30 um
cw_code7 code7 vss 6f ; wire, 30 um
* the outputs run about 40 um along the ladders to the caps and the port
cw_outp outp vss 8f ; wire, 40 um
cw_outn outn vss 8f ; wire, 40 um
.ends thdac
