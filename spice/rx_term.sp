* rx_term: on-die 2 x 50 ohm termination to a common-mode node, and that node's divider.
* All resistors are the kit's res_high_po at a width its generator draws (the _5p73 model; one
* contact head an end counted in the value). Values: .op at tt, 25 C, unless a corner is named.
* Legs: each 50 ohm leg is three 5.73 x 1.365 um units in parallel (149.97 ohm a unit: head
* 58.8 ohm, body 56.7 ohm/um of leff = l + 0.247 um). The widest units make the heads (+-12.5 %
* at the res corners, no temperature coefficient, against the body's +14 / -15 % and
* +0.05 %/C) a large share, which narrows the spread, and keep the heads' mismatch small;
* three units rather than four keep the poly on the pad small (0.106 fF/um2 over field: 3 fF
* a leg at the pad end). Leg at the corners: 49.99 tt, 58.09 ss_hot, 55.59 ss_cold,
* 42.42 ff_cold ohm (+16 / -15 %).
* vcm: 36 equal 5.73 x 2.67 um units (223.8 ohm each), 11 from vdd_pad and 25 to vss, set the
* CTLE's input common mode at 25/36 vdd (1.250 V at 1.80 V) as a ratio of equal units, so heads
* and body track at every corner. Thevenin 11 x 25 / 36 units = 1.71 kohm at tt and 2.00 kohm
* at ss_hot, the largest (1.90 ss_cold, 1.44 ff_cold): with the two 100 nF coupling capacitors
* (200 nF in common mode, in series with the legs' 25 ohm) the pads' common mode settles with
* tau <= 0.41 ms at every corner, five time constants within 2 ms (the training sequence waits
* that long after power-up). 223 uA from vdd_pad.
* A 5 pF kit MIM array decouples vcm (corner 1/(2 pi 1.7k 5p) = 19 MHz): three 28.8 x 28.8 um
* units (1.68 pF each), each side at most 30 um. The divider is high_po, not x-high poly:
* ngspice spends about 1.7 ms a time step on each x-high resistor (its body is a
* voltage-dependent expression), a large share of the lane's run time.
.subckt rx_term inp inn vcm vdd_pad vss
* termination legs, 3 x (5.73 x 1.365 um) each; poly over field 3 x 5.73 x 3.45 um2 a leg (the
* model counts l + 2.08 um with the heads), half of it at the pad end
* (three instances, not m=3: ngspice 45 drops the instance multiplier on these kit subcircuits
* in some decks, leaving 150 ohm a leg)
xrtp1 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=1.365
xrtp2 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=1.365
xrtp3 inp vcm vss sky130_fd_pr__res_high_po_5p73 l=1.365
xrtn1 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=1.365
xrtn2 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=1.365
xrtn3 inn vcm vss sky130_fd_pr__res_high_po_5p73 l=1.365
* divider top: 11 units from vdd_pad to vcm
xrt1 vdd_pad dt1 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt2 dt1 dt2 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt3 dt2 dt3 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt4 dt3 dt4 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt5 dt4 dt5 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt6 dt5 dt6 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt7 dt6 dt7 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt8 dt7 dt8 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt9 dt8 dt9 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt10 dt9 dt10 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrt11 dt10 vcm vss sky130_fd_pr__res_high_po_5p73 l=2.67
* divider bottom: 25 units from vcm to vss
xrb1 vcm db1 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb2 db1 db2 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb3 db2 db3 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb4 db3 db4 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb5 db4 db5 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb6 db5 db6 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb7 db6 db7 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb8 db7 db8 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb9 db8 db9 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb10 db9 db10 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb11 db10 db11 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb12 db11 db12 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb13 db12 db13 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb14 db13 db14 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb15 db14 db15 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb16 db15 db16 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb17 db16 db17 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb18 db17 db18 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb19 db18 db19 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb20 db19 db20 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb21 db20 db21 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb22 db21 db22 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb23 db22 db23 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb24 db23 db24 vss sky130_fd_pr__res_high_po_5p73 l=2.67
xrb25 db24 vss vss sky130_fd_pr__res_high_po_5p73 l=2.67
* 5 pF decoupling: three 28.8 x 28.8 um MIM units, 1.68 pF each (metal-3 bottom plate on vss)
xcdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcdec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
cwcm vcm vss 10f ; wire, 50 um from the divider to the two legs
.ends rx_term
