* strongarm: one StrongARM latch with a data pair and a threshold pair on shared
* drains and tail. ck high = evaluate (decides on the rising edge), ck low =
* precharge (outp, outn, xp, xn reset to vdd).
* Polarity: v(inp)-v(inn) > G*(v(tp)-v(tn)) -> outn falls, outp stays high.
*   The threshold pair is cross-wired (tp on the inn side, tn on the inp side) so
*   it subtracts from the data input; G ~ m*Wt/Wd (velocity-saturated devices
*   make the ratio nearly independent of the two common modes).
* Both outputs are active low; the SR latch turns them into a held level.
.subckt strongarm inp inn tp tn ck outp outn vdd vss params: m=1
* data pair: 4 um / 0.15 um, the shortest L for gm/C; the width sets the
* offset (sigma ~ 8 mV a pair) against input capacitance (<= 12 fF a side)
xmdp xp inp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmdn xn inn s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* threshold pair: base width 2 um (G ~ 0.5 at m = 1) keeps its mismatch share
* and the drain capacitance small; m = 2 in the error slicer doubles the step
xmtp xn tp s vss sky130_fd_pr__nfet_01v8 w={2*m} l=0.15 nf=1 ad={0.58*m} as={0.58*m} pd={2*(2*m+0.29)} ps={2*(2*m+0.29)}
xmtn xp tn s vss sky130_fd_pr__nfet_01v8 w={2*m} l=0.15 nf=1 ad={0.58*m} as={0.58*m} pd={2*(2*m+0.29)} ps={2*(2*m+0.29)}
* clocked tail: 4 um, wide enough that s drops in ~20 ps and the pairs
* integrate at full current; its gate is most of the ck load
xmt s ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled NMOS: 1 um, regeneration once xp/xn have dropped a Vt
xmn1 outn outp xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 outp outn xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled PMOS: 1 um, restores the winning output to vdd
xmp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge PMOS: 0.6 um resets each node well within the 500 ps low phase
xpr1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpr2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpr3 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpr4 xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends strongarm
