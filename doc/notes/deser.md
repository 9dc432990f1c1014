# deser: design notes

Cell: `spice/deser.sp` (664 MOSFETs, all of the kit: 0.42/0.15 um NMOS and 0.64/0.15 um
PMOS except the clock buffers and two slow muxes). Benches: `benches/capture.sp` (rank 1
behind the real slicers, review R1), `benches/clkbuf_timing.sp` (the clock; see clkbuf.md).

## Interface (kept exactly)
- q0 is the earliest bit of the word in time, q7 the latest; even-phase bits (ck_e slicers)
  on q0 q2 q4 q6, odd-phase bits on q1 q3 q5 q7.
- err_s is the error slicer's decision on the bit that leaves on q2, in the same word.
- q[7:0] and err_s change a flop delay after the rising edge of the internal 250 MHz clock
  c250; clk125 (c250 / 2) toggles a flop and buffer delay after c250's falling edge, so each
  clk125 edge is about 2 ns from a q change (measured values below). The logic captures q on
  both clk125 edges.
- No reset: the dividers are toggle flops and run from any start state; the word alignment
  (which ck_d cycle starts a word) is arbitrary.
- Latency: the bit on q0 reaches q about 6 ck cycles (1 ns) after the ck_e edge that
  decided it (6.07 ns tt, 6.59 ns ss_hot, development bench); the bit on q7 (decided 3.5 ns
  later, on a ck_o edge) about 2.6..3.1 cycles.

## Topology
- Flop: master-slave transmission-gate flop, both latches with clocked (C2MOS) feedback
  (`deser_ms`, 16 devices): every storage node is driven at every clock level (no dynamic
  node), and the feedback never fights the TG, so minimum devices hold at every corner.
  Data flops take both clock phases from global pairs; the three dividers and the c250x
  retimer have their own two local clock inverters (`deser_tff`, `deser_dff`).
- Rank 1: five flops on ck_d rising capture qa_e qb_e qa_o qb_o e (an even bit and the odd
  bit after it). ck_d comes from clkbuf, placed in the common valid window.
- Clocks: c500 toggles on ck_d rising; c250 on c500 falling; c250x = c250 retimed on c500
  rising (the same 250 MHz clock 1 ns later); clk125 toggles on c250 falling.
- 1:2:4 demultiplexer in one rank: per stream four slot flops sample rank 1's output on the
  four 250 MHz phases c250 rise (s0), c250x rise (s1), c250 fall (s2), c250x fall (s3). c500
  splits the ck_d cycles in two and c250/c250x in four; s0 holds the earliest ck_d cycle of a
  word, s3 the latest. Both speculative streams (qa, qb) of both phases: 16 flops, plus one
  slot flop for e (s1, the even bit of the word's second cycle, which leaves on q2).
  A two-rank tree (1:2 at 500 MHz, then 1:2 at 250 MHz, with alignment flops) needs 56
  flops; the first version of the cell was that tree (about 1200 devices, 4 CPU s per
  simulated ns alone); the phase-slot form needs 35 flops.
- Decision muxes: d(k) = d(k-1) ? qa(k) : qb(k), k = 0..7, d(-1) = q7 (the previous word's
  last bit, from the output register). Each mux is two TGs and two inverters (d and its
  complement feed the next select). s3 is captured about 1 ns before the c250 edge that
  captures the word and feeds only the last two muxes; s0 is captured by that same edge
  (one word earlier) and feeds the first two, which are slow muxes (L = 0.35 um inverters)
  to lift the output register's shortest (hold) path.
- Output register: nine flops on c250 rising (q0..q7, err_s).

## Sizes and reasons
| devices | size | reason |
|---|---|---|
| flops, muxes | N 0.42/0.15, P 0.64/0.15 | 1 GHz and 250 MHz loads of a few fF; CPU time of the lane |
| mux0, mux1 inverters | L = 0.35 um | +50 ps on the output register's hold path (s0 and q7 change right after its edge) |
| ckdb | 0.84/1.68 | ck_d's complement for five flops and a divider (28 fF), 20 ps behind ck_d |
| c250, c250b drivers | 1.68/3.36 (nf 2) after 0.42/0.64 | 19 flops a phase, about 80 fF with 100 um of wire each; equal chains from the divider's q and qn so the phases are 15 ps apart |
| c250x, c250xb drivers | 0.84/1.68 after 0.42/0.64 | 9 flops a phase, about 45 fF with wire |
| clk125 driver | 0.84/1.68 | the logic's gearbox, about 40 fF |
| wire loads | 8..20 fF | ck_d 40 um, c250/c250b 100 um, c250x/c250xb 50 um, rank-1 output 20 um |

## Figures
Development bench (run folder, not in the repository): clkbuf + deser, with the slicers
(two slicer_pair, slicer_err) as clkbuf's load; qa/qb/e from seeded PWL sources (seed 1)
through 1 kohm with 50 ps edges and 12 fF of wire, timed as the SR outputs of the real
slicers at that corner (delay after the slicer clock edge = D, taken from capture.sp's run);
qa != qb on about half of the bits; expected words and err_s computed in Python from the
decision rule and compared at every clk125 edge (both edges); 40 ns transient.

| corner | D (ps) | bits compared | bit errors | err_s errors | P vdd_des (mW) | CPU (s, 40 ns) |
|---|---|---|---|---|---|---|
| tt | 340 | 56 | 0 | 0 | 0.558 | 138 |
| ss_hot | 465 | 56 | 0 | 0 | 0.511 | 127 |
| ss_cold | 455 | SSCOLD_BITS | SSCOLD_ERR | SSCOLD_EERR | SSCOLD_P | SSCOLD_CPU |
| ff_cold | 255 | FFCOLD_BITS | FFCOLD_ERR | FFCOLD_EERR | FFCOLD_P | FFCOLD_CPU |

The same bench with the review's SR delays (D = 180 tt, 350 ss_hot, 300 ss_cold, 100 ff_cold)
and the earlier, shorter ck_d chain also gave 0 errors at all four corners (96 bits tt,
56 elsewhere). The CPU time includes clkbuf and the five slicers (about 2.3 s a simulated ns
at tt for the whole development deck).

clk125 edge to q change (development bench, 50 % points, all nine outputs):
| corner | clk125 rise -> next q change (min..max) | clk125 fall -> next q change | last q change -> clk125 edge (min) |
|---|---|---|---|
| tt | 1657..1729 ps | 1719..1814 ps | 2192 ps |
| ss_hot | 1565..1650 ps | 1619..1728 ps | 2276 ps |
| ss_cold | see below | | |
| ff_cold | see below | | |
(q changes 1.5..1.8 ns after a clk125 edge and 2.2..2.4 ns before the next: clk125's path
has two more inverters than q's.)

Rank 1 behind the real slicers, `benches/capture.sp` (pattern 0-1-1, h0 100 mV, h1 60 mV,
even and odd samples at +-40 mV, inside +-h1): data window around the ck_d edge, then the
margin after the rank-1 flop's own setup/hold time (characterised in the run folder: one
deser_ms flop on ck_d/ckdb, data edges stepped by 10 ps, 1 kohm + 12 fF source):

| corner | SR delay after its clock (ps) | setup_ps | hold_ps | flop t_su / t_h (ps) | setup margin | hold margin |
|---|---|---|---|---|---|---|
| tt | 315..367 | 271 | 176 | 88 / 21 | 183 | 155 |
| ss_hot | 440..490 | 352 | 106 | 94 / 25 | 258 | **81** |
| ss_cold | 419..491 | 262 | 165 | 147 / 42 | 115 | 123 |
| ff_cold | 231..295 | 183 | 248 | 54 / 15 | 129 | 233 |

Later ranks (development bench, raw windows at tt / ss_hot; the same flop, so subtract
about 90 / 25 ps): slots setup 364 / 477, hold 413 / 187; output register setup 803 / 714,
hold 295 / 408 ps. At ff_cold with the earlier chain: output register hold 108 ps raw before
the slow first muxes were added.

Power at tt: 0.558 mW on vdd_des (limit 2 mW).

## Not met / not run
- Rank-1 hold margin at ss_hot is 81 ps (limit 100): ck_d's CMOS chain slows more from
  ss_cold to ss_hot (+80 ps) than the slicers do (about 0); the window at ss_cold leaves no
  room to move ck_d earlier (its setup margin is 115 ps). A fix needs a delay element with
  the StrongARM's temperature behaviour, or a rank-1 flop with a shorter aperture.
- The SR delays of the real slicers (230..490 ps with 40 mV of overdrive) exceed the 100..350 ps
  the plan assumed; ck_d was placed for the measured ones.
- Start-up from a forced divider state was not run (the toggle flops have no illegal state,
  and the operating point landed in a working state at every corner).
- No mismatch run of the flops.

## Design failures met
1. Tree demultiplexer (56 flops, local clock inverters in every flop): 4 CPU s a simulated ns
   for deser alone. Fix: phase-slot 1:4 rank (35 flops), global clock pairs: 664 devices.
2. Global clock pair on the toggle dividers: c250b one large inverter behind c250 let both
   latches of the clk125 divider conduct together, and clk125 ran at 250 MHz. Fix: local
   clock inverters in the dividers; c250 and c250b from matched chains off q and qn.
3. c500 toggling on ck_d falling put the 250 MHz slot edges on rank 1's output changes
   (hold 2 ps at ss_hot, 14 bit errors). Fix: c500 toggles on ck_d rising.
4. ck_d placed for the plan's SR delays gave 118 ps of setup window (30 ps margin) behind the
   real slicers at tt. Fix: a longer ck_d chain in clkbuf; a three-stage L = 0.65 um chain
   then lost its swing at the slow corners (no ck_d at ss_hot and ss_cold); five L = 0.42 um
   stages keep full swing.
