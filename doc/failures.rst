Design failures
===============

Each design failure met while building the lane: what failed, its cause, its fix. The block
notes in ``doc/notes/`` give the figures around each. Attempts at a missed limit are recorded
here as they are made.

Lane and bench
--------------

L1. First transistor clock run: 126 CPU s for 8 ns of the lane (about 16 s a ns), eight times
    the plan's 1 CPU s a bit. Cause: about 1,000 MOSFETs and 300 poly resistors evaluated at
    every time step, with ngspice's default sparse solver. Fix: KLU (``.options klu``), 62 s;
    the pulse runs use rx_front alone with its clocks held (no clock buffer or deserialiser).
L2. rx_term's vcm divider of x-high poly: ngspice spends about 1.7 ms a time step on each
    x-high resistor (a voltage-dependent body expression). Fix: high_po poly, same ratio.
L3. rx_term was first built for 0.65 vdd (1.17 V); the CTLE's pair wanted 25/36 vdd (1.25 V):
    at the slow corners its tails neared triode (+0.15 dB gain error at 0.6 Vppd). Fix: the
    divider rebuilt for 25/36 vdd.
L4. The pulse runs read ``v(xlane.yp)``, but in rx_front the slicer input is a port, so the
    top-level node is ``yp``: the run stopped with "no vector". Fix: the pulse runs read
    ``v(yp)``; the raw reader names the vectors it has, which showed the cause at once.
L5. The first whole transistor lane stopped at 29.4 ns with "timestep too small" in a pad's
    ESD diode (the kit's n+/p-well diode model, whose IKR ngspice disables). With
    trapezoidal integration in place of gear it ran on, and stopped the same way at 73.4 ns.
    Fix: the clamps are a grounded-gate NMOS and a gate-tied PMOS (their drain junctions are
    the clamp diodes), BSIM4 devices like the rest of the lane; trapezoidal integration kept.
L6. err_s against its bit at L(+1,+1) (the error slicer at h0 + h1 = 268 mV, tt): err_s never
    went high in 17 words; the one q2 bit 15 mV above the level counted as a mismatch, and no
    bit could show which bit err_s belongs to. Cause: at L(+1,+1) the error slicer fires only
    on the few ones above the level, near the check's margin. Fix: until the logic's LMS sets
    L(+1,+1), the lane puts the error slicer at 0 mV, so err_s follows the data with about
    250 mV of margin and a one-bit slip shows on about half the words.
L7. The first measure of the pads' baseline averaged an arbitrary window of the pattern and
    read -17 mV on the behavioural lane, which is the pattern's own imbalance, not baseline.
    Fix: one whole PRBS7 period (127 UI), less the pattern's one-in-127 share
    (``nattap/words.py``, with a known-answer test).

Channel (doc/notes/channel.md)
------------------------------

C1. 50 ps cells with six skin and five dielectric branches: 175 CPU s for 120 ns (aim 20).
    Cause: the branch equations, not the lines. Fix: 125 ps cells, four plus three branches
    with placed corners: 17 s.
C2. Branches one a decade at fixed corners left the loss slope up to 9 % off the line's
    equations (0.3 dB at 1 GHz). Fix: placed corners (3 %).
C3. 125 ps cells leave a notch about 6 dB deep at 4 GHz, where the channel is already about
    45 dB down; kept, since 50 ps cells cost 2.5 times the CPU (visible in doc/channel_loss.png).

CTLE (doc/notes/ctle.md)
------------------------

T1. Fixed tail current: the output common mode cannot hold 1.25..1.40 V over vdd and poly
    corners. Fix: a replica loop sets the tails.
T2. Error amplifier with a regular PMOS mirror: the error pair went into triode, output
    common mode 18 mV off. Fix: LVT mirror (0.2 mV at tt).
T3. Regular-Vt input pair: tails in triode at ss_cold at 0.6 Vppd out (+0.31 dB expansion).
    Fix: LVT pair (+0.04 dB).
T4. Loop with 1 pF compensation: 26..33 degrees of phase margin. Fix: 2 pF, full-unit diode:
    65..72 degrees.
T5. Regular-Vt calibration transmission gate: 1.8 kohm on at tt. Fix: LVT devices, wider
    PMOS: 240..450 ohm (still leaves about 75 % of an input difference against 2 x 50 ohm:
    the far end is idle during calibration).
T6. Bench: ``.meas ... when vdb()=<other measure>`` fails under the start-up file's hsa mode.
    Fix: the bench measures in a .control block.

Slicers and threshold DAC (doc/notes/slicer.md)
-----------------------------------------------

S1. Hysteresis from the SR latch's state-dependent input load (a +10 mV input decided
    negative after a negative decision). Fix: two small inverters between each StrongARM
    output and the latch.
S2. Memory of the last decision at ss_hot (slow precharge tail). Fix: an equaliser PMOS
    across the outputs in precharge.
S3. DAC MSB carry one LSB short (driver on-resistance in the 2R legs). Fix: 4/12 um drivers.
S4. x-high poly DAC too slow to simulate (8 minutes for 132 ns of a three-DAC bench). Fix:
    high_po poly, longer resistors.
S5. DAC current 95 uA with 40 kohm units (limit 100). Fix: 80 kohm.
S6. Raw offset about 22 mV sigma with the first sizes. Fix: pairs at L = 0.2 um, latch NMOS
    2/0.15 um: 15.8 mV over 32 samples (budget 15 mV: still open, the next step, L = 0.25 um,
    costs decision time).
S7. Threshold step spread 2.21..3.8 mV over corners, range 301 mV at ss_hot (< 304.4). Fix:
    the DAC's common mode at 0.78 vdd and the bench's input at the CTLE's common mode; gain
    raised by 1.10: 2.71..3.70 mV, range +-345 mV at ss_hot.
S8. Bench faults: a single output's crossing timed the common droop, not the decision; the
    search's reach clipped the error slicer's range; a ``.option seed`` after the model
    header does not change the mismatch draws (the header's own seed wins).

Clock buffer and deserialiser (doc/notes/clkbuf.md, doc/notes/deser.md)
-----------------------------------------------------------------------

D1. Tree demultiplexer (56 flops, local clock inverters in every flop): 4 CPU s a simulated
    ns for the deserialiser alone. Fix: one rank of slot flops on four 250 MHz phases
    (35 flops, 664 devices).
D2. A global clock pair on the toggle dividers let both latches of the clk125 divider
    conduct together: clk125 ran at 250 MHz. Fix: local clock inverters in the dividers.
D3. c500 toggling on ck_d falling put the slot edges on rank 1's output changes (hold 2 ps
    at ss_hot, 14 bit errors). Fix: c500 toggles on ck_d rising.
D4. ck_d placed for the plan's SR delays (100..350 ps) left 30 ps of setup margin behind the
    real slicers (230..490 ps). Fix: a longer ck_d chain.
D5. Long-L delay stages lost their swing at the slow corners; five L = 0.42 um stages kept
    it but slowed 80 ps more from ss_cold to ss_hot than the slicers do: rank 1's hold
    margin at ss_hot was 81 ps against the 100 ps budget. Fix: capacitor-loaded minimum
    inverters (stages 2..3) then L = 0.38 um inverters (4..6): 109 ps at ss_hot, at least
    109 ps at every corner.
D6. Alternating stage kinds in the ck_d chain (long L, capacitor, long L, ...): the uneven
    rise and fall added up on one edge and ck_d's pulse vanished at ss_cold. Fix: the two
    capacitor stages adjacent, so their errors cancel.
