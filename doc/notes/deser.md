# deser: design notes

Cell: `spice/deser.sp`, 664 MOSFETs, 35 flops. All of the kit; 0.42/0.15 um NMOS and
0.64/0.15 um PMOS except the clock buffers and the first two muxes. Benches:
`benches/capture.sp` (rank 1 behind the real slicers, review R1), `benches/deser_timing.sp`
(clk125 against q, power), `benches/clkbuf_timing.sp` (the clock; clkbuf.md).

## Interface
- q0 is the earliest bit of the word in time, q7 the latest. Even-phase bits (ck_e
  slicers) are on q0 q2 q4 q6, odd-phase bits on q1 q3 q5 q7.
- err_s is the error slicer's decision on the bit that leaves on q2, in the same word.
- q[7:0] and err_s change a flop delay after the rising edge of the internal 250 MHz clock
  c250. clk125 (c250 / 2) toggles on c250's falling edge, so each clk125 edge is about 2 ns
  from a q change (measured values below). The logic captures q on both clk125 edges.
- No reset. The dividers are toggle flops, so every start state runs. Word alignment (which
  ck_d cycle starts a word) is arbitrary.
- Latency: from the ck_e edge that decides the bit on q0 to the q change carrying it,
  5.61 ns ff_cold, 5.96 tt, 6.45 ss_hot, 6.51 ss_cold (development bench). That is 6 ck
  cycles (1 ns), within half a cycle. The bit on q(k) is decided k x 0.5 ns after q0's bit,
  so its latency is shorter by that much (q7: about 2.1..3.0 cycles).

## Topology
- Flop `deser_ms` (16 devices): a master-slave transmission-gate flop. Both latches have
  clocked (C2MOS) feedback, so every storage node is driven at every clock level (no dynamic
  node). The feedback never fights the TG, so minimum devices hold at every corner.
  Data flops take both clock phases from global pairs (ck_d/ckdb, c250/c250b,
  c250x/c250xb). The three dividers and the c250x retimer have their own two local clock
  inverters (`deser_tff`, `deser_dff`).
- Rank 1: five flops on ck_d rising capture qa_e qb_e qa_o qb_o e, that is, an even bit and
  the odd bit after it. ck_d comes from clkbuf and sits in the common valid window of those
  SR outputs.
- Clocks:
  - c500 toggles on ck_d rising.
  - c250 toggles on c500 falling.
  - c250x is c250 retimed on c500 rising: the same 250 MHz clock, 1 ns later.
  - clk125 toggles on c250 falling.
- 1:2:4 demultiplexer in one rank of flops. Per stream, four slot flops sample rank 1's
  output on the four 250 MHz phases: c250 rise (s0), c250x rise (s1), c250 fall (s2) and
  c250x fall (s3). c500 splits the ck_d cycles in two and c250/c250x split them in four. s0
  holds the earliest ck_d cycle of a word and s3 the latest. Both speculative streams (qa,
  qb) of both phases need 16 flops. One more slot flop takes e on s1 (the even bit of the
  word's second cycle, which leaves on q2). The phase edges fall 0.2..0.6 ns after rank 1's
  output changes, near the middle of its 1 ns window at every corner.
- Decision muxes: d(k) = d(k-1) ? qa(k) : qb(k) for k = 0..7, with d(-1) = q7 (the previous
  word's last bit, from the output register). Each mux is two TGs and two inverters; d and
  its complement drive the next select. s3 is captured about 1 ns before the c250 edge that
  captures the word, and it feeds only the last two muxes. s0 is captured by that same edge
  (one word earlier) and feeds the first two muxes. Those two are slow (L = 0.35 um
  inverters) to lengthen the output register's shortest (hold) path.
- Output register: nine flops on c250 rising (q0..q7, err_s).

## Sizes and reasons
| devices | size | reason |
|---|---|---|
| flops, muxes | N 0.42/0.15, P 0.64/0.15 | loads of a few fF at 1 GHz and 250 MHz; the lane's CPU time |
| mux0, mux1 inverters | L = 0.35 um | about +50 ps on the output register's hold path (s0 and q7 change just after its edge) |
| ckdb | 0.84/1.68 | ck_d's complement for the five rank-1 flops (24 fF), about 20 ps behind ck_d |
| c250, c250b drivers | 0.84/1.68 then 1.68/3.36 (nf 2) | 19 flops a phase, about 80 fF with 100 um of wire each. Equal chains from the divider's q and qn keep the phases about 15 ps apart. The 0.84 um pre-driver keeps the slot edges early enough at ss_cold |
| c250x, c250xb drivers | 0.42/0.64 then 0.84/1.68 | 9 flops a phase, about 45 fF with wire |
| clk125 driver | 0.84/1.68 | the logic's gearbox, about 40 fF |
| wire loads | 4..20 fF | ck_d 40 um, c250/c250b 100 um, c250x/c250xb 50 um, rank-1 output 20 um |

## Figures
### Rank 1 behind the real slicers: benches/capture.sp
The deck runs the pattern 0-1-1 with h0 100 mV and h1 60 mV, so even and odd samples sit
at +-40 mV, inside +-h1. setup_ps and hold_ps are the data windows at deser's pins around
the ck_d edge (50 % points). Margin = window minus the rank-1 flop's own setup or hold
time. That time was characterised in the run folder: one deser_ms on ck_d/ckdb, data edges
stepped by 10 ps through 1 kohm + 12 fF, 50 ps source edges.
Thresholds sit at the DAC's output common mode as spice/thdac.sp gives it (0.72 vdd), and y
at the CTLE's output common mode (14/19 vdd, spice/ctle.sp), through 400 ohm and 40 fF a
side. The plan's 0.9 V threshold common mode is not used.

| corner | SR delay after its clock (ps) | setup_ps | hold_ps | flop t_su / t_h (ps) | setup margin | hold margin |
|---|---|---|---|---|---|---|
| tt | 315..369 | 243 | 201 | 88 / 21 | 155 | 180 |
| ss_hot | 439..486 | 323 | 134 | 94 / 25 | 229 | 109 |
| ss_cold | 419..492 | 270 | 157 | 147 / 42 | 123 | 115 |
| ff_cold | 231..295 | 172 | 259 | 54 / 15 | 118 | 244 |

CPU time of capture.sp (12 ns): 39..53 s.

### Development bench (run folder, outside the repository)
- Cells: clkbuf and deser, with two slicer_pair and one slicer_err as clkbuf's load.
- Inputs: qa/qb/e from seeded PWL sources (seed 1) through 1 kohm, with 50 ps edges and
  12 fF of wire. They are timed as the real slicers' SR outputs at that corner: D after the
  slicer clock edge, D taken from capture.sp. qa != qb on about half of the bits.
- Check: the expected words and err_s are computed in Python from the decision rule and
  compared at every clk125 edge (both edges).
- Run: 40 ns transient; 56 bits compared after the speculation seed settles.

| corner | D (ps) | bit errors | err_s errors | P vdd_des (mW) | P vdd_clk (mW) | CPU (s, 40 ns) |
|---|---|---|---|---|---|---|
| tt | 340 | 0 / 56 | 0 / 7 | 0.561 | 0.993 | 144 |
| ss_hot | 465 | 0 / 56 | 0 / 7 | 0.517 | 0.890 | 123 |
| ss_cold | 455 | 0 / 56 | 0 / 7 | 0.489 | 0.860 | 132 |
| ff_cold | 255 | 0 / 56 | 0 / 7 | 0.623 | 1.094 | 152 |

The CPU time includes clkbuf and the five slicers: about 3.5 s per simulated ns for the
whole development deck. deser alone (tt, ideal 1 GHz ck_d, static inputs, 10 ns): 19.6 s,
about 2 s per simulated ns. The first, 1200-device version took 4 s per ns on the same probe.

Raw windows at the later ranks (50 % points; the flop times above come off them):

| corner | slots setup / hold (ps) | output register setup / hold (ps) | slot margins | output register margins |
|---|---|---|---|---|
| tt | 310 / 512 | 775 / 245 | 222 / 491 | 687 / 224 |
| ss_hot | 420 / 320 | 667 / 352 | 326 / 295 | 573 / 327 |
| ss_cold | 466 / 294 | 545 / 350 | 319 / 252 | 398 / 308 |
| ff_cold | 230 / 639 | 793 / 172 | 176 / 624 | 739 / 157 |

clk125 against q (development bench, all nine outputs, clk125 edges from 10 ns on): the first q change after a clk125
edge comes 1627 ps (tt), 1524 (ss_hot), 1425 (ss_cold), 1704 (ff_cold) after it. The last q
change before a clk125 edge comes 2186..2265 ps (tt), 2278..2465 (ss_hot), 2245..2440
(ss_cold), 2122..2198 (ff_cold) before it. clk125's path has two more inverters than q's.

benches/deser_timing.sp (real slicers, runs of eight ones and eight zeros, so each of the nine
outputs changes every word; five clk125 edges of both kinds):

| corner | clk125 edge -> next q change, min..max (ps) | last q change -> clk125 edge, min (ps) | deser_power_mw | CPU (s, 38 ns) |
|---|---|---|---|---|
| tt | 1628..1797 | 2185 | 0.585 | 150 |
| ss_hot | 1528..1699 | 2280 | 0.541 | 134 |
| ss_cold | 1565..1661 | 2207 | 0.513 | 148 |
| ff_cold | 1703..1875 | 2134 | 0.638 | 154 |
All measurements succeeded (deser_fail = 0).

Power on vdd_des at tt: 0.561 mW (development bench), 0.585 mW (deser_timing.sp); the limit
is 2 mW. Over the corners: 0.49..0.64 mW.

## Not met / not run
- Rank 1's flop setup time (54..147 ps, with the 1 kohm source) is a large part of the
  window. The smallest margins are 109 ps (hold, ss_hot) and 115 ps (hold, ss_cold).
- The real slicers' SR delays with 40 mV of overdrive are 231..492 ps, not the plan's
  100..350 ps. ck_d is placed for the measured delays; a slower slicer (smaller overdrive,
  or the extracted pair) moves the window later and eats setup margin (ss_cold: 123 ps).
- Start-up: besides the operating point's own divider state, two forced start states were
  run at tt (development bench with .ic on the divider flops: all four dividers flipped;
  c500 flipped with c250x out of step with c250). Both gave 0 errors in 64 bits, with a
  different word alignment (offset 6 bits instead of 4). Not run at the other corners.
- No mismatch run of the flops.

## Design failures met
1. Tree demultiplexer: 56 flops, with local clock inverters in every flop. deser alone
   cost 4 CPU s per simulated ns. Fix: a phase-slot 1:4 rank (35 flops) with global clock
   pairs: 664 devices.
2. Global clock pair on the toggle dividers. c250b ran one large inverter behind c250, so
   both latches of the clk125 divider conducted together and clk125 ran at 250 MHz. Fix:
   local clock inverters in the dividers; c250 and c250b from matched chains off q and qn.
3. c500 toggling on ck_d falling put the 250 MHz slot edges on rank 1's output changes:
   slot hold window 2 ps at ss_hot, 14 bit errors. Fix: c500 toggles on ck_d rising.
4. Output register hold at ff_cold was 108 ps raw (about 90 ps margin): s0 and q7 change
   one flop delay after the capturing edge. Fix: slow first two muxes.
5. ck_d was placed for the plan's SR delays. Behind the real slicers, tt had a 118 ps setup
   window (30 ps margin). Fix: a longer ck_d chain in clkbuf (clkbuf.md, failures 1 to 4).
6. With the later ck_d, the slot edges at ss_cold came 132 ps before rank 1's next output
   change (about 90 ps margin). Fix: c500's divider clocked by ck_d itself (not by ckdb) and
   a 0.84 um pre-driver for c250: the slot hold window became 294 ps.
