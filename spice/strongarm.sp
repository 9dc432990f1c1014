* strongarm: one StrongARM latch with a data pair and a threshold pair on
* shared drains (xp, xn) and one tail node (s). ck high = evaluate (decides on
* the rising edge), ck low = precharge (outp, outn, xp, xn reset to vdd).
* Polarity: v(inp)-v(inn) > G*(v(tp)-v(tn)) -> outn falls, outp stays high.
*   The threshold pair is cross-wired (tp on the inn side, tn on the inp side)
*   so it subtracts from the data input. G = 0.71..0.88 at tmul = 1 over the
*   corners (data pair at 14/19 vdd from the CTLE, threshold pair at 0.78 vdd
*   from the DAC): tmul*Wt/Wd = 0.5 raised by the threshold pair's higher gate
*   common mode. G follows the ratio of the two pairs' overdrives, so both
*   common modes are fractions of vdd; with the data input held at 1.30 V the
*   step spread 2.2..3.8 mV over the corners.
* Both outputs are active low (both first droop together to about 0.45*vdd,
* then one returns to vdd); the SR latch turns them into a held level.
.subckt strongarm inp inn tp tn ck outp outn vdd vss params: tmul=1
* data pair: 4 / 0.2 um in two fingers. L = 0.2 rather than 0.15 cuts the
* pair's share of the offset by 1.15 for 33 % more gate; 9 fF a side at most
* (<= 12 fF); at L = 0.25 the 2 mV decision took 330 ps at tt
xmdp xp inp s vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmdn xn inn s vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* threshold pair: base width 2 um (half the data pair), so its mismatch,
* referred to the input through G, adds less than the data pair's; tmul = 2
* in the error slicer doubles the step (tmul widens the devices: it is no
* instance multiplier, which ngspice and LVS read from a parameter named m); same L as the data pair so G tracks
xmtp xn tp s vss sky130_fd_pr__nfet_01v8 w={2*tmul} l=0.2 nf=1 ad={0.58*tmul} as={0.58*tmul} pd={2*(2*tmul+0.29)} ps={2*(2*tmul+0.29)}
xmtn xp tn s vss sky130_fd_pr__nfet_01v8 w={2*tmul} l=0.2 nf=1 ad={0.58*tmul} as={0.58*tmul} pd={2*(2*tmul+0.29)} ps={2*(2*tmul+0.29)}
* clocked tail: 4 um, s drops in about 20 ps so the pairs integrate at full
* current; its gate is most of the ck load (3 um changed the kickback by 2 %)
xmt s ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* cross-coupled NMOS: 2 / 0.15 um, low-Vt. Its mismatch, divided by the pairs'
* small pre-gain (about 2 at a 1.30 V input), was half of the offset at 1 um;
* L = 0.25 halved it too but slowed regeneration twofold. Low-Vt because the
* drawn pair's wiring (about 2.9 fF an output) made the regular-Vt latch take
* 352.6 ps for 2 mV at ss_cold on the extraction; low-Vt: 252.2 ps (180.7 tt,
* 236.0 ss_hot, 142.7 ff_cold), raw offset sigma 12.9 mV pooled at tt
* (15.4 mV with regular-Vt; 32 samples each)
xmn1 outn outp xp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 outp outn xn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled PMOS: 1 um, restores the winning output to vdd; it acts late,
* so its mismatch counts little
xmp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* precharge PMOS: 1.5 um. At 0.6 um the drawn pair's outputs began each
* evaluation 3..7 mV apart at ss_cold (the one that fell last lower), a
* memory that turned the 1 mV lead-in of bench capture the wrong way; 1.5 um
* resets every node within the 500 ps low phase at every corner. The
* equaliser shorts outp to outn while ck is low. Without it, at
* ss_hot the output that fell last came back 13 mV below the other (the
* precharge tail is slow and the cross-coupled pair lifts the other output
* above vdd), a memory of the last decision that turned a 2 mV input the
* wrong way after an 8 mV one of the other sign
xpr1 outn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr2 outp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr3 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpr4 xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xeq1 outp ck outn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends strongarm
