nattap datasheet
================

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V +-5 %, -40 to 100 C): pads,
on-die termination, one CTLE stage, a half-rate one-tap loop-unrolled DFE of four StrongARM
slicers at +-h1 and an error slicer, and a deserialiser to eight bits at 250 MHz (the last 8:16
step, in the logic, is not built yet).

Every figure names the run that made it and says whether it comes from the model, the schematic
or an extracted layout. No layout exists yet, so no figure here is extracted; the model is not
built yet. A transient shows no device noise: error counts give the bits simulated and prove no
low error rate.

Interfaces
----------

=========================  ===========================================================================
Port                        Definition
=========================  ===========================================================================
padp, padn                  100 nF AC coupled from the channel; 2 x 50 ohm to vcm = 25/36 vdd_pad
ckp, ckn                    1 GHz complementary CMOS clocks (40 ps edges, 50 ohm source)
ibias                       100 uA into the CTLE's diode NMOS
ctle_c[2:0], cal_en         CTLE peaking code (7 = most), input short for calibration
cae, cbe, cao, cbo, ce      five 8-bit two's complement DAC codes: even A (+h1), even B (-h1), odd A,
                            odd B, error slicer (m = 2, step about 2.1..2.4 times the data step)
q[7:0]                      eight bits at 250 MHz; q0 the earliest, even-phase bits on q0 q2 q4 q6
err_s                       error decision of the bit on q2, same word
clk125                      250 MHz / 2, toggling on the internal 250 MHz falling edge: q changes
                            1.5..1.9 ns after a clk125 edge and 2.1..2.3 ns before the next
vdd_pad, vdd_ctle, vdd_clk, one supply a block, 1.8 V +-5 %
vdd_slc, vdd_dac, vdd_des
=========================  ===========================================================================

Common-mode start-up: rx_term's divider (about 2 kohm Thevenin) charges the 2 x 100 nF
coupling capacitors with tau = 0.4 ms; the training sequence must wait 2 ms before CAL.

Block figures (schematic, development runs)
-------------------------------------------

From the block notes in ``doc/notes/`` (each names its deck; all schematic, ngspice 45 with
the sign-off tool's model header for the corner).

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
CTLE peaking at 1 GHz, code 7, dB      10.76      11.25      11.87      9.60
CTLE DC gain, dB                       -2.97      -2.93      -2.66      -3.01
CTLE bandwidth, GHz                    5.39       4.04       4.76       7.35
CTLE output common mode, V             1.326      1.257      1.257      1.396
CTLE supply current, mA                2.08       1.70       1.81       2.57
data threshold step, mV                3.16       2.71       3.13       3.57
data threshold range, mV               +-403      +-345      +-399      +-455
error threshold step, mV               7.36       6.73       6.88       7.73
decision time at 2 mV, ps              160        208        244        123
slicer energy a decision, fJ           149        140        129        157
clock path ckp to ck_e, ps             133        164        163        113
ck_e duty cycle, %                     50.41      50.82      49.94      50.04
rank-1 setup / hold margin, ps         155/180    229/109    123/115    118/244
deser power, mW                        0.585      0.541      0.513      0.638
clkbuf power, mW                       0.99       0.89       0.86       1.09
=====================================  =========  =========  =========  =========

Raw slicer offset at tt, 32 mismatch samples: 15.8 mV sigma (data), 22.2 mV (error).

Lane figures (schematic, sign-off runs)
---------------------------------------

Bench ``lane`` (``python3 -m nattap.lane``), run by ``signoff run signoff/nattap.toml`` in CI at
each corner: PRBS7 from the bench transmitter (1.0 Vppd, 80 ps edges, FIR on the 2 % grid)
through the 16 dB channel, 100 nF coupling and the whole transistor lane; 121 ns simulated, 136
bits compared. No device noise in transient: no error rate is claimed.

=====================================  =========  =========  =========  =========
Figure                                 tt         ss_hot     ss_cold    ff_cold
=====================================  =========  =========  =========  =========
bit errors / bits compared             0 / 136    0 / 136    0 / 136    0 / 136
eye height at the slicer input, mV     458.5      460.8      465.3      349.4
eye width, UI                          0.927      0.925      0.932      0.924
CTLE code chosen                       7          5          5          7
h0 / h1, mV                            261 / 6.9  263 / 12.5 263 / 0.1  207 / 14.2
clock path ckp to ck_e, ps             139        170        171        119
phase error, UI                        -0.000     -0.027     +0.013     +0.003
pad baseline, mV                       1.3        1.4        1.3        1.1
energy, pJ/bit                         3.42       2.84       2.86       4.17
=====================================  =========  =========  =========  =========

Energy at tt by block (pJ/bit): CTLE 1.87, clock buffer 0.50, slicers 0.37, deserialiser
0.27, pads and termination divider 0.17, DACs 0.15, bias 0.09. CTLE peaking in the sign-off
bench ``ctle`` (code 7, loaded by its five slicers): 11.68 dB at ss_hot, 12.28 dB at ss_cold.
Channel loss (bench ``channel``, bench model): 16.00 dB at 1 GHz, delay 9.61 ns.

The first-cut settings (``nattap/firstcut.py``) keep the main cursor within h0max = 264 mV,
so at the slow corners the bench chose code 5 over 7. h1 is small at every corner: the CTLE's
peaking leaves little first post-cursor on this channel.


Area
----

Not reported yet: only the slicer pair is to be drawn, and it is not drawn yet.
