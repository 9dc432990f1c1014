* rx_pad: the receiver's two signal pads with their ESD clamps.
* Budget (architecture.md): 200 fF per leg at the input common mode, pad plate included.
* Each leg: one n+/p-well diode to vss and one p+/n-well diode to vdd_pad (kit diodes), and the
* plate of the pad itself, an estimate of a 50 x 50 um metal-5 pad over field (about 0.04 fF/um^2
* to substrate through the stack plus fringe) written as a wire-load style capacitance.
* Diode sizes: 40 um^2 each, the most the 200 fF budget leaves beside the plate; at vcm = 1.2 V the
* n-diode gives about 36 fF and the p-diode about 30 fF (an .ac at the common mode, tt).
.subckt rx_pad padp padn inp inn vdd_pad vss
* the pad nodes are the package side; inp/inn continue to the termination over a 30 um strap
xdnp vss padp sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26   ; clamp to vss, 40 um^2
xdpp padp vdd_pad sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=26 ; clamp to vdd_pad, 40 um^2
xdnn vss padn sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=26
xdpn padn vdd_pad sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=26
cplp padp vss 136f ; pad plate estimate, 50 x 50 um metal 5
cpln padn vss 136f ; pad plate estimate, 50 x 50 um metal 5
* strap from pad to termination: 30 um of metal 4, 3 um wide, low resistance, about 6 fF
rsp padp inp 0.2
rsn padn inn 0.2
cwp inp vss 6f ; wire, 30 um
cwn inn vss 6f ; wire, 30 um
.ends rx_pad
