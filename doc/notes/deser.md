# deser: design notes

Cell: `spice/deser.sp`, 666 MOSFETs and one kit poly resistor, 35 flops. All of the kit;
0.42/0.15 um NMOS and 0.64/0.15 um PMOS except rank 1's flop, the clock buffers and the first
two muxes. Benches: `benches/capture.sp` (rank 1 behind the real slicers, review R1),
`benches/clkbuf_timing.sp` (the clock, and rank 1's own setup and hold against ck_d; clkbuf.md),
`benches/deser_timing.sp` (clk125 against q, power); bench `dfe` (the words, doc/notes/dfe.md).

## Interface
- q0 is the earliest bit of the word in time, q7 the latest. Even-phase bits (ck_e
  slicers) are on q0 q2 q4 q6, odd-phase bits on q1 q3 q5 q7.
- err_s is the error slicer's decision on the bit that leaves on q2, in the same word.
- q[7:0] and err_s change a flop delay after the rising edge of the internal 250 MHz clock
  c250. clk125 (c250 / 2) toggles on c250's falling edge, so each clk125 edge is about 2 ns
  from a q change (measured values below). The logic captures q on both clk125 edges.
- No reset. The dividers are toggle flops, so every start state runs. Word alignment (which
  ck_d cycle starts a word) is arbitrary.
- Latency (previous rank 1, development bench, not rerun): from the ck_e edge that decides
  the bit on q0 to the q change carrying it, 5.61 ns ff_cold, 5.96 tt, 6.45 ss_hot, 6.51
  ss_cold, that is 6 ck cycles (1 ns) within half a cycle. The bit on q(k) is decided
  k x 0.5 ns after q0's bit, so its latency is shorter by that much. Rank 1's output now
  changes 14..32 ps later against the slot clocks (slot windows below), and the latency is
  longer by about that much.

## Topology
- Flop `deser_ms` (16 devices): a master-slave transmission-gate flop. Both latches have
  clocked (C2MOS) feedback, so every storage node is driven at every clock level (no dynamic
  node). The feedback never fights the TG, so minimum devices hold at every corner.
  The slot, output and retiming flops take both clock phases from global pairs (c250/c250b,
  c250x/c250xb). The three dividers and the c250x retimer have their own two local clock
  inverters (`deser_tff`, `deser_dff`).
- Rank 1: five flops `deser_r1` capture qa_e qb_e qa_o qb_o e on one ck_d rising edge, that
  is, an even bit and the odd bit after it. `deser_r1` is deser_ms with its master sized for
  the SR latches' slow edges (below). Its clock pair comes from ck_d through a 2.4 kohm poly
  resistor and two inverters: ckdb (its ckn), then ckdp (its ckp), one inverter later.
  ck_d comes from clkbuf and sits in the common valid window of the SR outputs.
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
  word's second cycle, which leaves on q2). The phase edges fall 0.22..0.44 ns after rank 1's
  output changes (slot windows below).
- Decision muxes: d(k) = d(k-1) ? qa(k) : qb(k) for k = 0..7, with d(-1) = q7 (the previous
  word's last bit, from the output register). Each mux is two TGs and two inverters; d and
  its complement drive the next select. s3 is captured about 1 ns before the c250 edge that
  captures the word, and it feeds only the last two muxes. s0 is captured by that same edge
  (one word earlier) and feeds the first two muxes. Those two are slow (L = 0.35 um
  inverters) to lengthen the output register's shortest (hold) path.
- Output register: nine flops on c250 rising (q0..q7, err_s).

## Rank 1
The SR latch's output inverter (0.5/1.0 um) drives 12 fF of wire to deser, so rank 1's data
edges are slow: 100..200 ps 20-80 %. With deser_ms on ck_d/ckdb and ck_d's former 236 ps edge,
rank 1 needed about 268 ps of setup for rising data at ss_cold (bench dfe, doc/notes/dfe.md),
against the 147 ps that a 1 kohm source and an ideal 40 ps clock had given, and missed odd
captures there. Three causes, each fixed:
- ck_d's slow edge and 62 % duty left the master open too briefly at ss_cold: clkbuf's last
  two stages are now sized to ck_d's load (63..77 ps rise, clkbuf.md).
- The master TG (0.42/0.64 um) passes a rising level weakly in mid swing, and its PMOS (gate
  ck_d) turned off before its NMOS (gate ckdb, one inverter later): with a sharp ck_d rising
  data still needed 170 ps of setup at ss_cold, falling data 70 (development runs). In
  deser_r1 the PMOS is twice the NMOS (0.84/0.42 um), the master inverter 0.42/0.84 um puts its
  threshold near vdd/2, the master feedback's clocked pair is long (L = 0.5 um) so that it
  turns on weakly while the clock rises, and ckp (ckdp) lags ckn (ckdb) by one inverter so
  that both halves of the TG stop passing together. The five flops' clocks come from two
  1.68/3.36 um inverters (20-80 % edges 36..87 ps).
- Rank 1 sampled 12..48 ps before ck_d's 50 % point, so at ss_cold the data window at the pins
  (row capture_hold_window, at least 100 ps) bound before the margins did (92 ps). The 2.4 kohm
  poly resistor (0.69 x 4 um) before ckdb moves the sampling 11..20 ps later at every corner
  (a resistor's delay follows the poly's +-15 %, not the transistors): the flop now samples
  within about 30 ps of ck_d's 50 % point, and the windows at the pins and the margins agree.

## Sizes and reasons
| devices | size | reason |
|---|---|---|
| flops, muxes | N 0.42/0.15, P 0.64/0.15 | loads of a few fF at 1 GHz and 250 MHz; the lane's CPU time |
| rank-1 master TG | N 0.42, P 0.84 | rising and falling data pass alike; a 0.64/1.28 TG loaded the SR outputs and put their 50 % points up to 40 ps later at ss_cold |
| rank-1 master inverter | 0.42/0.84 | threshold near vdd/2 for the slow data edge |
| rank-1 master feedback, clocked pair | L = 0.5 um | turns on weakly while the clock rises: the TG settles the master; still static |
| mux0, mux1 inverters | L = 0.35 um | about +50 ps on the output register's hold path (s0 and q7 change just after its edge) |
| rank-1 clock resistor | high_po 0.69 x 4 um, about 2.4 kohm | sampling 11..20 ps later at every corner, so that rank 1 samples near ck_d's 50 % point |
| ckdb, ckdp | 1.68/3.36 in two fingers each | five rank-1 flops a phase (about 12 fF with wire): 36..87 ps edges; ckdp one inverter after ckdb |
| c250, c250b drivers | 0.84/1.68 then 1.68/3.36 (nf 2) | 19 flops a phase, about 80 fF with 100 um of wire each. Equal chains from the divider's q and qn keep the phases about 15 ps apart. The 0.84 um pre-driver keeps the slot edges early enough at ss_cold |
| c250x, c250xb drivers | 0.42/0.64 then 0.84/1.68 | 9 flops a phase, about 45 fF with wire |
| clk125 driver | 0.84/1.68 | the logic's gearbox, about 40 fF |
| wire loads | 4..20 fF | ck_d 40 um, ckdb and ckdp 20 um each, c250/c250b 100 um, c250x/c250xb 50 um, rank-1 output 20 um |

## Figures (schematic)
### Rank 1's own setup and hold: benches/clkbuf_timing.sp
Run: `signoff sim signoff/nattap.toml clkbuf_timing --corner CORNER` (figures rank1_tsu_ps,
rank1_th_ps, rank1_fail). Fifteen copies of deser_r1 on ideal copies of deser's own ckdp/ckdb
(the real clock, with clkbuf and deser as in the lane), data through the SR latch's output
inverter and 12 fF, one rising and one falling test a copy, 10 ps apart; both times at the
pins (data's 50 % point to ck_d's, as capture.sp measures its windows). A negative hold time:
the data may change that long before the edge.

| corner | setup time (ps) | hold time (ps) | aperture (ps) | rank1_fail |
|---|---|---|---|---|
| tt | 1.7 | 28.8 | 30.5 | 0 |
| ss_hot | 15.9 | 23.6 | 39.5 | 0 |
| ss_cold | 19.6 | -1.5 | 18.1 | 0 |
| ff_cold | -4.3 | 22.4 | 18.1 | 0 |

Both times are conservative by up to the 10 ps step. For comparison, deser_ms on ck_d/ckdb with
the former clock needed about 268 ps for rising data at ss_cold (bench dfe's run), and 147 ps
with the former characterisation's ideal clock.

### Rank 1 behind the real slicers: benches/capture.sp
The lane's DACs at codes +16 / -17 / 0 (0.78 vdd common mode); a successive-approximation loop
finds the odd A slicer's threshold, then y steps through +-1, 3, 10, 30, 100 and 300 mV of
overdrive around it (doc/notes/dfe.md). setup_ps is the worst time from an odd output's
change to the next ck_d rise (a small overdrive decides late), hold_ps the worst time from the
ck_d rise before an even output's change to it (a large overdrive decides early); 50 % points
at deser's pins. Run: `signoff sim signoff/nattap.toml capture --corner CORNER`.

| corner | threshold (mV), G | setup_ps at od 1 / 3 / 10 / 30 / 100 / 300 mV | hold_ps at 30 / 100 / 300 mV | setup_ps | hold_ps | rank1_errors | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 54.70, 0.764 | 165 / 185 / 206 / 221 / 235 / 242 | 199 / 186 / 179 | 165.4 | 179.3 | 0 | 83 |
| ss_hot | 49.05, 0.722 | 190 / 223 / 248 / 270 / 292 / 298 | 158 / 140 / 133 | 189.6 | 133.3 | 0 | 83 |
| ss_cold | 54.71, 0.805 | 138 / 197 / 241 / 278 / 293 / 300 | 134 / 121 / 116 | 137.6 | 115.7 | 0 | 87 |
| ff_cold | 54.35, 0.721 | 119 / 133 / 149 / 158 / 166 / 172 | 268 / 257 / 253 | 118.6 | 252.8 | 0 | 97 |

CPU: /usr/bin/time of the signoff sim command. The 1 mV figure at ss_cold moves by about
20 ps from run to run of a changed netlist: the threshold search ends within about 0.5 mV,
and at 1 mV of overdrive that moves the decision by tens of ps.

### Margins: window less the flop's own time
Setup margin = setup_ps - setup time; hold margin = hold_ps - hold time (the two tables above).

| corner | setup margin (ps) | hold margin (ps) | smaller window at the pins (ps) |
|---|---|---|---|
| tt | 163.7 | 150.5 | 165.4 |
| ss_hot | 173.7 | 109.7 | 133.3 |
| ss_cold | 118.0 | 117.2 | 115.7 |
| ff_cold | 122.9 | 230.4 | 118.6 |

Every margin and every window is at least 109 ps. The slicers' common window (setup_ps +
hold_ps) is 253 ps at ss_cold, 323 ss_hot, 345 tt, 371 ff_cold; ck_d's chain (clkbuf.md)
follows its centre to within the margins.

### The words: bench dfe
`signoff sim signoff/nattap.toml dfe --corner CORNER`: 0 errors in 128 bits at tt, ss_hot,
ss_cold and ff_cold (ss_cold had 15 before this change); its other figures are unchanged
(doc/notes/dfe.md). CPU 273 s tt, 219 ss_hot, 242 ss_cold, 245 ff_cold.

### Slot windows (development run, outside the repository)
capture.sp's deck with c250 and c250x saved: from each rank-1 output change to the next slot
edge (setup) and from the slot edge before it (hold), worst over the run, 50 % points.

| corner | slot setup / hold (ps) |
|---|---|
| tt | 291 / 537 |
| ss_hot | 388 / 351 |
| ss_cold | 444 / 309 |
| ff_cold | 216 / 662 |

The previous rank 1 gave 310/512, 420/320, 466/294, 230/639 (development bench). Output
register windows were not rerun; its path (slots to muxes to q) is unchanged.

### benches/deser_timing.sp
Real slicers, runs of eight ones and eight zeros, so each of the nine outputs changes every
word; five clk125 edges of both kinds. Run: `signoff sim signoff/nattap.toml deser_timing
--corner CORNER`.

| corner | clk125 edge -> next q change, min..max (ps) | last q change -> clk125 edge, min (ps) | deser_power_mw | CPU (s, 38 ns) |
|---|---|---|---|---|
| tt | 1633..1794 | 2188 | 0.695 | 83 |
| ss_hot | 1533..1697 | 2282 | 0.642 | 91 |
| ss_cold | 1563..1665 | 2204 | 0.611 | 91 |
| ff_cold | 1700..1870 | 2136 | 0.759 | 102 |
All measurements succeeded (deser_fail = 0).

Power on vdd_des at tt: 0.695 mW (limit 2 mW), 0.61..0.76 mW over the corners; rank 1's two
clock inverters add about 0.11 mW to the former 0.585.

## Not met / not run
- Start-up: two forced start states (all dividers flipped; c500 flipped with c250x out of
  step) gave 0 errors in 64 bits at tt with the previous rank 1 (development bench, .ic on the
  divider flops); not rerun with this rank 1, nor at the other corners.
- No mismatch run of the flops or of the ck_d chain.
- The smallest margin, 109.7 ps (hold, ss_hot), leaves about 10 ps over the 100 ps budget;
  ss_cold's setup side (118 ps) rests on the 1 mV figure, which moves by about 20 ps between
  runs (above).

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
7. Rank 1 missed odd captures at ss_cold: 15 of 128 bits wrong in bench dfe, rank1_errors 8
   in capture.sp. Cause: ck_d's 236 ps edge and 62 % duty, and deser_ms's master, needed about
   268 ps of setup for rising data; the 147 ps on record came from an ideal clock and a 1 kohm
   source. Fix: ck_d's last stages sized to its load, and rank 1's own flop and clock pair
   (above).
8. Rank-1 masters tried on the way, each slower for one data direction (development runs, tt
   unless named): a two-inverter input buffer before deser_ms, about 165 ps for rising data (the
   buffer's delay on top of the same early turn-off); a clocked-inverter master input, 130 ps
   for falling data (its stacked PMOS weak and turned off early by ckp); an input inverter then
   a clocked-inverter master, 176 ps for rising data; deser_ms with a sharp ck_d, 170 / 70 ps
   rising / falling at ss_cold. Fix: deser_r1 (TG P = 2 N, long-L clocked feedback, ckp one
   inverter after ckn): 18..40 ps between its setup and hold times.
9. A 0.64/1.28 um master TG loaded the SR outputs: their 50 % points came up to 40 ps later at
   ss_cold and the common window shrank from 262 to 251 ps. Fix: 0.42/0.84 um.
10. Rank 1 sampled 12..48 ps before ck_d's 50 % point: capture.sp's hold window at ss_cold was
   92 ps (row capture_hold_window, at least 100) with 127 ps of hold margin. Two more inverters
   before ckdb moved the sampling 50..110 ps later (by their size) and left 31 ps of hold
   margin at ss_hot. Fix: a 2.4 kohm poly resistor before ckdb (11..20 ps later).
