* rx_pad: the receiver's two signal pads with their ESD clamps.
* Budget (architecture.md): 200 fF a leg at the input common mode, pad plate included.
* Each leg: the kit's ESD devices from its combined models, gates tied off:
*   - to vss, sky130_fd_pr__nfet_01v8_esd (the 1.8 V ESD NMOS), gate, source and body on vss;
*   - to vdd_pad, sky130_fd_pr__esd_pfet_g5v0d10v5 (the kit's only ESD PMOS, a 5 V device),
*     gate, source and body (n-well) on vdd_pad.
*   In normal operation both are off; their drain junctions are the clamp diodes that carry an
*   undershoot to vss and an overshoot to vdd_pad. No ESD rating is claimed: the kit's BSIM4
*   models show no snapback, so a strike cannot be simulated; these are the devices and widths
*   that a rated clamp would grow from within the capacitance budget.
* Not junction diodes: with the kit's n+/p-well and p+/n-well diodes (diode_pw2nd_05v5,
* diode_pd2nw_05v5, whose IKR ngspice disables; the _esd diodes are the same models behind
* 1.1 ohm) the whole-lane transient stopped with "timestep too small" in a pad diode, at 29 ns
* with gear and at 73 ns with trapezoidal integration (doc/failures.rst L5). The MOS clamps are
* BSIM4 devices like the rest of the lane; a PRBS7 transient of 110 ns through the channel ran
* to its end in the front end at tt, ss_hot, ss_cold and ff_cold and in the whole lane at ss_hot
* and ff_cold (doc/notes/frontend.md).
* Sizes: NMOS 2 fingers of 16 um, L = 0.18 um (its model's length bin is 0.16..0.187 um; W a
* finger at least 5.4 um); PMOS 2 fingers of 15.5 um, L = 0.55 um (the finger of the kit's own
* I/O cells; its model needs at least 14.5 um a finger). The widths are what the budget leaves:
* pad plate 148 fF, strap 6 fF, termination poly 3 fF, clamps 37 fF (21.4 N + 15.9 P at tt):
* 194 fF a leg at tt, 198 fF at ss_hot (an .ac at the common mode, doc/notes/frontend.md).
* Junctions: two fingers share one drain stripe in the middle, 0.53 um long (0.265 um from each
* gate edge, the kit I/O cells' sa = sb), and two outer source stripes of 0.265 um:
*   NMOS ad = 16 x 0.53 = 8.48, pd = 2 (16 + 0.53) = 33.06; as = 2 x 16 x 0.265 = 8.48,
*   ps = 2 x 2 (16 + 0.265) = 65.06;
*   PMOS ad = 15.5 x 0.53 = 8.215, pd = 32.06; as = 8.215, ps = 63.06.
* The pad plate is an estimate of a 50 x 50 um metal-5 pad over field (about 0.04 fF/um^2 to
* substrate through the stack plus fringe), written as a wire-load style capacitance.
.subckt rx_pad padp padn inp inn vdd_pad vss
xcnp padp vss vss vss sky130_fd_pr__nfet_01v8_esd w=32 l=0.18 nf=2 ad=8.48 as=8.48 pd=33.06 ps=65.06 ; clamp to vss
xcpp padp vdd_pad vdd_pad vdd_pad sky130_fd_pr__esd_pfet_g5v0d10v5 w=31 l=0.55 nf=2 ad=8.215 as=8.215 pd=32.06 ps=63.06 ; clamp to vdd_pad
xcnn padn vss vss vss sky130_fd_pr__nfet_01v8_esd w=32 l=0.18 nf=2 ad=8.48 as=8.48 pd=33.06 ps=65.06 ; clamp to vss
xcpn padn vdd_pad vdd_pad vdd_pad sky130_fd_pr__esd_pfet_g5v0d10v5 w=31 l=0.55 nf=2 ad=8.215 as=8.215 pd=32.06 ps=63.06 ; clamp to vdd_pad
cplp padp vss 148f ; pad plate estimate, 50 x 50 um metal 5
cpln padn vss 148f ; pad plate estimate, 50 x 50 um metal 5
* strap from pad to termination: 30 um of metal 4, 3 um wide, low resistance, about 6 fF
rsp padp inp 0.2
rsn padn inn 0.2
cwp inp vss 6f ; wire, 30 um
cwn inn vss 6f ; wire, 30 um
.ends rx_pad
