* rx_term: on-die 2 x 50 ohm termination to a common-mode node, and that node's divider.
* Each 50 ohm leg is four kit high-resistance poly units in parallel, w = 4 um, l = 1.2 um:
* 200 ohm a unit at tt with both poly heads counted (head about 83 ohm at w = 4, body about
* 81 ohm/um), so 50.0 ohm a leg at tt; the kit's res corners move it about +-15 %.
* vcm: a kit high_po poly divider from vdd_pad sets the CTLE's input common mode at 25/36 vdd
* (1.25 V at 1.8 V, the CTLE's choice). Its Thevenin resistance is about 2 kohm (2.84 k over
* 6.65 k at tt, 190 uA from vdd_pad): with the two 100 nF coupling
* capacitors (200 nF in common mode) the pads' common mode settles with tau = 0.4 ms, 2 ms to
* five time constants (the training sequence must wait that long after power-up).
* A 5 pF kit MIM decouples vcm (corner 1/(2 pi 2k 5p) = 16 MHz). The divider is high_po, not
* x-high poly: ngspice spends about 1.7 ms a time step on each x-high resistor (its body is a
* voltage-dependent expression), a large share of the lane's run time.
.subckt rx_term inp inn vcm vdd_pad vss
xrtp inp vcm vss sky130_fd_pr__res_high_po w=4 l=1.2 m=4   ; 50 ohm leg, heads counted
xrtn inn vcm vss sky130_fd_pr__res_high_po w=4 l=1.2 m=4   ; 50 ohm leg, heads counted
xrtop vdd_pad vcm vss sky130_fd_pr__res_high_po w=0.35 l=1.89 m=1 ; divider top, about 2.84 kohm
xrbot vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=5.55 m=1     ; divider bottom, about 6.65 kohm
xcdec vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=1          ; 5 pF decoupling
cwcm vcm vss 10f ; wire, 50 um from the divider to the two legs
.ends rx_term
