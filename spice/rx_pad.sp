* rx_pad: the receiver's two signal pads with their ESD clamps.
* Budget (architecture.md): 200 fF per leg at the input common mode, pad plate included.
* Each leg: a grounded-gate NMOS to vss and a gate-tied PMOS to vdd_pad (their drain junctions
* are the clamp diodes, forward at an over- or undershoot; the NMOS also snaps back at a
* positive strike), and the plate of the pad itself, an estimate of a 50 x 50 um metal-5 pad
* over field (about 0.04 fF/um^2 to substrate through the stack plus fringe), written as a
* wire-load style capacitance.
* Clamps, not the kit's junction diodes: with the pw2nd/pd2nw diode models (whose IKR ngspice
* disables) the whole-lane transient stopped with "timestep too small" in a pad diode, at
* 29 ns with gear and at 73 ns with trapezoidal integration.
* Sizes: W = 60 um in 8 fingers, L = 0.5 um (a longer channel for snapback and leakage): the
* most the 200 fF budget leaves beside the plate; clamps and termination together 52 fF per
* leg at vcm = 1.25 V (an .ac at the common mode, tt).
.subckt rx_pad padp padn inp inn vdd_pad vss
xcnp padp vss vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9           ; clamp to vss
xcpp padp vdd_pad vdd_pad vdd_pad sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9 ; clamp to vdd_pad
xcnn padn vss vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9
xcpn padn vdd_pad vdd_pad vdd_pad sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=8.7 pd=62.9 ps=62.9
cplp padp vss 148f ; pad plate estimate, 50 x 50 um metal 5
cpln padn vss 148f ; pad plate estimate, 50 x 50 um metal 5
* strap from pad to termination: 30 um of metal 4, 3 um wide, low resistance, about 6 fF
rsp padp inp 0.2
rsn padn inn 0.2
cwp inp vss 6f ; wire, 30 um
cwn inn vss 6f ; wire, 30 um
.ends rx_pad
