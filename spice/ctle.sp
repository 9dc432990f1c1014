* ctle: one source-degenerated CTLE stage of nattap (SKY130, vdd_ctle = 1.8 V +-5 %).
*
* Signal path: NMOS pair M1/M2 with split tails MTA/MTB, poly loads RL (3 x 1.579 kohm units in
* parallel, 526 ohm), degeneration Rs between the sources (1.174 kohm) in parallel
* with three binary-weighted MIM pairs switched in by code[2:0] (code 7 = all on = lowest
* zero = most peaking; code 0 = parasitics only = least peaking).
*
* Bias: the tails do not take a fixed copy of ibias. A fixed current into a poly load cannot
* hold the output common mode in 1.25..1.40 V: vdd moves 0.18 V and the load moves -18..+18 %
* over the corners. So ibias biases a small error amplifier (MEA1/MEA2) that sets the tail
* gate ng so that a 1:9 replica half circuit (MRI, MRT, Rrep = 9 RL) sits at
* vref = 14/19 vdd (1.326 V at 1.8 V). The tails are then copies of the replica (9 equal
* fingers each), and the outputs sit at vref less the replica's matching error.
* The replica's input device sees the input common mode vicm, sensed by two 27.4 kohm poly
* resistors, so its drain-source voltages match the tails' and the pair's.
*
* Input common mode, from rx_term: 25/36 vdd (1.25 V at 1.8 V).
* cal_en high: the transmission gate MTN/MTP shorts inp to inn.
*
* Units: um.  Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58 nf (each finger its own
* stripes: an upper bound).  Wire loads: 0.2 fF/um on metal 1-2, length in the comment.
* Resistors: the kit's res_high_po at widths its generator draws (the _1p41, _0p69 and _0p35
* models), each length chosen so that the value, one contact head an end counted, is the one
* named (.op at tt). Capacitors: cap_mim_m3_1, no side above 30 um. Every unit is its own
* instance (ngspice 45 drops an instance multiplier m on the kit's subcircuits in some decks).

.subckt ctle inp inn outp outn code0 code1 code2 cal_en ibias vdd_ctle vss

* ---------------------------------------------------------------- bias and replica loop
* ibias diode: 100 uA at Vov ~0.18 V; L = 0.5 for matching and output resistance
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* error amplifier tail: 1:2 of ibias, 50 uA
XMB1 tea ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* error amplifier pair: vref on the diode side, vrep on the output side (vrep up -> eo down)
* w/l = 8/0.5: 25 uA each near moderate inversion; L = 0.5 keeps its offset (and so the
* output common mode error) to a few mV
XMEA1 pa vref tea vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMEA2 eo vrep tea vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* PMOS mirror load, LVT: a regular 01v8 PMOS needs Vsg ~1.25 V here and put the error pair
* in triode (18 mV output common mode error); 4/0.5 LVT rests near vdd - 0.75 V
XMPA pa pa vdd_ctle vdd_ctle sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB eo pa vdd_ctle vdd_ctle sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the loop at eo: loop gain 37..41 dB crosses 0 dB at 45..95 MHz, well
* under the pole at ng (~1 kohm x 0.8 pF of tail gates); to vdd so that Mpo's gate-source
* voltage holds through supply steps. 2 pF = four 15.8 x 15.8 um MIM units (0.509 pF each,
* the vref decoupling's unit; at most 30 um a side)
XCC1 eo vdd_ctle sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC2 eo vdd_ctle sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC3 eo vdd_ctle sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCC4 eo vdd_ctle sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
cw_eo eo vss 6f ; wire, 30 um (across the 2 pF cap to Mpo)
* level shift: eo drives Mpo, whose current sets ng across the diode MND (so that ng needs
* no swing from the error amplifier). Mpo 16/0.5 (LVT: eo stays ~0.75 V below vdd, where
* the error pair keeps Vds > 0.3 V at ss_cold) carries ~100 uA at the density of MPA/MPB
XMPO ng eo vdd_ctle vdd_ctle sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* diode at ng: one tail unit (10/0.5), ~1 kohm at ng: with ~0.8 pF of tail gates the pole
* at ng sits near 200 MHz (a half unit gave 52 deg of phase margin at ss_cold, this 65)
XMND ng ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_ng ng vss 12f ; wire, 60 um
* replica half circuit at 1/9: one tail unit, one pair finger, Rrep = 3 RL units in series
XMRT rt ng vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMRI vrep vicm rt vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XRR1 vdd_ctle vr1 vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRR2 vr1 vr2 vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRR3 vr2 vrep vss sky130_fd_pr__res_high_po_1p41 l=5.655
cw_vrep vrep vss 8f ; wire, 40 um
* input common-mode sense for the replica gate: 2 x 27.4 kohm (0.35 x 26.57 um high_po) load
* the 100 ohm termination by 0.2 %; 0.2 pF filters the signal's common mode out of the loop.
* The narrowest width puts the least poly on the inputs (about 0.5 fF an end)
XRCP inp vicm vss sky130_fd_pr__res_high_po_0p35 l=26.57
XRCN inn vicm vss sky130_fd_pr__res_high_po_0p35 l=26.57
XCIC vicm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* vref = 14/19 vdd from 19 equal units (0.69 x 7.46 um, 4.04 kohm each at tt: 76.7 kohm,
* 23 uA); a ratio of equal units, so heads and body track at every corner
XRD1 vdd_ctle rd1 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD4 rd3 rd4 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD5 rd4 vref vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD6 vref rd6 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD7 rd6 rd7 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD8 rd7 rd8 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD9 rd8 rd9 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD10 rd9 rd10 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD11 rd10 rd11 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD12 rd11 rd12 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD13 rd12 rd13 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD14 rd13 rd14 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD15 rd14 rd15 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD16 rd15 rd16 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD17 rd16 rd17 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD18 rd17 rd18 vss sky130_fd_pr__res_high_po_0p69 l=7.46
XRD19 rd18 vss vss sky130_fd_pr__res_high_po_0p69 l=7.46
* vref decoupling, 0.5 pF
XCVR vref vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* ---------------------------------------------------------------- signal path
* input pair: 9 fingers of 4.5/0.15 (the replica has one); ~0.9 mA each at tt,
* gm ~10 mS so that gm RL ~5 gives the high-frequency gain that peaking needs. LVT: the
* sources sit at ~0.49 V (0.37 V at ss_cold), so the falling side's tail stays saturated
* at 0.6 Vppd out (a regular-Vt pair left 0.28 V and expanded the DC transfer 0.3 dB)
XM1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt w=40.5 l=0.15 nf=9 ad=11.745 as=11.745 pd=86.22 ps=86.22
XM2 outp inn sb vss sky130_fd_pr__nfet_01v8_lvt w=40.5 l=0.15 nf=9 ad=11.745 as=11.745 pd=86.22 ps=86.22
* split tails: 9 units of 10/0.5 each (the replica has one); L = 0.5 for output resistance
XMTA sa ng vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=9 ad=26.1 as=26.1 pd=185.22 ps=185.22
XMTB sb ng vss vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=9 ad=26.1 as=26.1 pd=185.22 ps=185.22
* loads: 3 units of 1.41 x 5.655 um high_po (1.579 kohm each at tt) in parallel per side
* (526 ohm); the replica has 3 in series (9 x RL); drop ~0.47 V at tt. 1.41 um rather than
* 2.85: a quarter of the poly area on the outputs (1.2 fF a unit against 4.4 fF), mismatch
* about 1 % a unit (body and heads), trimmed with the slicers' offsets
XRLP1 vdd_ctle outp vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRLP2 vdd_ctle outp vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRLP3 vdd_ctle outp vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRLN1 vdd_ctle outn vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRLN2 vdd_ctle outn vss sky130_fd_pr__res_high_po_1p41 l=5.655
XRLN3 vdd_ctle outn vss sky130_fd_pr__res_high_po_1p41 l=5.655
cw_outp outp vss 6f ; wire, 30 um (pair drains to the block edge)
cw_outn outn vss 6f ; wire, 30 um
cw_inp inp vss 6f ; wire, 30 um (pin to the pair gates and the shorting gate)
cw_inn inn vss 6f ; wire, 30 um
* degeneration: Rs sets DC gain gm RL / (1 + gm Rs / 2) ~ -3 dB at tt; 1.41 x 3.895 um,
* 1.174 kohm at tt
XRS sa sb vss sky130_fd_pr__res_high_po_1p41 l=3.895
cw_sa sa vss 8f ; wire, 40 um (sources to the capacitor bank)
cw_sb sb vss 8f ; wire, 40 um
* the MIM model has no plate parasitic: metal3 bottom plates (c1, on sa/sb) at 12.4 aF/um2,
* 700 um2 a side
cbp_sa sa vss 8.7f
cbp_sb sb vss 8.7f
* switched degeneration capacitors (top plate c0 at the switch, bottom plate c1 at the
* source): each bit is C - switch - C between the sources, so the switch sits at a node
* with no DC path but its junctions (so at vss: Vgs = vdd when on) and, for differential
* signals, at the virtual ground between the two plates.
* series C per bit: code0 ~0.1 pF, code1 ~0.2 pF, code2 ~0.4 pF (zero at ~0.19 GHz at
* code 7). Switch widths scale with C so Ron C stays ~15 ps.
XC0A x0a sa sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XS0 x0a code0 x0b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0B x0b sb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1A x1a sa sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XS1 x1a code1 x1b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XC1B x1b sb sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
XC2A x2a sa sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XS2 x2a code2 x2b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XC2B x2b sb sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- calibration short
* cal_b: minimum inverter
XMI1 cal_b cal_en vdd_ctle vdd_ctle sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 cal_b cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* transmission gate at the 1.25 V input common mode: both devices see only ~0.55 V of
* overdrive plus body effect there (regular-Vt 2/0.15 and 4/0.15 gave 1.8 kohm at tt), so
* both are LVT: NMOS 10/0.15, PMOS 20/0.35 (LVT PMOS minimum L): 330..450 ohm on. A PMOS of
* 40 um halves that but adds ~10 fF a leg to an input already near the pad's budget (S11).
XMTN inp cal_en inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMTP inp cal_b inn vdd_ctle sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
.ends ctle
