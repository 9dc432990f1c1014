# Slicers and threshold DAC

Cells: `spice/strongarm.sp`, `spice/srlatch.sp`, `spice/slicer_pair.sp`,
`spice/slicer_err.sp`, `spice/thdac.sp`. Benches: `benches/slicer_thr.sp`,
`benches/slicer_dac.sp`, `benches/slicer_dyn.sp`, `benches/slicer_cin.sp`.
Characterisation for the lane: `nattap/slicer_char.py` (tests in
`tests/test_slicer_char.py`).

## Topology

- **strongarm** (`inp inn tp tn ck outp outn vdd vss params: m=1`): NMOS data
  pair and threshold pair on shared drains xp/xn and one tail node s; clocked
  tail NMOS; cross-coupled NMOS (sources on xp/xn) and PMOS; four precharge
  PMOS and one PMOS equaliser between outp and outn. ck high evaluates (the
  decision is taken on the rising edge), ck low precharges all four nodes to
  vdd. The threshold pair is cross-wired (tp on the inn side), so the decision
  is v(inp)-v(inn) > G*(v(tp)-v(tn)); outn falls for "above". Threshold pair
  width is m x 2 um: m = 1 in slicer_pair, m = 2 in slicer_err.
- **srlatch**: each StrongARM output drives a 0.42/0.42 um inverter and a
  0.42/0.84 um inverter, then a NAND SR latch, then one output inverter on
  each latch node (q and qb). s_n = the StrongARM's outn, r_n = outp. q holds
  through the precharge (both inputs high) until the next decision 1 ns later.
- **slicer_pair**: two StrongARMs (m = 1), A on (tap, tan), B on (tbp, tbn),
  each with its srlatch; 5 fF on ck for 25 um of wire between them.
- **slicer_err**: one StrongARM with m = 2 and its srlatch.
- **thdac**: two R-2R ladders of res_high_po (unit R 0.35 x 80 um, about
  80 kohm; 2R = two units in series). The outp ladder takes u = code + 128
  (sign bit inverted), the outn ladder 255 - u, each bit through two 4/12 um
  inverters from vdd_dac. Each ladder output has Rup = 0.787 R to vdd_dac
  (common mode 0.78 vdd_dac) and a shunt Rsh = 1.61 R across the outputs
  (differential gain A = 0.285): v(outp)-v(outn) = A*vdd_dac*(2*code+1)/256.
  50 fF MIM a side and 8 fF of wire on each output.

## Sizes and their reasons

| device | size (um) | reason |
|---|---|---|
| data pair | 4 / 0.2, 2 fingers | offset against input capacitance: L = 0.2 cut its offset share 1.15x for 33 % more gate; L = 0.25 made the 2 mV decision 330 ps at tt |
| threshold pair | 2m / 0.2 | half the data width keeps its mismatch (referred through G) below the data pair's; same L so G tracks over corners |
| tail | 4 / 0.15 | s drops in about 20 ps; 3 um changed kickback by 2 % only |
| latch NMOS | 2 / 0.15 | with 1 um its mismatch, divided by the pairs' pre-gain of about 2, was half the offset; L = 0.25 halved it but slowed regeneration twofold |
| latch PMOS | 1 / 0.15 | acts late, little offset share |
| precharge PMOS | 0.6 / 0.15 | resets within the 500 ps low phase |
| output equaliser | 0.6 / 0.15 | removes the memory of the last decision (see failures) |
| SR input inverters | 0.42/0.42, 0.42/0.84 | state-independent load on the StrongARM (see failures) |
| SR NAND | 0.84 all | |
| SR output inverters | 0.5 / 1.0 | a deser flop and 25 um of wire (10 fF) |
| DAC unit R | high_po 0.35 x 80 | about 80 kohm: under 100 uA (40 kohm drew 95 uA) |
| DAC Rup, Rsh | 0.35 x 62.7, 0.35 x 129.7 | common mode 0.78 vdd_dac, gain A = 0.285 |
| DAC drivers | 4 / 12 | on-resistance in series with the 2R legs shortens the upper bits: 1/2 um left the MSB carry 1 LSB short, 4/12 um 0.1 LSB |
| DAC decoupling | MIM 5 x 5 (50 fF) a side | holds the outputs against kickback; a full-scale code step settles to 0.1 mV in 15 ns |

## Bench conditions

- Input common mode 14/19 vdd, the CTLE's output common mode (doc/notes/ctle.md):
  1.26 V at 1.71 V, 1.33 V at 1.8 V, 1.39 V at 1.89 V; 400 ohm a side (the
  CTLE's output resistance) and 40 fF a side for the rest of node y.
- Clock 1 GHz CMOS through 50 ohm, 40 ps edges; each q loaded with 10 fF.
- Thresholds: a successive-approximation loop (nattap/slicer_char.py) moves
  the input differential once a cycle, after the decision, by steps
  600/1.7^k mV (17 steps, then 8 dithering cycles averaged); A, B and E are
  found one after the other on the shared input. No noise in transient.
- slicer_dyn holds the thresholds at zero with equal ideal levels at 0.78 vdd
  on the threshold pairs (nominal devices: the threshold is then 0 by symmetry).

## Figures

Nominal devices, run through a development wrapper (model header of the corner,
then the five cell files, then the bench body) in ngspice 45. Corners: tt
(1.80 V, 25 C), ss_hot (1.71 V, 100 C), ss_cold (1.71 V, -40 C), ff_cold
(1.89 V, -40 C), res/cap as the headers set them.

| figure | deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| data step A / B (mV) | slicer_thr | 3.16 / 3.27 | 2.71 / 2.81 | 3.13 / 3.23 | 3.57 / 3.7 |
| error step (mV), ratio to data | slicer_thr | 7.36 / 2.29 | 6.73 / 2.44 | 6.88 / 2.16 | 7.73 / 2.13 |
| offset at code 0, A / B (mV) | slicer_thr | 1.38 / 1.31 | 1.17 / 1.14 | 1.21 / 1.2 | 1.5 / 1.58 |
| offset at code 0, E (mV) | slicer_thr | 3.17 | 2.73 | 3.97 | 4.4 |
| range A: code -128 / 127 (mV) | slicer_thr | -403 / 403 | -345 / 346 | -399 / 399 | -455 / 455 |
| range B: code -128 / 127 (mV) | slicer_thr | -418 / 418 | -358 / 358 | -412 / 412 | -472 / 472 |
| range E: code -128 / 127 (mV) | slicer_thr | -938 / 938 | -858 / 858 | -877 / 877 | -985 / 985 |
| sign-carry step A / B (mV) | slicer_thr | 2.86 / 3.34 | 2.25 / 2.75 | 2.63 / 3.31 | 3.16 / 3.75 |
| end step A / B (mV) | slicer_thr | 3.37 / 3.54 | 2.9 / 3 | 3.76 / 3.95 | 4.04 / 4.12 |
| carry / end step E (mV) | slicer_thr | 6.7 / 5.31 | 5.8 / 5.06 | 7.03 / 4.34 | 8.52 / -1.13 |
| DAC diff step mean / max (mV) | slicer_dac | 4 / 4.01 | 3.8 / 3.81 | 3.8 / 3.81 | 4.2 / 4.21 |
| DAC smallest step (MSB carry) (mV) | slicer_dac | 3.58 | 3.34 | 3.43 | 3.83 |
| DAC full scale (mV) | slicer_dac | 510 | 485 | 485 | 536 |
| DAC output common mode (V) | slicer_dac | 1.4 | 1.33 | 1.33 | 1.47 |
| DAC supply current, max over codes (uA) | slicer_dac | 49.4 | 40.8 | 43.8 | 60.4 |
| t_dec 2 / 8 mV (ps) | slicer_dyn | 160 / 125 | 208 / 163 | 244 / 159 | 123 / 97 |
| t_dec 50 mV (ps) | slicer_dyn | 81.2 | 106 | 85.3 | 63.1 |
| ck to q, 2 mV (ps) | slicer_dyn | 394 | 523 | 577 | 305 |
| kickback at y, differential / common (mV) | slicer_dyn | 6.17 / 84.3 | 4.99 / 63.1 | 5.98 / 69.4 | 7.43 / 112 |
| energy a decision, half flipping / all flipping (fJ) | slicer_dyn | 149 / 169 | 140 / 159 | 129 / 147 | 157 / 179 |
| energy a decision, slicer_err (fJ) | slicer_dyn | 171 | 161 | 148 | 180 |
| input capacitance, precharge / evaluation (fF) | slicer_cin | 3.15 / 7.58 | 3.13 / 7.39 | 3.14 / 7.48 | 3.2 / 7.71 |
| ck capacitance, precharge / evaluation (fF) | slicer_cin | 7.38 / 8.04 | 7.3 / 7.95 | 7.36 / 8.01 | 7.46 / 8.21 |


Reading the table:
- Data slicer step 2.71..3.70 mV over the corners (budget 2.4..4.0); the
  largest local step measured is 4.12 mV (ff_cold, B, code -128 -> -127;
  budget 5). The DAC alone is within +0.3 % / -12 % of its mean step at every
  code (the short one is the MSB carry), and G rises by up to 13 % towards the
  ends, so no step of the full transfer exceeds about 4.2 mV. The sign-carry
  step is the smallest (2.25 mV at ss_hot).
- Range at a data slicer: -345..+346 mV or wider (budget -80 or lower to
  >= 304.4 mV).
- Offset at code 0 is +1.1..+1.6 mV: the DAC's half LSB at code 0 (2*code+1)
  times G, plus a small systematic part. A and B differ by 3..5 % in step:
  the three slicers share y, and the states of the other two (their
  kickback) differ between A's and B's searches.
- Error slicer (m = 2): step 2.13..2.44 times the data step, not exactly 2
  (the wider threshold pair takes more of the tail's current). Its range is
  +-858 mV or wider; its local steps measured (sign carry, top end) are
  positive except at ff_cold's last code (threshold 985 mV, far beyond the
  CTLE's 0.6 Vppd linear range), which steps back 1.1 mV.
- Decision time (ck at vdd/2 to the outputs apart by vdd/2, the 2 mV input
  following an 8 mV input of the other sign): 208 ps at ss_hot (budget 300),
  244 ps at ss_cold.
- Kickback: 5.0..7.4 mV differential at y (budget 5) at +-50 mV inputs with
  three StrongARMs (A, B, E) firing together on one y; 2.3..3.4 mV at +-2 and
  +-8 mV inputs. It is proportional to the input (the data pair's channel
  charge differs with its Vgs as s falls), so it acts as a short loss of a
  few % of the input at the edge and is part of every threshold measured.
  Common-mode kick 63..112 mV.
- Energy a decision at tt: 149 fJ with half the decisions flipping q (as
  random data), 169 fJ when every decision flips; the 10 fF q load counts.
- Input capacitance a side a StrongARM: 7.7 fF at most (evaluation, ff_cold),
  budget 12.
- ck input capacitance of one StrongARM: 8.0 fF tt (8.2 fF ff_cold); a
  slicer_pair presents two StrongARMs plus 5 fF of wire (about 21 fF), a
  slicer_err one (8 fF).
- DAC: output common mode 0.78 vdd_dac (1.33 / 1.40 / 1.47 V at 1.71 / 1.80 /
  1.89 V); differential step 3.80..4.20 mV; supply current 41..60 uA (budget
  100); a full-scale code step (-128 -> 127, tt) settles to 1 mV in 11.7 ns
  and to 0.1 mV in 15.4 ns after the code edge (run folder deck, not a bench).

Not run: the input common-mode sensitivity of G apart from the two settings
above (1.30 V fixed, then 14/19 vdd); the extracted layout; noise.


## Characterisation for the lane

`nattap.slicer_char.threshold_deck(codes_a, codes_b, code_e, vcm=None)` returns
the body of a deck (the caller includes the model header and the cell netlist
first) with one slicer_pair, one slicer_err and three thdac on one input y;
each argument is a signed code or a list of them (one set of codes a list
entry). One set prints `thr_a_mv`, `thr_b_mv`, `thr_e_mv`; n sets print
`thr_a_mv_K` ... for K = 0..n-1. Each set costs 99 ns of simulated time
(24 cycles for the DACs to settle, then 25 cycles for each slicer), about
36 s of CPU at tt. `parse_thresholds(text, n=None)` reads them and raises
ValueError naming the figure when one is missing or not a finite number.
benches/slicer_thr.sp is one such deck (five sets) with summary figures.

## Mismatch

Raw offset at tt, 32 mismatch samples (seeds 101..132): the threshold deck
of nattap.slicer_char at code 0 for A, B and E (DACs included, so their
resistor and driver mismatch counts), with `.param MC_MM_SWITCH=1` after the
tt header and `.option seed=N` before it (the header's own seed line left out,
see failure 8). Figures are thresholds at code 0; the nominal threshold there
is +1.4 mV (A, B) and +3.2 mV (E).

| slicer | mean (mV) | sigma (mV) | min / max (mV) |
|---|---|---|---|
| A (data) | 3.3 | 16.3 | -19.5 / 41.9 |
| B (data) | 6.7 | 15.4 | -27.2 / 36.4 |
| data, A and B pooled (64) | 5.0 | 15.8 | largest 41.9 |
| E (error, m = 2) | 8.3 | 22.2 | -33.6 / 60.1 |

The data slicers' sigma, 15.8 mV, is over the 15 mV budget by 5 %, inside the
sampling error of 32 samples (about +-13 %), so not shown met. The next step
would be the data pair at L = 0.25 (about -5 % sigma, slower by about 20 %,
more input capacitance and kickback); it was not run at all corners. The
largest data offset (42 mV) is about 16 codes at the smallest step, well inside
the trim range. E's offset is larger (its wider threshold pair weighs more), but
the lane's h1 = L++ - L-+ is a difference of two E thresholds, so E's own
offset cancels there.

## Design failures met

1. **Hysteresis from the SR latch load** (tt, first cut): with the NAND inputs
   straight on the StrongARM outputs, +10 mV and +2 mV inputs were decided as
   negative after a negative decision. Cause: a NAND input's gate capacitance
   depends on the latch state (channel formed or not), so the two StrongARM
   outputs saw different loads depending on the last decision, and the pairs'
   pre-gain is only about 2 at a 1.3 V input common mode. Fix: two small
   inverters between each StrongARM output and the latch.
2. **Memory of the last decision at ss_hot**: a +2 mV input after -8 mV was
   decided negative (t_dec read 2.1 ns). Cause: the output that fell came back
   13 mV below the other at the end of precharge (slow precharge tail; the
   cross-coupled pair lifts the other output above vdd). Fix: a 0.6 um PMOS
   equaliser between outp and outn on ck low. (An equaliser between xp and xn
   was tried and dropped: 1.4 mV residue only, and it cost energy.)
3. **DAC MSB carry one LSB short**: with 1/2 um leg drivers the step at code
   -1 -> 0 was -0.34 mV (nominal 6.2 mV). Cause: driver on-resistance (about
   0.8 kohm) adds to the 2R legs and not to the series R. Fix: 4/12 um drivers
   (carry step 0.9 of nominal).
4. **xhigh_po too slow to simulate**: a DAC of res_xhigh_po cost about 1.7 ms a
   time step (its body resistance is a voltage-dependent expression); a bench
   with three DACs ran 8 minutes for 132 ns. Fix: res_high_po (linear body),
   longer resistors. The DAC also dropped one inverter a bit (48 -> 32 MOSFETs).
5. **DAC current**: unit R 40 kohm drew 95 uA (limit 100). Fix: 80 kohm.
6. **Offset**: first sizes (pairs L = 0.15, latch NMOS 1 um) gave about 22 mV
   raw offset sigma (12 samples, tt). Pairs at L = 0.25 gave 17 mV, the latch
   NMOS at 2/0.25 16 mV, both together 13 mV but 330 ps for 2 mV at tt. Chosen:
   pairs L = 0.2, latch NMOS 2/0.15.
7. **Threshold step spread over corners**: with the DAC common mode at 0.72 vdd
   and the bench input fixed at 1.30 V, the data step was 2.21 mV at ss_hot and
   3.8 mV at ff_cold, and the range at ss_hot 301 mV (< 304.4). Cause: G follows
   the ratio of the two pairs' overdrives; the starved lower threshold gate
   compressed the ends at ss_hot. Fix: DAC common mode 0.78 vdd, and the
   benches drive the input at the CTLE's own common mode (14/19 vdd), which
   also tracks vdd; the spread became 2.45..3.34 mV, then the gain A was raised
   by 1.10 to centre it.
8. **Measurement faults found and fixed in the benches**: a single output
   crossing vdd/2 timed the common droop (both outputs fall to about 0.45 vdd
   first), not the decision: t_dec is now the outputs apart by vdd/2. The
   successive-approximation loop's reach (970 mV) was short of a jump from B at
   -0.4 V to E at +0.65 V and clipped E's range: reach now 1457 mV. A
   `.option seed` after the model header does not change the mismatch draws
   (the header's own `.option seed=1` wins): the mismatch runs put the seed
   first and drop the header's.
