Plan revision 3: changes against revision 2
===========================================

Revision 2 of the plan (blocks, ports, budgets) stands except for the points below, met while
building the first transistor lane. Each change was reviewed as described in
``doc/design_review.rst``.

1. **ctle bias.** The tails are not fixed copies of ibias. ibias (100 uA into a diode NMOS)
   biases a small error amplifier that sets the tail gate so that a 1:9 replica half circuit
   (its input device at the sensed input common mode) sits at vref = 14/19 vdd; the tails
   copy the replica. Reason: a fixed current into a poly load moves the output common mode by
   the load's +-18 % and vdd's +-5 %. The pair, the replica's input device and the error
   amplifier's PMOS are LVT. Input common mode 25/36 vdd (1.25 V at 1.8 V); output common
   mode 14/19 vdd (1.33 V). Loop phase margin 65..72 degrees.
2. **rx_term's vcm divider.** Kit x-high poly, 2.84 k over 6.65 k (Thevenin about 2 kohm,
   190 uA), 5 pF MIM. With the two 100 nF coupling capacitors (200 nF in common mode) the
   pads' common mode settles with tau = 0.4 ms: train_seq must wait at least 2 ms (five tau)
   from power-up before CAL.
3. **thdac.** Two R-2R ladders of high_po poly (unit 80 kohm), each bit through two inverters
   from vdd_dac; code[7:0] two's complement (the sign bit inverted into the ladder's offset
   binary); outputs pulled to 0.78 vdd_dac with a shunt across them (differential gain
   0.285): v(outp) - v(outn) = 0.285 vdd_dac (2 code + 1)/256, so code 0 is +half a step;
   50 fF MIM on each output.
4. **StrongARM.** The threshold pair (width 2m um against the data pair's 4 um, both
   L = 0.2 um) is cross-wired, so the decision is v(inp) - v(inn) > G (v(tp) - v(tn)); an
   equaliser PMOS across the outputs in precharge; two small inverters between each output
   and the NAND SR latch (a state-independent load).
5. **deser.** The 1:2:4 demultiplexer is one rank of slot flops on the four phases of
   250 MHz (c250 and c250x = c250 retimed 1 ns later, rising and falling), 35 flops in all,
   instead of a two-rank tree (56 flops). Interface: q0 is the earliest bit of a word, the
   even-phase bits are on q0 q2 q4 q6; err_s is the error decision of the bit on q2, in the
   same word; q and err_s are launched by the rising edge of the internal 250 MHz clock, and
   clk125 toggles on its falling edge, so both clk125 edges fall about 2 ns from a q change.
   No reset: the word alignment is arbitrary. Latency about 6 ns from a decision to q.
6. **clkbuf.** ck_e = ckp after two inverters, ck_o = ckn after two, with weak cross-coupled
   keepers between the first stages; ck_d = ck_o after a seven-inverter chain, so rank 1
   samples the even SR outputs of one ck_e edge and the odd ones of the next ck_o edge.
7. **Top level.** spice/rx_lane.sp holds rx_front (pads, termination, CTLE, five DACs, three
   slicer cells) and rx_lane (rx_front, clkbuf, deser).
8. **Lane bench, first cut (until the logic trains on the model).** At its corner the bench
   measures the clock path (ckp to ck_e), the front end's pulse response at CTLE codes 3..7
   (codes 0..2 peak by less than 7 dB), picks the code, the transmitter FIR on the 2 % grid
   and the sampling phase by a peak-distortion estimate of the one-tap-DFE eye (h1 within
   0..0.85 h0, h0 within h0max), measures each slicer's threshold at codes -64, 0, +64 on the
   lane's netlist, sets the data codes to trim +- h1 and the error slicer's to 0 mV (so that
   err_s follows the data with a wide margin and the bench can check that it belongs to the
   bit on q2; L(+1,+1) comes with the logic's LMS), then runs the PRBS7 lane.


Plan revision 4: changes against revision 3
===========================================

Revision 3 stands except for the points below. They answer the review of the first lane
(G1..G12) and the review of the plan for the remaining work (P1..P8), and they add the
logic, the model, the budget and the lane's training. One fresh reviewer breaks this
revision before it is built; its cases go into ``doc/design_review.rst``.

1. Front end at the kit's drawn sizes (G3, G6, G8)
--------------------------------------------------

- **Resistors.** Every res_high_po at a width the kit's generator draws (0.35, 0.69, 1.41,
  2.85 or 5.73 um); lengths and unit counts re-chosen so that each value holds with its
  heads counted. rx_term's legs: units of 2.85 or 5.73 um in parallel, 50 ohm a leg at tt
  (+-15 % over the res corners, S11 <= -10 dB to 1 GHz rechecked). ctle: loads, replica,
  degeneration at 1.41 or 2.85 um; the vref divider and the common-mode sense at 0.35 or
  0.69 um.
- **MIM capacitors.** No cap_mim_m3_1 side above 30 um: ctle's 2 pF loop capacitor and
  rx_term's 5 pF decoupling become arrays of equal units (each at most 30 x 30 um).
- **ESD.** rx_pad's clamps become the kit's ESD devices from the combined models
  (sky130_fd_pr__esd_nfet_g5v0d10v5 or sky130_fd_pr__nfet_01v8_esd to vss, and
  sky130_fd_pr__esd_pfet_g5v0d10v5 to vdd_pad, gates tied off), within the 200 fF a leg;
  no ESD rating is claimed (BSIM models show no snapback). If a kit ESD device stops the
  lane's transient (as the kit's ESD diodes did, failure L5), the clamp is stated as a
  placeholder with that reason.
- **The CTLE's load in evaluation.** The .ac characterisation loads y with the slicers
  held in evaluation (clock high), not in precharge; the lane's own front end sees
  clocked slicers.

Each block's figures are rerun at the four corners after the change (bench ctle, the
termination's value, S11, the pads' capacitance).

2. Main cursor, h0max and the threshold DAC (G2)
------------------------------------------------

- h0max is the largest main cursor that the front end presents: the peak of the pulse
  response at the slicer input over CTLE codes 0..7 and the four corners, with the
  transmitter at (0, 1, 0), on the repaired front end, plus 5 %. The first lane measured up
  to 322 mV (ss_cold, code 7), so h0max is about 340 mV (from 264).
- thdac's differential gain A is raised so that a data slicer's range at the smallest-step
  corner (ss_hot) reaches 0.85 h0max + 80 mV (about 369 mV; 345 mV today), which is
  A x 1.08 to 1.10 (Rsh and Rup of the same poly, common mode kept at 0.78 vdd_dac). The
  largest nominal step at ff_cold rises from 4.12 to about 4.5 mV, under the 5 mV row with
  0.5 mV left for resistor mismatch (which the offset bench measures with the layout). The
  error slicer then reaches about 1.85 h0max + 80 mV x 1.3.
- h1 has either sign: the data codes are trim +- h1 with h1 signed, and the DAC is
  symmetric. The budget keeps h0 <= h0max by construction (every code is inside).
- The sampling phase is chosen by the eye alone (the budget's eye centre), not by the main
  cursor's peak.

3. The DFE shown at work (G1)
-----------------------------

- **lane.dfe_mismatch** (project row, max 0): the lane saves qa and qb of both phases. For
  every compared bit it checks that each data slicer's decision equals the sign of y minus
  that slicer's own threshold (measured at the applied codes) at its sampling instant,
  wherever |y - threshold| exceeds a guard of 10 mV, and that q equals qa when the
  previous decided bit is 1 and qb when it is 0.
- **Bench dfe** (command bench, every corner): both slicer pairs with their four thdacs,
  clkbuf and deser; y is a seeded PRBS7 convolved with a pulse whose h1 is 0.5 h0 and whose
  later cursors close the eye without the DFE (peak-distortion height < 0 at h1 = 0) while
  the one-tap-DFE eye stays open by about 100 mV; y is a PWL at the CTLE's output common
  mode behind the CTLE's 400 ohm output resistance a side, loaded by the error slicer's
  input and the wire. The data codes come from the committed model table of the corner
  (trim +- h1). It prints dfe.errors, dfe.bits, dfe.eye_dfe_mv, dfe.eye_nodfe_mv and
  dfe.h1_ratio (project rows: errors 0, bits >= 120, eye_dfe_mv >= 40, eye_nodfe_mv < 0,
  h1_ratio >= 0.4).

4. The logic (rtl/, SystemVerilog, sky130hd, 125 MHz, one module a file)
------------------------------------------------------------------------

``rx_ctrl`` (top) ports: clk125, rst_n (asynchronous assert, synchronous release), q[7:0],
err_s, addr[3:0], wdata[7:0], we, rdata[7:0]; word[15:0], word_valid, cae[7:0], cbe[7:0],
cao[7:0], cbo[7:0], ce[7:0] (two's complement), ctle_code[2:0], cal_en, tx_idle_req,
done, fail.

- **gearbox**: q is captured on the falling edge of clk125 into a holding register and on
  the rising edge beside it: word = {q at the rising edge, q at the falling edge}, bit 0
  the earliest; err_s likewise (two error samples a 125 MHz cycle, each belonging to q2 of
  its 8-bit word, with q1 of that word as its previous bit).
- **offset_cal**: one slicer at a time (A_e, B_e, A_o, B_o, E). To see A_e, the odd pair
  is forced to decide 1 (both odd codes at -128, far below the shorted input), so every
  even bit on q0 q2 q4 q6 is qa_e; B_e with the odd pair forced to 0 (+127); the odd
  slicers likewise with the even pair forced; E is read on err_s directly. With cal_en
  high and the far end idle, a binary search over the signed code (seven halvings from 0,
  then the last step) keeps the code where the ones count over N samples (register, 64 by
  default) crosses N/2, then a count at the final code checks that it lies within N/4..3N/4;
  a search that ends at -128 or +127 with the count still one-sided fails (CAL, status
  "trim range"). The DAC settles for a register-set number of cycles (default 4, 32 ns)
  after each code change.
- **lms**: pattern-filtered sign-sign LMS of the error slicer's code. Two levels are
  tracked in turn, L++ (the bit and the one before it both 1) and L-+ (bit 1, the one before
  0), each for a block of M updates (register) while ce holds that level: an update
  moves the level by one error code up when e = 1 on a matching pattern and down when
  e = 0. After K blocks (register) h1 in data codes = round((L++ - L-+) x R / 128), with
  R the register-set ratio of the error step to the data step times 64 (2.0 -> 128; the
  measured ratio 2.13..2.44 is written from the model table of the corner). Data codes:
  A = trim_A + h1, B = trim_B - h1 for each phase, saturating at -128 / +127; a saturated
  code or a level pinned at an end sets a flag and train_seq goes to FAIL (ADAPT,
  "saturated"). h1 may come out negative.
- **prbs_chk**: PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) by register, on the
  16-bit words. Self-synchronising: it loads its register from the received bits until
  one whole word predicts correctly, then runs free and counts each bit that differs from
  its prediction (16-bit saturating count); a count past a register-set limit within a
  window drops it back to loading. An injected single-bit error counts exactly once.
- **regs**: 16 x 8 bits: 0 control (start, prbs select, force FAIL test bits), 1 status
  (state, fail cause), 2 ctle_code, 3 step ratio R, 4 samples N (log2), 5 LMS block M
  (log2), 6 LMS blocks K, 7..11 time-outs (WAIT_CM, CAL, ADAPT, CHECK, in units of 2^14
  cycles), 12 error count low, 13 error count high, 14 h1 (data codes), 15 flags.
- **train_seq**: IDLE -> WAIT_CM -> CAL -> ADAPT -> CHECK -> DONE, or FAIL. WAIT_CM waits at
  least 2 ms from the release of reset (250,000 cycles at 125 MHz; the register can only
  lengthen it) for rx_term's common mode to settle (tau = 0.4 ms). CAL raises cal_en and
  tx_idle_req and runs offset_cal for the five slicers; ADAPT drops cal_en and tx_idle_req,
  waits for the pattern, and runs lms; CHECK runs prbs_chk for a register-set number of
  words and passes with zero errors. Each state has its time-out; FAIL records which state
  timed out or failed and why (status register). About 2,000 cells.

5. The model and its parameters
-------------------------------

- **Split between the .ibs and the AMI model.** nattap_rx.ibs holds the receiver's analog
  front: C_comp (pad plate, clamps, termination's parasitics, from an .ac of rx_pad and
  rx_term at the input common mode) and the on-die termination (each leg 50 ohm to vcm,
  written as [Rgnd] and [Rpower] whose Thevenin is 50 ohm at 25/36 vdd), typ/min/max from
  tt, ss_hot and ff_cold. The AMI model (nattap_rx.ami, librx_ami.so) starts at the CTLE's
  input: CTLE, slicers' thresholds and DFE, decision time. A board tool, and the project's
  agreement check, build the AMI input from the channel and the .ibs analog.
- **Core (C++17, g++ -O2 -fPIC)**, reading model/params/CORNER.json:
  CTLE per code as the pole-zero fit of the transistor .ac (DC gain, zeros, poles) with the
  compression of a DC sweep (y = Ysat tanh(x G0 / Ysat)); input-referred noise from .noise
  (Gaussian, seeded); each slicer's threshold against code (the measured DAC transfer: range
  clip, every step) and own offset; decision time t(v) = t0 + tau ln(Vfull / |v|), a
  decision later than the time the SR latch and rank 1 allow counted wrong (random); the
  clock path's delay.
- **AMI wrapper**: AMI_Init (impulse through the CTLE, DFE settings from the AMI
  parameters: corner, CTLE code, the five codes), AMI_GetWave (CTLE, then the unrolled DFE
  on the wave with its thresholds and decision times; returns the DFE-corrected slicer
  input wave and the clock times), AMI_Close.
- **make params** runs the characterisation at each corner and writes model/params/CORNER.json,
  generated and saying so; the shipped model and the logic bench read them. Bench model
  prints the worst drift of fresh figures from the committed table (project row: at most
  5 %), so a stale table fails CI.
- **Characterisation** (bench model and the lane's first step, at the corner): the CTLE's
  .ac at codes 0..7 with the slicers in evaluation, one .noise, one DC sweep; the DAC's
  static transfer at all 256 codes (one .op a code of the DAC alone) times each slicer's
  gain G measured by the threshold search at five codes, with each slicer's offset; the
  decision time at 1..300 mV of overdrive (G5); the clock path (ckp to ck_e). Bench model
  prints model.h1_top_ratio (the highest data threshold every data slicer reaches from its
  trim code, over the largest main cursor of that corner), model.h1_floor_mv (the signed
  lower end every data slicer covers from its trim code: negative, listed in as_printed),
  model.h1_step_mv (the largest step between adjacent codes over 0..0.85 of that main
  cursor, both signs of h1), model.err_top_ratio (the error slicer's top from its trim, over
  the main cursor), and the drift.

6. The budget (budget/, Python)
-------------------------------

Peak distortion over the model's pulse response to its end (channel and .ibs analog, then
the model's CTLE), for each CTLE code and each transmitter FIR on the 2 % grid; h1 of either
sign, quantised by the data DAC's step and clipped by its range; the sampling phase by the
eye alone; voltage terms: ISI beyond h1, the DFE's quantisation, the residual offset (12 mV,
the limit, until the offset bench gives the mismatch run's figure), and Q(BER) times the
noise; timing: RJ sigma 0.01 UI and DJ 0.02 UI. It selects the code and the FIR (the most
vertical margin at 1e-12 by that estimate), and states the error-rate estimate with those
assumptions. Bathtub PNG.

7. The lane bench
-----------------

Characterise (as bench model), fit the model, run the budget (code, FIR, phase), train the
RTL on the model at that corner (Verilator, the harness linking the model core: WAIT_CM,
CAL, ADAPT, CHECK), then run the transistor lane with the trained codes: PRBS7 after the
zero-differential hold, the clock at the budget's eye centre less the measured clock path.
It prints what it printed before plus lane.dfe_mismatch, lane.ami_height_err_pct and
lane.ami_width_err_pct (the AMI model's eye against the transistors' at the same corner,
pattern, FIR and codes), and lane.param_drift_pct. The first-cut picker and the five pulse
runs go: the model's pulse replaces them. The lane's deck is cut to what the compare needs:
the pattern starts right after the operating point (the hold covers the operating point and
the channel delay only), and the compared span is followed by one word.

8. CPU and CI time (P1)
-----------------------

See the table below (section 9).

9. CPU table (P1)
-----------------

Measured: ``/usr/bin/time -v signoff sim signoff/nattap.toml lane --corner tt`` on the lane of
revision 3 (commit effae62): 1,093 CPU s (getrusage of the process and its children; 16.6 min
wall), of which the clock run 30 s, five pulse runs 230 s, two threshold runs 118 s, the
PRBS run 551 s (121 ns simulated, 2.28 CPU s a bit time at a 10 ps maximum step), parse,
set-up and Python about 160 s. The same PRBS deck at a 20 ps maximum step: 344 s, with y
within 4.1 mV (0.95 mV rms) of the 10 ps run, every q, err_s and clk125 sample equal, and
every supply's charge within 0.2 %: the lane takes 20 ps (1.42 CPU s a bit time).

Planned, CPU minutes (one corner; x4 where the bench runs at every corner):

====================================================  ==========  =======  ==========
Item                                                  per run     runs     CPU min
====================================================  ==========  =======  ==========
lane: characterisation (CTLE .ac x8, .noise, DC;      4.0         4        16
DAC .op x256; thresholds at 5 codes; decision time;
clock path on clkbuf alone)
lane: budget, training on the model (Verilator)       0.5         4        2
lane: PRBS run (about 92 ns at 20 ps max step)        4.5         4        18
lane: agreement, parse and Python                     1.0         4        4
model (characterisation, h0 from the model's pulse)   4.5         4        18
dfe (slicers, clkbuf, deser; about 150 bits)          3.0         4        12
ctle, channel, capture (capture with a 1..300 mV      1.8         4        7
overdrive sweep)
logic (9 cases), reset                                2.0         1        2
fault: deser mux select (reruns dfe)                  3.0         4        12
fault: thdac bit weight (reruns model)                4.5         4        18
fault: LMS sign (reruns logic)                        2.0         1        2
build (pip, Verilator, Icarus, g++) and pytest        7.0         1        7
later, layout: DRC, LVS, extraction, pair_dyn         5.0         1        5
later, layout: offset bench, 32 samples at tt         1.0         32       32
later, layout fault (LVS)                             2.0         1        2
later, flow (about 2,000 cells, two corners)          8.0         1        8
later, 20 dB lane at tt                               10.0        1        10
total                                                                      175
====================================================  ==========  =======  ==========

On 8 cores the sum packs into about 22 minutes, and the longest single bench (a lane corner,
about 10 CPU minutes, mostly one ngspice run) sets the tail: about 25 minutes. On 2 cores:
88 minutes plus the tail, about 95 minutes, inside 120. The offset bench is the largest
later item; if it costs more than 1 CPU minute a sample it is cut before anything leaves CI.
Every bench's CPU is printed (getrusage of the process and its finished children, G9), and
CI prints its own time.

Measured in the CI run of commit 3812942 (``.ci/run`` on a clean clone with an empty HOME,
8 cores, 2026-12-21): 1,423 s wall, 151 CPU minutes (user and system of the script and its
children, bash ``times``). Each bench's own getrusage figure, CPU seconds a run:

====================================================  ==============  =======  ==========
Item                                                  per run (s)     runs     CPU min
====================================================  ==============  =======  ==========
lane (characterisation, budget, training, PRBS run,   841..887        4        57
agreement)
model                                                 476..513        4        33
dfe                                                   167..203        4        12
capture                                               about 60        4        4
ctle, channel                                         about 20        3        1
logic (29 cases), reset                               116             1        2
fault: deser mux select (reruns dfe)                  about 180       4        12
fault: thdac bit weight (reruns model)                about 490       4        33
fault: LMS sign (reruns logic)                        about 115       1        2
build (pip, Verilator, Icarus, g++) and pytest        (the rest)      1        about 5
total                                                                          151
====================================================  ==============  =======  ==========

The model bench costs about 8 CPU minutes a corner against the 4.5 planned (the threshold
searches through clkbuf, doc/failures.rst K9..K11), and the lane about 14 against the 10
planned; the sum still packs into 24 minutes on 8 cores. On 2 cores it is about 76 minutes
plus the longest bench (a lane corner, about 15 minutes), inside 120. A second CI run on the
same machine (commit b8bdb5e, docs only) cost 192 CPU minutes and 1,806 s: every bench about
28 % more CPU, the host's speed. On 2 cores that is about 96 minutes plus 19, still inside 120
with little to spare. The items of the layout
and the flow (about 57 CPU minutes planned above) would bring 8 cores to about 31 minutes: the
lane's own cost comes down first before anything leaves CI (the lane repeats bench model's
characterisation at its corner, about 8 CPU minutes; sharing it is the first saving).

10. Fixes after the review of revision 4 (W1..W14, ``doc/design_review.rst``)
----------------------------------------------------------------------------

- **offset_cal's end test (W1).** The search passes when the ones counts at the final code
  and at its neighbour lie on opposite sides of N/2 (the transition is bracketed); it fails
  only when the search ends at -128 or +127 with a one-sided count ("trim range").
- **CHECK (W2).** prbs_chk never locks on an all-zero register; CHECK passes only when
  locked, after at least a register-set number of locked words, with zero errors. The logic
  bench adds a stuck-at-0 stream, an inverted stream and a reversed bit order, each of which
  must end in FAIL.
- **The step ratio (W3).** R is one design value for every corner (the mean of the four
  corners' measured ratios, from the committed tables); nothing in the logic knows the
  corner. The h1 error it leaves, |h1| x |ratio/R - 1| (up to about 7 %), is a term of the
  budget at each corner and a penalty of the model; the logic bench runs one R on all four
  tables.
- **LMS (W4).** Each level is the mean of ce over the last half of its block, kept with
  four fractional bits; ce changes are followed by the DAC settle (the same register as
  offset_cal's); h1 is applied to the data codes after every pair of blocks, so the pattern
  filter works on DFE-corrected decisions; the h1 spread that the logic bench measures on the
  model is a term of the budget.
- **CPU (W5).** The build and the tests run before ``signoff run`` and do not overlap it
  (about 7 CPU min, serial). offset_after_trim has no corners key: the tool's help reads
  "samples = 30: mismatch with fixed seeds, at the typical corner or its corners", so the
  32 samples run at tt alone; this is confirmed when the offset bench lands, with its cost.
  The offset bench is aimed at 0.5 CPU min a sample (one run a sample, the five slicers
  searched at once). Recosted: 175 - 32 + 16 = 159 CPU min of benches after 7 of build: on
  8 cores at least 7 + 152/8 = 26 min; on 2 cores at least 7 + 76 = 83 min plus the tail.
- **DAC mismatch (W6).** The R-2R unit is sized so that a resistor-only Monte Carlo of the
  two ladders with the kit's mismatch coefficient gives at most 1 % probability that any of
  the four data slicers has an adjacent-code step above 5 mV within trim +- 0.85 h0 at the
  largest-step corner (0.35 um units give about 97 %): wider units (1.41 or 2.85 um), or
  thermometer-coded upper bits, with the DAC's settling and area stated. The offset bench
  prints the worst step of every sample (project row, issue of the layout).
- **Reach after trim (W7).** model.h1_top_ratio, h1_floor_mv and err_top_ratio are taken
  from each slicer's trim code less the plan's 80 mV of trim headroom in the adverse
  direction (the reach of a slicer whose raw offset is at the 5-sigma edge); the offset
  bench fails any sample whose trim lies beyond +-80 mV.
- **Bench dfe (W8).** The pulse's tail ends within 6 UI after h1, so PRBS7 holds every
  pattern that sets the peak distortion; the bench counts the compared bits that would be
  wrong without the DFE (y at each bit's sampling instant against zero) and requires at
  least 5; eye_dfe is taken at the slicers' own thresholds (measured).
- **lane.dfe_mismatch (W9).** Also requires thr(qa) - thr(qb) of each phase to have the sign
  of the measured h1 and to equal 2 h1 within two steps.
- **Even and odd timing (W10).** The characterisation measures ck_e and ck_o separately
  (delay, duty, skew); the model has a sampling instant for each phase, and the budget adds
  the even-odd spacing error to DJ.
- **Pre-roll (W11).** The transmitter sends the last 30 bits of the PRBS7 period before the
  compared period, so the compared bits see the pattern's steady ISI (+0.7 CPU min a corner).
- **.ibs analog (W12).** Bench model also compares the shipped .ibs's C_comp (within 10 %)
  and termination (within 5 %) with a fresh .ac of rx_pad and rx_term, typ, min and max
  (project row).
- **Drift (W13).** model.param_drift_pct divides each entry's change by its magnitude but
  at least a floor of its kind (thresholds and offsets 20 mV, times 100 ps, gains 0.1 V/V,
  noise 1 mV, capacitance 100 fF), so 5 % is 1 mV of threshold or 5 ps of time.
- **Registers (W14).** regs is 32 x 8 (addr[4:0]): every register-set figure has its own
  register (each state's time-out, the DAC settle, N, M, K, CHECK's word count, the PRBS
  relock limit and window, R, the h0 floor), plus status, flags, h1 and the error count.

11. Changes met while building revision 4
-----------------------------------------

These changed the plan as it was built; they were given to a fresh reviewer with the
specification and this plan (``doc/design_review.rst``, cases X..).

- **Training pattern (logic).** The far end sends PRBS31 during ADAPT and CHECK (prbs_chk
  selects it by register; the lane's compared run stays PRBS7). Reason: PRBS7's 7-bit state ties
  each LMS sample's ISI to the previous one's, which left h1 about 0.6 code low (64 trainings
  a corner on the model).
- **LMS schedule (logic).** Attempts are data-blind: one every settle + 0..3 cycles (the extra
  cycles from a free-running LFSR), both error samples of one word; each level is the mean of
  its last two blocks (4 fractional bits); M = 2048, K = 8 (ADAPT about 2 ms, time-out 4.2 ms).
  ADAPT ends with an err_s alignment check beside the h0 floor: ce at trim_E (0 V, the main
  cursor's sign, whatever h1), err_s must agree with the decided bit it is paired with on at
  least 48 of 64 samples; unbiased levels random-walk inside the eye, so the floor alone no
  longer caught err_s one word late. (The first text of this point said "agree with the level
  the pattern predicts", which is not what the logic does: review X1.) ADAPT takes about
  2.9 ms with the defaults (settle 10); its time-out is 4.2 ms (review X2).
- **A data code at a rail** is clamped there and flagged (flags bit 1), not failed; ADAPT
  fails ("saturated") only when the error slicer's level would pass -128 / +127 (review X3).
- **WAIT_CM** is 262,144 cycles (2.10 ms), counted in 2^14-cycle ticks.
- **prbs_chk's relock** counts errored words over a window of 2..256 words.
- **Size.** rx_ctrl is about 5,000 sky130hd cells (planned about 2,000): the pipelining that
  125 MHz needs at the slow Liberty corner (the platform's ripple full adders missed by 5.3 ns).
- **DAC (thdac).** Units of res_high_po_1p41 (55 kohm), A = 0.308 (range 372 mV at ss_hot),
  drivers 6/18 um; a full-scale code step settles to 0.1 mV in 37..76 ns, so the logic's DAC
  settle register defaults to 10 cycles (80 ns). h0max = 335 mV (315.8 mV measured + 5 %).
- **Front end.** rx_term's legs: three res_high_po_5p73 units a leg; its divider: 36 equal
  units (Thevenin 1.71..2.00 kohm, tau <= 0.41 ms with 200 nF); the clamps:
  sky130_fd_pr__nfet_01v8_esd and sky130_fd_pr__esd_pfet_g5v0d10v5.
- **Threshold characterisation** through the lane's own clkbuf: ck_e's edges are 90..127 ps
  (20-80 %), not 40 ps, and a data threshold read about 6 % lower with an ideal 40 ps clock.

12. Block changes inside the plan's ports and budgets
-----------------------------------------------------

These change no port, no interface timing and no budget of the plan, so no fresh review was
asked for; each has its failure note and its block note.

- **ck_d and rank 1 (clkbuf, deser).** Bench dfe found 15 errors in 128 bits at ss_cold: rank 1
  needed about 268 ps of setup behind the real slicers (``doc/failures.rst`` D7). ck_d's chain
  is now nine inverters (six equal rise-limited stages, two sized to the load; ck_d rises in
  63..77 ps), rank 1 is a flop of its own (``deser_r1``) on its own clock pair behind a
  2.4 kohm poly resistor, and clkbuf_timing measures rank 1's own setup and hold
  (``doc/notes/clkbuf.md``, ``doc/notes/deser.md``). The capture windows stay held to 100 ps
  (project rows); the clock-path delay the model reads is re-measured (``make params``).

13. Plan revision 5: the drawn slicer pair, the offset bench and the lane's cost
-------------------------------------------------------------------------------

Revision 4 with sections 10 to 12 stands except for the points below. One fresh reviewer, given
the specification and this plan only, hunts this revision's faults before it is signed off; its
cases go into ``doc/design_review.rst`` (cases Y..) with the test or run that covers each.

- **The StrongARM's width factor.** The subcircuit parameter that widens the threshold pair is
  ``tmul`` (1 in slicer_pair, 2 in slicer_err); ``m`` is ngspice's instance multiplier and LVS's
  device multiplier, and a subcircuit parameter of that name was read as both.
- **The slicer pair drawn.** layout/slicer_pair.tcl places the kit's Magic device generators for
  both StrongARMs and both SR latches (common-centroid input and threshold pairs with dummies, the
  two slicers mirrored about the shared input and clock, guard rings, every port labelled in the
  top cell); ``make layout`` builds it, signoff/slicer_pair.toml (kind analog) holds it to DRC,
  LVS, a C extraction and the locked row pair_decide_2mv (bench pair_dyn: the pair alone as in
  the lane, at every corner). In signoff/nattap.toml slicer_pair gets its layout key, so every
  bench that instantiates it (lane, model, dfe, capture, offset, the slicer benches) simulates the
  extraction; slicer_pair's schematic loses its estimated wire load (5 fF on ck), which the
  extraction replaces. slicer_err stays schematic with its estimated loads. The committed tables
  are regenerated on the extraction (``make params``).
- **The lane reads its corner's committed table.** The lane no longer repeats bench model's
  characterisation (about 12 CPU minutes a corner, two thirds of its cost): it reads
  model/params/CORNER.json, which bench model writes from the same netlists and holds to a fresh
  characterisation within 5 % (row model_param_drift, every corner, in the same sign-off run).
  The lane still measures each slicer's threshold at the trained codes on its own netlist and
  prints its error against the table (lane.thr_err_*; review R5), and the AMI agreement rows use
  the same table. lane.param_drift_pct goes (the model's row is the drift check).
- **Bench offset (row offset_after_trim; reviews S4, P2, P4, W6, W7).** One run a mismatch sample
  (32 at tt, seeds set by the tool): the five slicers with their five DACs as in calibration (y
  at the CTLE's output common mode through its output impedance); each slicer trimmed by the
  logic's own search (offset_cal's seven halvings, last step, end test and walk), run on the
  transistors, where a noiseless transient makes a count over N samples one decision's sign; then
  each slicer's threshold (a successive approximation on y) at its trim (h1 = 0) and at the trim
  plus the code of 0.85 h0max, each against the nominal transfer; offset.residual_mv is the worst
  magnitude. Each data slicer's largest adjacent-code step over its trimmed range is printed in
  every sample and held at 5 mV (project row offset_dac_step). ``make offset-corners`` runs the
  bench at the other corners (outside CI, recorded); model/params/offset_residual.json (generated)
  holds each corner's worst residual, which the budget takes in place of the 12 mV limit and the
  model applies as each slicer's untrimmable offset.
- **CPU (P1).** Lane about 5 CPU minutes a corner (was 14..19); offset bench aimed at 0.5 CPU min a
  sample (16 for 32); layout checks, pair_dyn and the layout fault about 5. CI's own time is
  printed by ``.ci/run``.

Measured in the CI run of commit c5705d6 (revision 5 built but the drawn pair not in the lane;
``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-21): 2,410 s wall, 237 CPU
minutes. Each bench's getrusage figure or ngspice's own analysis time:

====================================================  ==============  =======  ==========
Item                                                  per run (s)     runs     CPU min
====================================================  ==============  =======  ==========
lane (table read, budget, training, PRBS run,         427..473        4        30
thresholds at the trained codes, agreement)
model                                                 about 504       4        34
offset (analysis time; 91..92 transients a sample)    about 135       32       72 and more
dfe                                                   about 211       4        14
fault: deser mux select (reruns dfe)                  about 211       4        14
fault: thdac bit weight (reruns slicer_dac)           about 30        4        2
the rest (capture, ctle, channel, slicer_dac, logic,  (the rest)      1        about 70
reset, the slicer pair's configuration, the LMS
fault, build and pytest, the tool's own work)
total                                                                          237
====================================================  ==============  =======  ==========

The lane's cut (about 27 CPU minutes) and the DAC fault's new row (about 31) paid for most of
the offset bench, but not all: 237 CPU minutes is over the 30-minute aim on 8 cores, and on 2
cores over 120 minutes (pending ci_cpu). The offset bench's nominal pass (about 45 % of its
transients, the same in every sample) is the next saving.

14. Plan revision 6: the latch's NMOS in low-Vt, the lane on the drawn pair
----------------------------------------------------------------------------

Revision 5 with section 13 stands except for the points below. One fresh reviewer, given the
specification and this plan only, hunts this revision's faults before it is signed off; its cases
go into ``doc/design_review.rst`` (cases Z..) with the test or run that covers each.

- **The StrongARM's cross-coupled NMOS in low-Vt (sky130_fd_pr__nfet_01v8_lvt, 2 / 0.15 um).**
  On the fourth cut's extraction the 2 mV decision took 352.6 ps at ss_cold against the 300 ps
  of row pair_decide_2mv (P15): ss_cold gives the regular-Vt latch NMOS its highest threshold,
  so regeneration starts later and runs slower against the wiring. The same
  placement with the two latch NMOS drawn by the kit's low-Vt generator (only the model and its
  implant change; DRC 0, LVS match) gives 180.7 / 236.0 / 252.2 / 142.7 ps at tt / ss_hot /
  ss_cold / ff_cold. Every other device, size and the cell's ports stay; slicer_err, which uses
  the same subcircuit, changes with it. The plan's slicer budgets are held again on the changed
  cell (raw offset sigma, kickback, energy, input capacitance), and the threshold gain G, which
  sets the DAC's range and step, is re-measured into the tables.
  The StrongARM precharges its internal nodes xp and xn as well as its outputs, with the
  equaliser across the outputs (review Z4: without the internal precharge a decision keeps a
  memory of the last one).
- **The lane on the drawn pair.** slicer_pair gets its layout key in signoff/nattap.toml, as
  section 13 planned: every bench that instantiates it simulates its C extraction. The committed
  tables (``make params``) and the offset residuals (``make offset-corners``) are regenerated
  on that netlist; their netlist digests change with it.
- **Bench offset's nominal pass once per corner.** The nominal thresholds and gains (mismatch
  off; 42 of the 91..92 transients of a sample, equal in every sample of a corner) come from a
  committed generated file (``make offset-nominal``), which records the digests of the slicer
  cells it was made from; every sample compares them with its own netlist and fails on any
  difference, and no sample reruns the nominal.

Measured in the CI run of commit 043080f (revision 5's cells; the nominal pass out of bench
offset's samples; ``.ci/run`` on a clean clone with an empty HOME, 8 cores, 2026-12-21): 1,945 s
wall, 174 CPU minutes (2,410 s and 237 before). Bench offset 81 CPU minutes over its 32 samples
(about 152 s of analysis a sample on the loaded machine, 49..50 transients each), the lane
420..463 s a corner, bench model 241..269 s, bench dfe 181..213 s, faults 467 s wall. Still over
the 30-minute aim on 8 cores (pending ci_cpu).

Block changes while building revision 6 (inside the plan's ports; after its review):

- **The SR latch for the drawn wiring.** On the extraction the NAND latch (five stages of 0.42
  and 0.84 um devices) carried the drawn wiring and came 300 ps late, so deser's rank 1 took the
  previous decision (``doc/failures.rst`` P18). srlatch is now one isolating inverter a side into
  a NOR latch with NOR output gates (three gates to rise, two to fall), sized on the extraction
  (P20..P24, P27, P29). It costs energy: 176.2 fJ a decision at tt against the plan's 150
  (pending slicer_energy).
- **slicer_err carries the drawn pair's wire loads**, with srlatch's circuit written out in its
  file so that the loads can sit on the latch's inner nodes (P26); a test keeps the two equal.
- **ck_d re-centred** on the new outputs: the long-L stages' PMOS at 0.41 um (P28).
- **Bench offset** uses ngspice's own solver (KLU hung at ss_cold on the drawn pair, O22), and
  the slicer cells' digests (``nattap.netid``) take each cell's instantiated subcircuits with it
  (an extraction is flat; slicer_err no longer instantiates srlatch).

15. Plan revision 7: the StrongARM's precharge for the drawn pair, the DAC's gain for its extraction
---------------------------------------------------------------------------------------------------

Revision 6 with section 14 stands except for the points below. One fresh reviewer, given the
specification and this plan only, hunts this revision's faults before it is signed off; its cases
go into ``doc/design_review.rst`` (cases V..) with the test or run that covers each.

- **The StrongARM's precharge and equaliser PMOS at 1.5 um (0.6 before), all five fingers.** On
  the extraction at ss_cold the outputs began each evaluation 3..7 mV apart, the output that fell
  last lower: the 0.6 um devices did not finish the reset within the 500 ps low phase against the
  drawn wiring, and bench capture's -1 mV lead-in was decided the wrong way after the threshold
  search (``doc/failures.rst`` P30). At 1.5 um, scaled in place in the extraction, capture at
  ss_cold measured setup 150.6 ps and hold 130.3 ps with no missed capture. The strip of P2 in
  layout/slicer_pair.tcl grows from 0.6 to 1.5 um tall; the n-tap band and the SR latches above
  it move up 0.9 um, and nothing else of the floorplan moves. Costs: ck's load and the energy a
  decision rise (the five gates), the outputs and xp, xn carry the larger drains (the 2 mV
  decision, pair_decide_2mv, is re-measured on the new extraction), the pair's area rises.
- **The threshold DAC's gain A 0.308 -> 0.339 (thdac's shunt Rsh 2.06 R -> 2.944 R, 697.7 um).**
  The drawn pair's wiring lowers the StrongARM's threshold gain G by about 13 % (N4), so that at
  ss_hot the highest threshold every data slicer reaches after its trim came to 0.845 h0 against
  0.85 (row h1_top; P31). The common mode (0.78 vdd_dac, set by Rup) is unchanged; the
  differential source impedance seen by the threshold pair rises from 0.309 R to 0.324 R (bench
  pair_dyn's DAC network follows). The step a code rises by 5 % with A; the extraction's lower G
  keeps the data slicers' largest step (row h1_step, and offset_dac_step under mismatch) below
  the schematic's 4.6 mV at ff_cold, which revision 4 held under 5 mV with a 1.2 % window.
- The tables (``make params``), the offset residuals (``make offset-corners``) and bench
  offset's nominal pass (``make offset-nominal``) are regenerated on the changed cells; the two
  planted layout and DAC faults are re-aimed at the moved lines.

Its review (``doc/design_review.rst`` V1..V6) found the cost of the wider precharge on the other
phase (V1: the odd pair's reset at the even pair's sampling edge), the 5 % first raise of the DAC's
gain short at ss_hot (V2, now 10 %), the 2 mV row's ideal clock (V3) and the kickback, energy and
clock-path costs (V4); the precharge stays at 1.5 um, as no size clears both the ss_cold memory
and V1's previous-bit term (``doc/failures.rst`` P32), and the open items are pending rows.

State: revision 7 is built, and the lane's configuration runs on the drawn pair's extraction at
every corner (``signoff run signoff/nattap.toml`` of 2026-12-21 with the lane at ss_cold rerun
alone after L11): PRBS7 0 errors in 128 bits at every corner, bench capture met at every corner
(setup 151.7 / 161.8 / 132.8 / 102.5 ps, hold 236.3 / 162.0 / 141.9 / 305.0 ps at tt / ss_hot /
ss_cold / ff_cold), bench model complete at every corner (h1_top 1.383 / 0.924 / 1.080 / 2.201),
the lane's DFE check 0 at every corner. Its cost: that run took 217.8 CPU minutes (bench offset
138.5 of them: 32 samples of about 260 s on the extraction, against 152 s on revision 5's
schematic pair). CI on a clean clone (commit 172f97a, the tests and both configurations side by
side after the builds) took 1,709 s wall and 200 CPU minutes on 8 threads, inside its 30-minute
aim, and the run of 2900943 (the same design) 1,876 s and 221 CPU minutes, over it: the aim is
not held, and the 2-core limit is held by an estimate only (pending ci_cpu).

16. Plan revision 8: the second channel of 20 dB and the lane on it
--------------------------------------------------------------------

Revision 7 with section 15 stands except for the points below. One fresh reviewer, given the
specification and this plan only, hunts this revision's faults before it is built; its cases go
into ``doc/design_review.rst`` (cases K..) with the test or run that covers each.

- **The channel.** The same generator (``channel/gen_channel.py --loss-db 20``), stack-up,
  connectors and cell size as the 16 dB channel; only the backplane's length is solved, for
  SDD21 = 20.0 dB at 1 GHz between 50 ohm references, pads excluded: 63.18 in against 49.09 in,
  group delay 12.06 ns against 9.61 ns. It is generated into ``channel/channel_20db.sp`` (its
  header names the command) and held to its generator by the tests. Bench ``channel20``
  (``benches/channel20_ac.sp``, the 16 dB deck on the other file) prints its loss; a project row
  holds it to 19.7..20.3 dB, as the specification's 16 dB row holds 15.7..16.3. The loss plot
  (``doc/channel_loss.png``) shows both channels.
- **No circuit changes.** The blocks, their sizes, the DAC's range (h0max 335 mV) and the
  committed tables are those of revision 7: a table describes the receiver, not the channel, so
  the model's parameters do not depend on the channel. The logic changes in one reset value
  (below, after the review).
- **The lane's mode on it: bench ``lane20``**, the lane bench with ``--channel
  channel/channel_20db.sp``. Every step of bench ``lane`` is the same and takes the channel from
  that option alone: the budget's pulse (the .ac of the board-tool path), the codes and FIR the
  budget chooses, the cursors the logic trains on (the model, WAIT_CM, CAL, ADAPT, CHECK), the
  transistor deck's channel and the AMI model's eye for the same bits. The lane prints, for both
  channels, h1/h0 (``lane.h1_ratio``, the least-squares cursors of y at the slicers' instants) and
  the eye at the slicer input without the DFE (``lane.eye_nodfe_height_mv``,
  ``lane.eye_nodfe_width_ui``: the same bits with h1 = 0) beside the DFE-corrected eye.
- **Its rows** (the project's; at tt in CI, every corner by ``make lane20-corners`` outside CI,
  whose recorded results the README names): ``lane20_errors`` (0 errors) and ``lane20_bits``
  (at least 127 compared), ``lane20_eye_height`` (at least 40 mV) and ``lane20_eye_width`` (at
  least 0.35 UI), ``lane20_dfe_mismatch`` (0), ``lane20_ami_height`` and ``lane20_ami_width``
  (within 20 %): the specification's figures for the 16 dB lane, carried to the second channel.
  The 16 dB rows stay as they are.
- **What the budget expects** (model estimate, the committed tables of revision 7, RJ 0.01 UI, DJ
  0.02 UI, BER 1e-12): code 7 at every corner; FIR (-0.02, 0.92, -0.06) / (-0.02, 0.98, 0) /
  (0, 1, 0) / (-0.02, 0.72, -0.26), vertical margin 59.2 / 85.8 / 89.6 / 36.7 mV, width 0.373 /
  0.424 / 0.437 / 0.335 UI at tt / ss_hot / ss_cold / ff_cold; h1/h0 of the shaped pulse 0.120 /
  0.207 / 0.158 / -0.152 (0.185 / 0.206 / 0.158 / 0.214 at FIR (0, 1, 0)); 16 dB: 0.040 at tt,
  0.079 at ff_cold. At ff_cold the budget's FIR leaves a negative h1: the unrolled pair's A
  threshold sits below B's.
- **Cost.** Bench lane20 is one more lane run at tt in CI (the channel's 2.4 ns of extra delay
  adds about five bits to the transient); the other corners run outside CI.

Its review (``doc/design_review.rst`` K1..K4) changed the plan in three points before it was
signed off:

- **The logic's h0 floor 24 -> 12 error codes** (rtl/regs.sv register 10's reset value; K1). At
  ff_cold the budget's FIR leaves h0 = 110 mV, 17.7 of E's 11.8 mV codes for 2 h0, and training
  ended ``FAIL (ADAPT, h0 floor)`` (``doc/failures.rst`` R13). The floor guards "no signal" (2 h0
  about 0 +- 2 codes then); the far end's start waits for e = 1 at trim_E + floor / 2, now 6 codes.
- **The budget holds the logic's floor**: a (code, FIR) is eligible only when 2 h0 at its eye
  centre is at least the floor plus 4 of E's codes (2 for each level the LMS measures), E's step
  taken about its trim (budget/choose.py). On the 16 dB channel no choice changes (h0 206..319 mV
  against a least of 82..94 mV).
- **A row on the DFE at work on the 20 dB eye** (K2): ``lane.dfe_gain`` = (eye height with the
  DFE - without) / (2 |h1|), at least 0.5 (row ``lane20_dfe_gain``), since the eye without the
  DFE is open on this channel and the eye rows alone would pass with h1 = 0. Bench dfe (h1 = 0.5
  h0, an eye closed without the DFE) stays the proof that the DFE opens a closed eye.

K3 (the budget's width at ff_cold, 0.335 UI at 1e-12 with RJ and DJ, under 0.35) and K4 (the CPU
of one more lane run) are stated where their figures are (README, signoff/pending ci_cpu).

Built with this revision, inside the plan of revision 2 (review R3): **the StrongARM's aperture in
the clock-path delay.** Bench model sweeps a step of y (+-50 mV) across each phase's clock edge,
one step a cycle, until slicer A's decision turns (nattap/char/aperture.py: a 20 ps pass, then a
2 ps one over its bracket; four transients a corner): the slicers take y 45.0 / 65.4 / 67.0 /
32.1 ps (even) and 46.0 / 64.5 / 67.9 / 31.4 ps (odd) after their clock's vdd/2 crossing at tt /
ss_hot / ss_cold / ff_cold (``make params`` of 2026-12-22, on the drawn pair's extraction). The
tables' clock.delay_s and delay_odd_s are the crossing plus the aperture (clock.edge_s and
aperture_s beside them), so the model, the budget and the lane's clock placement take the
slicers' own instant; the lane reads y, its eye and its DFE check at each edge's crossing plus the
aperture.
