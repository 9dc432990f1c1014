* thdac: 8-bit signed differential R-2R threshold DAC of kit xhigh poly.
* code[7:0] two's complement (code7 = sign), CMOS levels from the logic.
* Two R-2R ladders: the outp ladder takes the offset-binary word u = code+128
* (bit 7 inverted), the outn ladder its complement 255-u, so with A the gain
* of the output divider
*   v(outp)-v(outn) = A * vdd_dac * (2*code+1)/256   (code 0 sits at +1/2 LSB).
* Output divider: each ladder (Thevenin R) sees Rup to vdd_dac, which lifts the
* common mode to about 0.72*vdd_dac (1.30 V at 1.8 V) to suit the threshold
* pair's gates, and Rsh across outp-outn, which sets the differential gain A.
* All ratios are of one poly, so A and the common mode track vdd_dac only.
* Unit R = xhigh_po 0.69 x 25.4 um (about 80 kohm: the DAC draws under 50 uA;
* at 40 kohm it drew 95 uA). 2R = one 0.69 x 50.8 um resistor: its two poly
* heads (about 90 ohm each) nearly cancel the 0.06 um length correction, so it
* is 2.000 R. Leg drivers 4/12 um: their on-resistance adds to the 2R legs
* but not to the series R, which shortens the upper bits; with 1/2 um drivers
* the MSB carry came out one LSB short, with 4/12 um 0.1 LSB.
.subckt thdac code0 code1 code2 code3 code4 code5 code6 code7 outp outn vdd_dac vss

* input inverter cb = not code (0.42/0.84 um); the logic sees two small gates a bit
xpb0 cb0 code0 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb0 cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb1 cb1 code1 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb2 cb2 code2 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb2 cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb3 cb3 code3 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb3 cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb4 cb4 code4 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb4 cb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb5 cb5 code5 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb5 cb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb6 cb6 code6 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb6 cb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb7 cb7 code7 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb7 cb7 code7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* leg drivers (4/12 um): dp = bit of u for the outp ladder, dn = bit of 255-u
* for the outn ladder; u = code with bit 7 inverted
xpdp0 dp0 cb0 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp0 dp0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn0 dn0 code0 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn0 dn0 code0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp1 dp1 cb1 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp1 dp1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn1 dn1 code1 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn1 dn1 code1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp2 dp2 cb2 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp2 dp2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn2 dn2 code2 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn2 dn2 code2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp3 dp3 cb3 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp3 dp3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn3 dn3 code3 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn3 dn3 code3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp4 dp4 cb4 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp4 dp4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn4 dn4 code4 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn4 dn4 code4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp5 dp5 cb5 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp5 dp5 cb5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn5 dn5 code5 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn5 dn5 code5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp6 dp6 cb6 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp6 dp6 cb6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn6 dn6 code6 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn6 dn6 code6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdp7 dp7 code7 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndp7 dp7 code7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdn7 dn7 cb7 vdd_dac vdd_dac sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
xndn7 dn7 cb7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ladder p: nodes p0..p6 and outp; 2R termination to vss at the LSB end
xrpt p0 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrpl0 dp0 p0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps0 p0 p1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl1 dp1 p1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps1 p1 p2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl2 dp2 p2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps2 p2 p3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl3 dp3 p3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps3 p3 p4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl4 dp4 p4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps4 p4 p5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl5 dp5 p5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps5 p5 p6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl6 dp6 p6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrps6 p6 outp vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrpl7 dp7 outp vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
* ladder n: nodes n0..n6 and outn; 2R termination to vss at the LSB end
xrnt n0 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrnl0 dn0 n0 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns0 n0 n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl1 dn1 n1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns1 n1 n2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl2 dn2 n2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns2 n2 n3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl3 dn3 n3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns3 n3 n4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl4 dn4 n4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns4 n4 n5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl5 dn5 n5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns5 n5 n6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl6 dn6 n6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
xrns6 n6 outn vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.4
xrnl7 dn7 outn vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.8
* output divider: pull-up Rup = 1.25 R (31.8 um) to vdd_dac puts the common
* mode at (0.5*1.25 + 1)/2.25 = 0.72 of vdd_dac; the shunt Rsh across the
* outputs sets the differential gain A (see doc/notes/slicer.md)
xrup outp vdd_dac vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.8
xrun outn vdd_dac vss sky130_fd_pr__res_xhigh_po w=0.69 l=31.8
xrsh outp outn vss sky130_fd_pr__res_xhigh_po w=0.69 l=50.3
* decoupling: 50 fF MIM a side holds the outputs against the StrongARM's
* kickback through the threshold pair's gates
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* the outputs run about 40 um along the ladders to the caps and the port
cw_outp outp vss 8f ; wire, 40 um
cw_outn outn vss 8f ; wire, 40 um
.ends thdac
