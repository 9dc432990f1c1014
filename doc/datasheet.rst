nattap datasheet
================

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V +-5 %, -40 to 100 C). It has
pads, on-die termination and one CTLE stage, then a half-rate one-tap loop-unrolled DFE: four
StrongARM slicers at +-h1 and an error slicer. A deserialiser takes the bits to eight at
250 MHz, and the logic (rx_ctrl) takes them to a 16-bit word at 125 MHz and trains the lane. An
IBIS-AMI model (``model/``) comes with it.

Every figure names the run that made it and says whether it comes from the model, the
schematic or an extracted layout. Only the slicer pair is drawn; its own figures below are
extracted, and the lane still runs on its schematic (section The drawn slicer pair). A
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
ctle_c[2:0], cal_en         CTLE peaking code (7 = most), input short for calibration (from rx_ctrl)
cae, cbe, cao, cbo, ce      five 8-bit two's complement DAC codes (from rx_ctrl): even A (+h1), even
                            B (-h1), odd A, odd B, error slicer (its step 2.42..2.61 times the data
                            step over the corners)
q[7:0], err_s, clk125       deser to rx_ctrl: eight bits at 250 MHz (q0 the earliest, even-phase bits
                            on q0 q2 q4 q6), the error decision of q2's bit, 250 MHz / 2; q changes
                            1.53..1.87 ns after a clk125 edge and 2.14..2.28 ns before the next
                            (bench deser_timing, schematic, the four corners)
word[15:0], word_valid      rx_ctrl's output at 125 MHz, bit 0 the earliest
addr[4:0], wdata, we, rdata rx_ctrl's register bus (32 x 8, doc/notes/logic.md)
done, fail, tx_idle_req     training ended (fail: which state timed out, in the status register);
                            the request that the far end send nothing (offset calibration)
vdd_pad, vdd_ctle, vdd_clk, one supply a block, 1.8 V +-5 %
vdd_slc, vdd_dac, vdd_des
=========================  ===========================================================================

Common-mode start-up: rx_term's divider (1.44..2.00 kohm Thevenin over the corners) charges the
2 x 100 nF coupling capacitors with tau <= 0.41 ms. rx_ctrl's WAIT_CM holds calibration off for
262,144 cycles (2.10 ms) after reset (bench logic, case cal_held_off).

Training
--------

train_seq runs IDLE, WAIT_CM, CAL, ADAPT, CHECK, then DONE or FAIL. Each state has a time-out
register, and FAIL says which state timed out. CAL finds each slicer's 50 % point of the ones
count with the input shorted. ADAPT runs pattern-filtered sign-sign LMS of the error slicer to
L(+1,+1) and L(-1,+1), on PRBS31 from the far end. It sets h1 in data codes from the error-code
difference times the register-set ratio R; the reset R is 164, 64 times the mean of the four
corners' measured ratios. CHECK counts PRBS7 or PRBS31 errors. The lane bench trains rx_ctrl
(Verilator) on the model of its corner, then runs the transistor lane on the codes it found
(``doc/training_trace.png``: bench logic at tt, RTL on the model).

Block figures (schematic)
-------------------------

From the block notes in ``doc/notes/`` (each names its deck; all schematic, ngspice 45 with
the sign-off tool's model header for the corner). Thresholds, steps, decision-time fits and the
clock path come from bench ``model`` (the committed tables ``model/params/CORNER.json``,
``make params`` of 2026-12-21, after the slicer pair's ck wire load left its schematic; the
clock path from those tables).

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
CTLE peaking at 1 GHz, code 7, dB      10.96      11.49      12.11      9.79
CTLE DC gain, dB                       -2.97      -2.93      -2.66      -3.02
CTLE bandwidth, GHz                    6.36       4.82       5.62       8.60
CTLE output common mode, V             1.326      1.257      1.257      1.396
CTLE supply current, mA                2.08       1.70       1.81       2.56
CTLE input noise at code 7, nV/rtHz    4.20       4.70       3.44       4.05
data threshold, mean step, mV          3.96       3.46       3.97       4.60
data threshold range, mV               +-505      +-441      +-506      +-586
error threshold, mean step, mV         7.19       6.53       6.51       7.72
decision time at 2 mV, ps              160        208        244        123
clock path ckp to ck_e, ps             135.9      166.3      165.8      115.4
ck_e duty cycle, %                     50.47      50.88      50.03      50.08
rank-1 window before / after ck_d, ps  179/175    190/128    105/107    118/251
deser power, mW                        0.695      0.642      0.611      0.759
clkbuf power, mW                       0.97       0.88       0.84       1.06
=====================================  =========  =========  =========  =========

Sources: CTLE, bench ``ctle`` and doc/notes/ctle.md; thresholds, noise and clock path, bench
``model``; decision time, bench ``slicer_dyn`` (doc/notes/slicer.md); rank-1 windows, bench
``capture`` in the CI run of commit c5705d6; deser and clkbuf power, benches ``deser_timing``
and ``clkbuf_timing`` (doc/notes/deser.md, doc/notes/clkbuf.md). Raw slicer offset at tt, 32
mismatch samples: 15.8 mV sigma (data), 22.2 mV (error) (doc/notes/slicer.md).

Lane figures (schematic, sign-off runs)
---------------------------------------

Bench ``lane`` (``python3 -m nattap.lane``), run at each corner by ``signoff run
signoff/nattap.toml`` in the CI run of commit c5705d6. The bench transmitter sends PRBS7
(1.0 Vppd, 80 ps edges, the FIR the budget chose) through the 16 dB channel and 100 nF coupling
into the whole transistor lane, on the codes rx_ctrl trained on the model. 128 bits are compared.
There is no device noise in the transient, so no error rate is claimed from it.

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
bit errors / bits compared             0 / 128    0 / 128    0 / 128    0 / 128
eye height at the slicer input, mV     455.9      519.3      547.7      348.9
eye width, UI                          0.927      0.879      0.894      0.923
AMI model's eye against it, height %   1.10       0.65       0.75       0.03
AMI model's eye against it, width %    0.30       0.97       0.35       0.03
CTLE code / FIR (budget)               7 / 010    7 / 010    7 / 010    7 / 010
data codes / error code (logic)        +-2 / 28   +-4 / 38   -+1 / 32   +-4 / 19
h0 / h1 at y, mV                       257 / 8.4  308 / 14.1 318 / 0.2  202 / 14.3
h1 applied by the trained codes, mV    6.6        12.1       -3.2       14.8
budget's vertical margin, mV (model)   139        165        178        88
DFE check mismatches (all three)       0          0          1          0
energy, pJ/bit                         3.56       2.97       2.97       4.36
=====================================  =========  =========  =========  =========

Energy at tt by block (pJ/bit; the CI run of 3812942, total 3.58): CTLE 1.87, clock buffer 0.48, slicers 0.38, deserialiser 0.32,
DACs 0.24, pads and termination divider 0.20, bias 0.09. Channel loss (bench ``channel``, the
channel's own model): 16.00 dB at 1 GHz.

The budget's error-rate estimate at the chosen codes is below 1e-4000 at every corner. That is
a model estimate, with the CTLE's noise from .noise (0.71..0.91 mV rms at y), RJ sigma
0.01 UI, DJ 0.02 UI plus the even-odd spacing error, and each corner's measured residual offset
(bench offset: 17.1 / 15.6 / 14.8 / 17.9 mV, model/params/offset_residual.json). ``doc/bathtub_tt.png`` and ``doc/bathtub_ss_hot.png`` show its bathtub
on the committed tables.

The DFE at work (bench dfe, schematic)
--------------------------------------

On this channel the CTLE at code 7 leaves little h1, so the lane's DFE corrects only a few mV.
Bench ``dfe`` holds both slicer pairs, clkbuf and deser on a seeded PRBS7 through a pulse with
h1 = 0.50 h0, whose eye is closed without the DFE. It gives 0 errors in 128 bits at each corner,
with a DFE eye of 94.5..97.7 mV against -74.0..-76.5 mV without it, and 12 bits that a slicer at
zero would decide wrong. With the decision-mux select inverted (a deliberate fault) it gives
24..25 errors (doc/notes/dfe.md).

Plan revision 6 (branch drawn-pair-lane, extracted; not merged)
----------------------------------------------------------------

The slicer pair with its cross-coupled NMOS in low-Vt and a NOR SR latch sized for the drawn
wiring, slicer_err with the pair's extracted wire loads, ck_d re-centred. Figures from
``signoff sim signoff/slicer_pair.toml pair_dyn --corner C`` (the extraction) and ``signoff sim
signoff/nattap.toml BENCH --corner C`` on that branch (the lane with slicer_pair's extraction,
the other blocks schematic):

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
2 mV decision, ps (row <= 300)         200.2      257.8      269.5      159.0
ck to q at +-50 mV, slowest, ps        291.4      387.2      377.4      235.6
rank-1 window before / after ck_d, ps  176/218    207/140    voided     121/289
lane bit errors / bits compared        0 / 128    0 / 128    0 / 128    0 / 128
lane eye height at y, mV               453.9      513.0      543.4      347.8
lane eye width, UI                     0.926      0.880      0.895      0.922
=====================================  =========  =========  =========  =========

The lane runs read revision 5's committed tables (revision 6's could not be made at ss_cold).
With every extracted capacitance x1.19 (the kit's cap-high corner; the extraction is Magic's
typical) the 2 mV decision takes 268.8 ps at ss_hot and 281.0 ps at ss_cold. Drawn area
532.06 um2. On the schematic (bench slicer_dyn): kickback at +-50 mV 6.11 / 4.97 / 5.93 / 7.28 mV
(budget 5), 176.2 fJ a decision at tt (budget 150), input 7.54 fF in evaluation; raw offset sigma
12.9 mV pooled at tt over 32 samples (budget 15; the NOR latch's first sizes). Not merged
because bench capture voids its run at ss_cold and bench model stops there (the outputs start
each decision 3..7 mV apart, the 0.6 um precharge), and h1_top reads 0.8454 at ss_hot (the
extraction lowers the threshold gain by about 13 %); doc/failures.rst P18..P31.

Model kit
---------

``make -C model`` builds ``build/model/librx_ami.so`` with ``nattap_rx.ami``, ``nattap_rx.ibs``
and ``params/CORNER.json``. The .ibs holds the pad and the termination (C_comp and the
termination's clamp tables, typ / min / max from tt / ss_hot / ff_cold); the AMI model starts at
the CTLE. Bench ``model`` checks the shipped .ibs against a fresh .ac and .op at every corner,
and its fresh table against the committed one (worst drift 0 % in the CI run above).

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
vdd/2 for 2 mV of either sign, worst of both slicers (locked row: at most 300 ps, extracted;
``signoff sim signoff/slicer_pair.toml pair_dyn --schematic`` and the fourth cut's sign-off run):

==========================================  ======  ======  =======  =======
Figure                                      tt      ss_hot  ss_cold  ff_cold
==========================================  ======  ======  =======  =======
schematic (no wiring), ps                   158.2   206.0   240.6    121.2
fourth cut, extracted, ps                   217.9   282.6   352.6    168.5
==========================================  ======  ======  =======  =======

The extracted pair misses the row at ss_cold (pending): its devices are sized for the
schematic's loads, and 2.9 fF of wiring on each StrongARM output (0.57 fF between the two)
slows the latch there. Four cuts are recorded in doc/failures.rst (P5..P15): the systematic
offset went -12, -4.5, +1.0..+1.5, +0.2 mV at tt, the output wiring 6.7, 6.7, 5.8, 2.9 fF.
On the second cut's extraction the lane failed at ss_cold (16 errors in 128 bits, P7), so the
lane's rows stay on the schematic until the pair meets its row.

Area
----

Only the slicer pair is drawn. Its area is the sign-off run's figure (``signoff run
signoff/slicer_pair.toml``, fourth cut, slicer_pair.area_um2): 509.04 um2. Every
other block's area is an estimate from its schematic (``python3 -m nattap.area --drawn-um2
509.04``): each MOS device's footprint W x (L + 0.58 um) summed and scaled by the drawn pair's own
ratio of drawn area to that footprint (8.77: its guard rings, dummies, routing and spacing),
each high-poly resistor (W + 0.6) x (l + 2.3) um times 1.3, each MIM capacitor (w + 0.6) x
(l + 0.6) um times 1.2. The pads are not counted.

==============  ============  ====  ==============  ==========
Block           um2 each      in    lane, um2       how
==============  ============  ====  ==============  ==========
rx_pad          1,041         1     1,041           estimate
rx_term         4,765         1     4,765           estimate
ctle            7,521         1     7,521           estimate
thdac           36,066        5     180,330         estimate
slicer_pair     509           2     1,018           drawn
slicer_err      282           1     282             estimate
clkbuf          337           1     337             estimate
deser           2,456         1     2,456           estimate
lane                                197,751         estimate
==============  ============  ====  ==============  ==========

The five threshold DACs are 91 % of it: their 1.41 x 237 um poly units, sized against resistor
mismatch (doc/notes/slicer.md). The logic (rx_ctrl, sky130hd) waits for its flow.
