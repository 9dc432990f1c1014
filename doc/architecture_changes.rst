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
