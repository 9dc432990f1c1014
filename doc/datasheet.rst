nattap datasheet
================

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V +-5 %, -40 to 100 C). It has
pads, on-die termination and one CTLE stage, then a half-rate one-tap loop-unrolled DFE: four
StrongARM slicers at +-h1 and an error slicer. A deserialiser takes the bits to eight at
250 MHz, and the logic (rx_ctrl) takes them to a 16-bit word at 125 MHz and trains the lane. An
IBIS-AMI model (``model/``) comes with it.

Every figure names the run that made it and says whether it comes from the model, the
schematic or an extracted layout. Only the slicer pair is drawn: every bench that holds it,
the lane's included, simulates its extraction, and the other blocks are schematics (section The
drawn slicer pair). A
transient shows no device noise: error counts give the bits simulated and prove no low error
rate. An error rate from the model is an estimate under its stated noise and jitter.

Interfaces
----------

=========================  ===========================================================================
Port                        Definition
=========================  ===========================================================================
padp, padn                  100 nF AC coupled from the channel; 2 x 50 ohm to vcm = 25/36 vdd_pad
ckp, ckn                    1 GHz complementary CMOS clocks (40 ps edges, 50 ohm source)
ibias                       100 uA into the CTLE's diode NMOS
ctle_c[2:0], cal_en         CTLE peaking code (7 = most), the calibration gate across the input
                            (from rx_ctrl)
cae, cbe, cao, cbo, ce      five 8-bit two's complement DAC codes (from rx_ctrl): even A (+h1), even
                            B (-h1), odd A, odd B, error slicer (its step 2.64..3.03 times the data
                            step over the corners: the committed tables' step_ratio, codes -64..63)
q[7:0], err_s, clk125       deser to rx_ctrl: eight bits at 250 MHz (q0 the earliest, even-phase bits
                            on q0 q2 q4 q6), the error decision of q2's bit, 250 MHz / 2; q changes
                            1.53..1.87 ns after a clk125 edge and 2.14..2.28 ns before the next
                            (bench deser_timing, schematic, the four corners)
word[15:0], word_valid      rx_ctrl's output at 125 MHz, bit 0 the earliest
addr[4:0], wdata, we, rdata rx_ctrl's register bus (32 x 8, doc/notes/logic.md)
done, fail, tx_idle_req     training ended (fail: which state timed out, in the status register);
                            the request that the far end send nothing (offset calibration): the
                            far end must send nothing while it is high
vdd_pad, vdd_ctle, vdd_clk, one supply a block, 1.8 V +-5 %
vdd_slc, vdd_dac, vdd_des
=========================  ===========================================================================

Common-mode start-up: rx_term's divider (1.44..2.00 kohm Thevenin over the corners) charges the
2 x 100 nF coupling capacitors with tau <= 0.41 ms. rx_ctrl's WAIT_CM holds calibration off for
262,144 cycles (2.10 ms) after reset (bench logic, case cal_held_off).

Training
--------

train_seq runs IDLE, WAIT_CM, CAL, ADAPT, CHECK, then DONE or FAIL. Each state has a time-out
register, and FAIL says which state timed out. CAL finds each slicer's 50 % point of the ones count
with cal_en high and the far end sending nothing. The far end must honour tx_idle_req: cal_en's
gate leaves most of a driven signal at the CTLE's input (doc/notes/ctle.md), and trims found while
the far end sends are wrong, although training can still end in DONE. ADAPT runs pattern-filtered
sign-sign LMS of the error slicer to L(+1,+1) and L(-1,+1), on PRBS31 from the far end. It sets h1
in data codes from the error-code difference times the register-set ratio R; the reset R is 183, 64
times the mean of the four corners' measured ratios. CHECK counts PRBS7 or PRBS31 errors. The lane
bench trains rx_ctrl (Verilator) on the model of its corner, then runs the transistor lane on the
codes it found (``doc/training_trace.png``: bench logic at tt, RTL on the model).

Block figures
-------------

The CTLE rows come from the block notes in ``doc/notes/`` (each names its deck; schematic,
ngspice 45 with the sign-off tool's model header for the corner). Thresholds, steps and the
clock path come from bench ``model`` (the committed tables ``model/params/CORNER.json``,
``make params`` of 2026-12-21 on plan revision 7: the slicer pair's extraction, the other blocks
schematic; the step and range are the means over the four data slicers of (thr(127) -
thr(-128)) / 255 and half that span). The decision time is bench ``slicer_dyn`` on the pair's
extraction (``signoff sim signoff/nattap.toml slicer_dyn``, the same day).

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
CTLE peaking at 1 GHz, code 7, dB      10.96      11.49      12.11      9.79
CTLE DC gain, dB                       -2.97      -2.93      -2.66      -3.02
CTLE bandwidth, GHz                    6.36       4.82       5.62       8.60
CTLE output common mode, V             1.326      1.257      1.257      1.396
CTLE supply current, mA                2.08       1.70       1.81       2.56
CTLE input noise at code 7, nV/rtHz    4.20       4.70       3.44       4.05
data threshold, mean step, mV          3.56       2.93       3.44       4.36
data threshold range, mV               +-454      +-374      +-439      +-555
error threshold, mean step, mV         7.35       6.82       6.90       7.84
decision time at 2 mV, ps              208        271        281        165
clock path ckp to ck_e, ps             154.2      187.2      190.1      132.2
ck_e duty cycle, %                     49.83      50.28      48.86      49.39
rank-1 window before / after ck_d, ps  152/236    162/162    133/142    103/305
deser power, mW                        0.695      0.642      0.611      0.759
clkbuf power, mW                       0.97       0.88       0.84       1.06
=====================================  =========  =========  =========  =========

Sources: CTLE, bench ``ctle`` and doc/notes/ctle.md; thresholds, noise and clock path, bench
``model``; decision time, bench ``slicer_dyn``; rank-1 windows, bench ``capture`` in the
sign-off run of plan revision 7 (extracted pair); deser and clkbuf power, benches
``deser_timing`` and ``clkbuf_timing`` before plan revision 6 (doc/notes/deser.md,
doc/notes/clkbuf.md; not run again). Raw slicer offset at tt, 32 mismatch samples: 12.9 mV sigma
pooled over the data slicers, 25.8 mV for the error slicer (schematic, revision 6's cells with the
0.6 um precharge; doc/failures.rst Q9).

Lane figures (extracted slicer pair, sign-off runs)
---------------------------------------------------

Bench ``lane`` (``python3 -m nattap.lane``), run at each corner by ``signoff run
signoff/nattap.toml`` in the CI run of commit 79d703a (``.ci/run`` on a clean clone, empty HOME,
2026-12-22; plan revision 8). The lane holds the slicer pair's extraction and every other block's
schematic. The bench transmitter sends PRBS7 (1.0 Vppd, 80 ps edges, the FIR the budget chose)
through the 16 dB channel and 100 nF coupling into the whole transistor lane, on the codes rx_ctrl
trained on the model, its clock placed so that the slicers take y (their clock's crossing plus
the aperture) at the budget's instant. 128 bits are compared. There is no device noise in the
transient, so no error rate is claimed from it.

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
bit errors / bits compared             0 / 128    0 / 128    0 / 128    0 / 128
eye height at the slicer input, mV     449.4      484.4      510.0      356.9
eye width, UI                          0.927      0.881      0.894      0.921
AMI model's eye against it, height %   1.54       6.85       6.53       2.21
AMI model's eye against it, width %    0.28       0.64       0.37       0.14
CTLE code / FIR (budget)               7 / 010    7 / 010    7 / 010    7 / 010
data codes A / B (logic)               +2 / -4    +4 / -6    0 / -1     +3 / -5
error code (logic)                     27         37         31         19
h0 / h1 at y, mV                       243 / 11.2 292 / 15.9 298 / 2.4  193 / 15.7
h1 applied by the trained codes, mV    9.3        12.8       1.4        14.6
budget's vertical margin, mV (model)   135        160        170        90
aperture (even), ps                    45.0       65.4       67.0       32.1
DFE check mismatches (all three)       0          0          0          0
energy, pJ/bit                         3.84       3.20       3.19       4.65
=====================================  =========  =========  =========  =========

(At ss_hot the odd B code is -5.) Energy at tt by block (pJ/bit; the same run, total 3.835): CTLE
1.867, slicers 0.567, clock buffer 0.542, deserialiser 0.322, DACs 0.246, pads and termination
divider 0.201, bias 0.090. Channel loss (bench ``channel``, the channel's own model): 16.00 dB at
1 GHz.

The budget's error-rate estimate at the chosen codes is below 1e-4000 at every corner. That is
a model estimate, with the CTLE's noise from .noise (0.71..0.91 mV rms at y), RJ sigma
0.01 UI, DJ 0.02 UI plus the even-odd spacing error, and each corner's measured residual offset
(bench offset: 18.9 / 16.9 / 19.1 / 13.8 mV, model/params/offset_residual.json). ``doc/bathtub_tt.png`` and ``doc/bathtub_ss_hot.png`` show its bathtub
on the committed tables of 79d703a (``make plots``, model), ``doc/bathtub20_ff_cold.png`` the 20 dB
channel's at its least margin.

The DFE at work (bench dfe, extracted slicer pair)
-------------------------------------------------

On this channel the CTLE at code 7 leaves little h1, so the lane's DFE corrects only a few mV.
Bench ``dfe`` holds both slicer pairs (extracted), clkbuf and deser on a seeded PRBS7 through a
pulse with h1 = 0.50 h0, whose eye is closed without the DFE. In the sign-off run above it gives
0 errors in 128 bits at each corner, with a DFE eye of 95.3 / 99.4 / 99.5 / 96.8 mV at tt /
ss_hot / ss_cold / ff_cold against -74.1 / -76.8 / -76.5 / -76.3 mV without it, and 12 bits that
a slicer at zero would decide wrong. With the decision-mux select inverted (a deliberate fault)
it gave 24..25 errors in the CI run of c5705d6 (doc/notes/dfe.md); that fault is now aimed at
bench ``deser_mux``, the muxes' truth table (8 of 16 outputs wrong).

Lane figures on the second channel (20 dB at 1 GHz; extracted slicer pair)
--------------------------------------------------------------------------

Bench ``lane20`` (``python3 -m nattap.lane --channel channel/channel_20db.sp``, plan revision 8):
the same lane, budget, training and AMI eye through the second channel model (the generator's
63.18 in backplane: 20.00 dB at 1 GHz, 12.06 ns). tt: the CI run of 79d703a; ss_hot, ss_cold and
ff_cold: ``make lane20-corners`` on the same tree (2026-12-22; every figure in
doc/notes/lane20.md). 128 bits compared a corner; no error rate is claimed from them.

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
bit errors / bits compared             0 / 128    0 / 128    0 / 128    0 / 128
eye height with the DFE, mV            305.0      367.1      384.8      187.6
eye height without the DFE, mV         287.3      324.0      350.3      158.5
eye width with the DFE, UI             0.922      0.916      0.929      0.851
share of h1's ISI the DFE removes      0.852      0.846      0.857      0.889
AMI model's eye against it, height %   0.44       6.22       6.43       0.50
AMI model's eye against it, width %    0.30       0.42       0.12       0.27
CTLE code (budget)                     7          7          7          7
FIR c(-1) c(0) c(1) (budget)           -.02 .92   -.02 .98   0 1 0      -.02 .72
                                       -.06       0                     -.26
data codes A / B (logic)               +5 / -7    +14 / -16  +11 / -12  -5 / +3
error code (logic)                     20         31         26         7
h0 / h1 at y, mV                       167 / 21.3 213 / 45.1 222 / 37.5 102 / -14.5
h1 / h0                                0.127      0.211      0.169      -0.141
h1 applied by the trained codes, mV    18.9       40.0       34.4       -14.6
budget's vertical margin, mV (model)   59.2       85.8       89.6       36.7
budget's width at 1e-12, UI (model)    0.371      0.426      0.435      0.336
DFE check mismatches (all three)       0          0          0          0
energy, pJ/bit                         3.85       3.20       3.27       4.64
=====================================  =========  =========  =========  =========

The share of h1's ISI removed compares both eyes at the slicers' sampling instant; the eye heights
are each at its best phase (the slicers' kickback, about 10..20 mV on y while they take it, lies
between; doc/failures.rst L13). Energy at tt by block on the 20 dB channel (pJ/bit; the CI run,
total 3.850): CTLE 1.868, slicers 0.555, clock buffer 0.542, deserialiser 0.319, DACs 0.275, pads
and termination divider 0.201, bias 0.090; on the 16 dB channel in the same run 3.835 in all. The
energy rows (18 pJ/bit, stretch 12) are the lane's analog power; the logic's power (section Logic
power) is not in them. At ss_hot the odd B code is -15 (the logic's trims there are -1 and 0).
At ff_cold the budget's FIR over-equalises the first post-cursor to cut the long tail: h1 is
negative and each pair's A threshold sits below its B.

Model kit
---------

``make -C model`` builds ``build/model/librx_ami.so`` with ``nattap_rx.ami``, ``nattap_rx.ibs``
and ``params/CORNER.json``. The .ibs holds the pad and the termination (C_comp and the
termination's clamp tables, typ / min / max from tt / ss_hot / ff_cold); the AMI model starts at
the CTLE. Bench ``model`` checks the shipped .ibs against a fresh .ac and .op at every corner,
and its fresh table against the committed one (worst drift 0 % in the CI run above).

The model samples each UI where the slicers take y: ckp's rising edge plus clkbuf's delay to the
slicers' clock crossing plus the StrongARM's aperture (bench model, ``make params`` of
2026-12-22 on the drawn pair's extraction; schematic clkbuf):

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
ckp to ck_e's crossing, ps             154.2      187.2      190.1      132.2
aperture, even / odd, ps               45.0/46.0  65.4/64.5  67.0/67.9  32.1/31.4
ckp to the even sampling instant, ps   199.2      252.6      257.1      164.3
=====================================  =========  =========  =========  =========

The aperture is the delay from the clock's vdd/2 crossing at the pair to the instant at which a
step of y (+-50 mV) stops being decided as its new value (resolved to 1.9 ps;
nattap/char/aperture.py).

The drawn slicer pair
---------------------

``layout/slicer_pair.tcl`` (Magic Tcl on the kit's device generators; ``make layout``,
``doc/layout_slicer_pair.png``) draws both StrongARMs and both SR latches: each StrongARM its
own mirror image (every p-side net onto its n-side twin), data and threshold fingers in
shared-drain pairs interdigitated with dummies at the ends, the two slicers mirrored about the
shared input, the clock a T on metal 4 symmetric about each StrongARM's axis, guard rings, every
port labelled. ``signoff run signoff/slicer_pair.toml`` (kind analog): DRC 0 (the kit's KLayout
deck and Magic's full rules), LVS match (68 devices, 11 ports), C extraction (104.6 fF of wiring),
and the layout fault (one drain strap left off xp) caught by LVS.

Bench ``pair_dyn`` (the pair alone as in the lane: y through the CTLE's output resistance at its
common mode, the thresholds at 0 through the DAC's top stage, ck through 50 ohm with 40 ps
edges, qa and qb into deser's rank-1 flops), ck at vdd/2 to the StrongARM's outputs apart by
vdd/2 for 2 mV of either sign, worst of both slicers (locked row: at most 300 ps, extracted).
Plan revision 7's cells: the latch's cross-coupled NMOS in low-Vt, the NOR SR latch sized for
the drawn wiring, the precharge and equaliser PMOS at 1.5 um (``signoff sim
signoff/slicer_pair.toml pair_dyn --schematic``, and ``signoff run signoff/slicer_pair.toml``,
2026-12-21):

==========================================  ======  ======  =======  =======
Figure                                      tt      ss_hot  ss_cold  ff_cold
==========================================  ======  ======  =======  =======
schematic (no wiring), ps                   156.6   206.0   204.8    122.5
extracted, ps                               205.7   268.6   277.8    163.1
extracted, every capacitance x1.19, ps              282.2   293.5
ck to q at +-50 mV, slowest, extracted, ps  296.1   393.9   381.9    238.7
==========================================  ======  ======  =======  =======

The extraction is Magic's typical capacitance; the x1.19 row scales every extracted capacitance
to the kit's cap-high corner by hand (a run's netlist edited, not a corner-scaled extraction:
pending extracted_cap_corner). The row's bench clocks the pair alone with ideal edges: on
clkbuf's own clock the 2 mV decision at ss_cold took 299.2 ps, and with slicer_err and the other
phase's pair on the same y 390.9 ps (a reviewer's cases on this extraction, review V1 and V3;
pending cross_phase_kick, pair_clock). Earlier cuts are recorded in doc/failures.rst (P5..P32):
the fourth cut with the regular-Vt latch missed the row at ss_cold (352.6 ps), and with the 0.6 um
precharge the outputs began each decision 3..7 mV apart at ss_cold (P30).

On the extraction (bench ``slicer_dyn``, ``signoff sim signoff/nattap.toml slicer_dyn``):
kickback at +-50 mV 6.04 / 5.88 / 5.97 / 6.34 mV at tt / ss_hot / ss_cold / ff_cold (plan budget
5, pending slicer_kickback), 239.1 fJ a decision at tt (plan budget 150, pending slicer_energy).
Raw offset sigma 12.9 mV pooled at tt over 32 samples was measured on the schematic with the
0.6 um precharge (doc/failures.rst Q9); it was not measured again on revision 7.

Area
----

Only the slicer pair is drawn. Its area is the sign-off run's figure (``signoff run
signoff/slicer_pair.toml``, plan revision 7, slicer_pair.area_um2): 555.09 um2. Every
other block's area is an estimate from its schematic (``python3 -m nattap.area --drawn-um2
555.09``): each MOS device's footprint W x (L + 0.58 um) summed and scaled by the drawn pair's own
ratio of drawn area to that footprint (7.06: its guard rings, dummies, routing and spacing),
each high-poly resistor (W + 0.6) x (l + 2.3) um times 1.3, each MIM capacitor (w + 0.6) x
(l + 0.6) um times 1.2. The pads are not counted.

==============  ============  ====  ==============  ==========
Block           um2 each      in    lane, um2       how
==============  ============  ====  ==============  ==========
rx_pad          838           1     838             estimate
rx_term         4,765         1     4,765           estimate
ctle            6,862         1     6,862           estimate
thdac           36,135        5     180,675         estimate
slicer_pair     555           2     1,110           drawn
slicer_err      300           1     300             estimate
clkbuf          270           1     270             estimate
deser           1,980         1     1,980           estimate
lane                                196,800         estimate
==============  ============  ====  ==============  ==========

The five threshold DACs are 91 % of it: their 1.41 x 237 um poly units, sized against resistor
mismatch (doc/notes/slicer.md). The logic (rx_ctrl, sky130hd) is routed by the kit's stock
OpenROAD flow (bench flow in the CI run of 79d703a): 59,374 um2 of cells in a die of 363 x
363 um (40 % core utilisation), 0 route violations, setup / hold slack +0.091 / +0.382 ns at
ss_100C_1v60 and +1.907 / +0.101 ns at ff_n40C_1v95 with a 5 % derate, on the flow's extracted
parasitics.

Logic power (estimate)
----------------------

The routed rx_ctrl's power at tt (sky130_fd_sc_hd__tt_025C_1v80, the flow's extracted
parasitics), with the switching activity of the logic's own harness on the model at tt (bench
flow in the CI run of 79d703a: nattap.flow_power after the flow): the harness built with SAIF
trains rx_ctrl (CTLE code 7, FIR (0, 1, 0), PRBS31) and records every RTL signal's activity;
863 of the 907 flops' outputs and the ports are annotated by name, and OpenSTA propagates the rest
through the logic.

=====================================  ==========  ==========
Window                                 in use      training
=====================================  ==========  ==========
clock tree, mW                         4.64        4.64
flops (sequential), mW                 4.91        4.81
combinational, mW                      1.07        0.78
total, mW                              10.62       10.22
per bit at 2 Gb/s, pJ                  5.31        5.11
=====================================  ==========  ==========

"In use" is 65,536 cycles of clk125 after DONE (the gearbox and prbs_chk on the lane's words, the
codes held); "training" is from the start to DONE (6.2 ms, mostly WAIT_CM and ADAPT). It is an
estimate: a gate-level power analysis with RTL activity, not a measurement. The specification's
energy rows (18 pJ/bit, stretch 12) hold the lane's transistors, clock buffers included, and do
not include the logic: with it the lane at tt comes to about 3.84 + 5.31 = 9.2 pJ/bit.
