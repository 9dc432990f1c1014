# Slicers and threshold DAC

Cells: `spice/strongarm.sp`, `spice/srlatch.sp`, `spice/slicer_pair.sp`,
`spice/slicer_err.sp`, `spice/thdac.sp`. Benches: `benches/slicer_thr.sp`,
`benches/slicer_dac.sp`, `benches/slicer_dyn.sp`, `benches/slicer_cin.sp`.
Characterisation for the lane: `nattap/slicer_char.py` (tests in
`tests/test_slicer_char.py`).

This note records the schematic design of plan revisions 4 and 5 and its figures. Later
revisions changed the cells (doc/architecture_changes.rst sections 14 and 15; each cell's
comments give its present sizes and their reasons): revision 6 put the latch's cross-coupled NMOS
in low-Vt and made srlatch a NOR latch sized for the drawn wiring; revision 7 widened the
precharge and equaliser PMOS to 1.5 um and raised the DAC's gain to A = 0.324 (Rsh = 2.45 R,
580.6 um). The rows below marked "revision 7" are the present sizes; the others' figures are of
the earlier cells.

## Topology

- **strongarm** (`inp inn tp tn ck outp outn vdd vss params: tmul=1`): NMOS data
  pair and threshold pair on shared drains xp/xn and one tail node s; clocked
  tail NMOS; cross-coupled NMOS (sources on xp/xn) and PMOS; four precharge
  PMOS and one PMOS equaliser between outp and outn. ck high evaluates (the
  decision is taken on the rising edge), ck low precharges all four nodes to
  vdd. The threshold pair is cross-wired (tp on the inn side), so the decision
  is v(inp)-v(inn) > G*(v(tp)-v(tn)); outn falls for "above". Threshold pair
  width is tmul x 2 um: tmul = 1 in slicer_pair, tmul = 2 in slicer_err (a width factor, not the instance multiplier m).
- **srlatch**: each StrongARM output drives a 0.42/0.42 um inverter and a
  0.42/0.84 um inverter, then a NAND SR latch, then one output inverter on
  each latch node (q and qb). s_n = the StrongARM's outn, r_n = outp. q holds
  through the precharge (both inputs high) until the next decision 1 ns later.
- **slicer_pair**: two StrongARMs (tmul = 1), A on (tap, tan), B on (tbp, tbn),
  each with its srlatch; 5 fF on ck for 25 um of wire between them.
- **slicer_err**: one StrongARM with tmul = 2 and its srlatch.
- **thdac**: two R-2R ladders of res_high_po (unit R res_high_po_1p41,
  l = 237 um, 54.9 kohm at tt; 2R = two units in series). The outp ladder
  takes u = code + 128 (sign bit inverted), the outn ladder 255 - u, each bit
  through two 6/18 um inverters from vdd_dac. Each ladder output has
  Rup = 0.787 R to vdd_dac (common mode 0.78 vdd_dac) and a shunt Rsh = 2.06 R
  across the outputs (differential gain A = 0.308):
  v(outp)-v(outn) = A*vdd_dac*(2*code+1)/256. 50 fF MIM a side and 8 fF of
  wire on each output.

## Sizes and their reasons

| device | size (um) | reason |
|---|---|---|
| data pair | 4 / 0.2, 2 fingers | offset against input capacitance: L = 0.2 cut its offset share 1.15x for 33 % more gate; L = 0.25 made the 2 mV decision 330 ps at tt |
| threshold pair | 2m / 0.2 | half the data width keeps its mismatch (referred through G) below the data pair's; same L so G tracks over corners |
| tail | 4 / 0.15 | s drops in about 20 ps; 3 um changed kickback by 2 % only |
| latch NMOS | 2 / 0.15 | with 1 um its mismatch, divided by the pairs' pre-gain of about 2, was half the offset; L = 0.25 halved it but slowed regeneration twofold |
| latch PMOS | 1 / 0.15 | acts late, little offset share |
| precharge PMOS | 1.5 / 0.15 (revision 7; 0.6 before) | resets every node within the 500 ps low phase against the drawn wiring; at 0.6 the extraction's outputs began each evaluation 3..7 mV apart at ss_cold (doc/failures.rst P30) |
| output equaliser | 1.5 / 0.15 (revision 7; 0.6 before) | removes the memory of the last decision (see failures) |
| SR input inverters | 0.42/0.42, 0.42/0.84 | state-independent load on the StrongARM (see failures) |
| SR NAND | 0.84 all | |
| SR output inverters | 0.5 / 1.0 | a deser flop and 25 um of wire (10 fF) |
| DAC unit R | high_po_1p41, l = 237 um (54.9 kohm) | mismatch (plan W6): 0.114 % a unit by the kit's figures, no data slicer step above 5 mV in 40,000 Monte Carlo draws (below); 55 kohm keeps the poly's settling to 76 ns at 58..91 uA (limit 100) |
| DAC Rup, Rsh | 1.41 x 186.3, 1.41 x 580.6 (revision 7; 488.1 before) | common mode 0.78 vdd_dac, gain A = 0.324 (0.308 before): the drawn pair's threshold gain is about 13 % below the schematic's, and A = 0.308 left h1_top at 0.845 at ss_hot |
| DAC drivers | 6 / 18 | on-resistance in series with the 2R legs shortens the upper bits: 1/2 um left the MSB carry 1 LSB short (80 kohm units); at 55 kohm 4/12 um 0.13 LSB, 6/18 um 0.08..0.12 LSB |
| DAC decoupling | MIM 5 x 5 (50 fF) a side | holds the outputs against kickback; the ladders' own poly (0.9 pF a ladder) sets the settling |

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

The threshold and DAC rows are of the kit-size DAC (1.41 um units, A = 0.308), schematic.
slicer_dac: `signoff sim signoff/nattap.toml slicer_dac --corner X`. slicer_thr*: the code sets
of benches/slicer_thr.sp (nattap.slicer_char.threshold_deck) with 90 cycles of DAC settling
before each set instead of 24, run-folder decks on the sign-off tool's headers. The bench as
committed (24 cycles) reads slicer A, the first searched after each code change, off wherever
the codes jump far: sign carry 8.4 / 6.7 mV and end step 10.0 / 8.4 mV at ss_hot / ss_cold
(4.2 at tt), range at code -128 -364 / -425 mV against -372 / -432, because the wider units
settle in 71..76 ns there (failure 11 below); B's and E's figures agree within 0.3 mV. The other rows
(t_dec and after) are of the earlier DAC and were not rerun.

| figure | deck | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| data step A / B (mV) | slicer_thr* | 3.41 / 3.53 | 2.92 / 3.02 | 3.39 / 3.50 | 3.86 / 4.00 |
| error step (mV), ratio to data | slicer_thr* | 7.62 / 2.20 | 6.98 / 2.35 | 7.06 / 2.05 | 7.43 / 1.89 |
| offset at code 0, A / B (mV) | slicer_thr* | 1.38 / 1.44 | 1.25 / 1.27 | 1.27 / 1.31 | 1.63 / 1.56 |
| offset at code 0, E (mV) | slicer_thr* | 3.50 | 2.87 | 4.06 | 4.44 |
| range A: code -128 / 127 (mV) | slicer_thr* | -435 / 435 | -372 / 372 | -432 / 433 | -493 / 493 |
| range B: code -128 / 127 (mV) | slicer_thr* | -450 / 450 | -385 / 386 | -446 / 446 | -510 / 510 |
| range E: code -128 / 127 (mV) | slicer_thr* | -971 / 971 | -890 / 890 | -900 / 900 | -948 / 948 |
| sign-carry step A / B (mV) | slicer_thr* | 2.94 / 3.37 | 2.45 / 2.92 | 2.79 / 3.40 | 3.44 / 3.79 |
| end step A / B (mV) | slicer_thr* | 3.76 / 3.78 | 3.17 / 3.14 | 4.20 / 3.81 | 4.05 / 4.53 |
| carry / end step E (mV) | slicer_thr* | 7.29 / 5.23 | 5.98 / 4.91 | 7.30 / 3.58 | 8.83 / -4.66 |
| DAC diff step mean / max (mV) | slicer_dac | 4.33 / 4.34 | 4.12 / 4.13 | 4.12 / 4.13 | 4.55 / 4.56 |
| DAC smallest step (MSB carry) (mV) | slicer_dac | 3.89 | 3.64 | 3.73 | 4.18 |
| DAC full scale (mV) | slicer_dac | 552 | 525 | 525 | 580 |
| DAC output common mode (V) | slicer_dac | 1.402 | 1.332 | 1.332 | 1.472 |
| DAC supply current, max over codes (uA) | slicer_dac | 72.5 | 58.4 | 62.7 | 91.1 |
| DAC full-scale code step, settled to 0.1 / 1 mV (ns) | run folder | 54.2 / 40.7 | 76.1 / 56.9 | 70.8 / 53.0 | 36.8 / 27.7 |
| t_dec 2 / 8 mV (ps) | slicer_dyn | 160 / 125 | 208 / 163 | 244 / 159 | 123 / 97 |
| t_dec 50 mV (ps) | slicer_dyn | 81.2 | 106 | 85.3 | 63.1 |
| ck to q, 2 mV (ps) | slicer_dyn | 394 | 523 | 577 | 305 |
| kickback at y, differential / common (mV) | slicer_dyn | 6.17 / 84.3 | 4.99 / 63.1 | 5.98 / 69.4 | 7.43 / 112 |
| energy a decision, half flipping / all flipping (fJ) | slicer_dyn | 149 / 169 | 140 / 159 | 129 / 147 | 157 / 179 |
| energy a decision, slicer_err (fJ) | slicer_dyn | 171 | 161 | 148 | 180 |
| input capacitance, precharge / evaluation (fF) | slicer_cin | 3.15 / 7.58 | 3.13 / 7.39 | 3.14 / 7.48 | 3.2 / 7.71 |
| ck capacitance, precharge / evaluation (fF) | slicer_cin | 7.38 / 8.04 | 7.3 / 7.95 | 7.36 / 8.01 | 7.46 / 8.21 |


Reading the table:
- Data slicer step 2.92..4.00 mV over the corners. The DAC alone is within
  +0.3 % / -12 % of its mean step at every code (the short one is the MSB
  carry); G rises from the centre towards the ends, by about 23 % at ff_cold (a
  fifth-order polynomial fitted to slicer A's thresholds at ten codes, 0.25 mV
  residual), so the largest steps are at the range's ends: 4.53 mV (B) and
  4.05 mV (A) at ff_cold in the table, 4.57 / 4.61 mV for A with the other
  two slicers at code 0 (a run of A alone at codes -128, -127, 126, 127), at
  the 4.6 mV aimed for (5 mV row less 0.4 mV for resistor mismatch). Within
  trim +- 0.85 h0max, where h1 lives, the largest nominal step at ff_cold is
  3.93 mV. The sign-carry step is the smallest (2.45 mV at ss_hot).
- Range at a data slicer: -372..+372 mV or wider at ss_hot, the smallest-step
  corner, against 0.85 h0max + 80 mV = 364.75 mV with h0max = 335 mV (the
  front end's largest main cursor, 315.8 mV at ss_cold and CTLE code 7, plus
  5 %, rounded up to 5 mV: doc/notes/frontend.md): 2.1 % to spare.
- A slicer's threshold also moves with the other slicers' codes (their
  kickback on the shared y depends on their threshold pairs' gate voltages):
  A at code -128, ff_cold, is -500.8 mV with B and E at code 0 and -513.9 mV
  with both at +127. The tables hold A, B and E at the code sets above.
- Offset at code 0 is +1.1..+1.6 mV: the DAC's half LSB at code 0 (2*code+1)
  times G, plus a small systematic part. A and B differ by 3..5 % in step:
  the three slicers share y, and the states of the other two (their
  kickback) differ between A's and B's searches.
- Error slicer (tmul = 2): step 1.89..2.35 times the data step, not exactly 2
  (the wider threshold pair takes more of the tail's current). Its top is
  890 mV or more (ss_hot; 971 / 900 / 948 mV at tt / ss_cold / ff_cold)
  against 1.85 h0max + 80 mV = 699.75 mV; its local steps measured (sign
  carry, top end) are positive except at ff_cold's last code (threshold
  948 mV, far beyond the CTLE's 0.6 Vppd linear range), which steps back
  4.7 mV.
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
- DAC: output common mode 0.779 vdd_dac (1.332 / 1.402 / 1.472 V at 1.71 /
  1.80 / 1.89 V); differential step 4.12..4.55 mV; supply current 58..91 uA
  (budget 100); a full-scale code step (-128 -> 127, the outputs loaded by
  4 fF each) settles to 0.1 mV in 54 / 76 / 71 / 37 ns after the code edge at
  tt / ss_hot / ss_cold / ff_cold (run-folder deck, not a bench): the units'
  poly capacitance (36 fF each, 0.9 pF a ladder, distributed). Anything that
  changes a code and then reads a threshold waits that long: the threshold
  search (nattap.slicer_char's SETTLE_CYC, 24 cycles) and the logic's DAC
  settle register (4 cycles of 125 MHz by default) need 90 and 10 cycles.
  The earlier 0.35 x 80 um units settled in 15 ns.

Not run: the input common-mode sensitivity of G apart from the two settings
above (1.30 V fixed, then 14/19 vdd); the extracted layout; noise.


## Threshold DAC against resistor mismatch (plan W6)

Requirement: at most 1 % probability that any of the four data slicers has an
adjacent-code step above 5 mV within trim +- 0.85 h0max at the largest-step
corner (ff_cold). Method: a resistor-only Monte Carlo of the two ladders
(run-folder script; the kit's figures from libs.tech/combined/continuous: body
sigma 2.06 %/sqrt(w l), head 345.8 ohm um / (w + 0.156 um) with sigma
6.3 %/sqrt(w), every unit drawn), applied to the measured nominal step profile
at ff_cold (the DAC's own .op transfer at all 256 codes times the slicer's
local gain), trims drawn from the raw offset (sigma 15.8 mV, clipped at the
80 mV trim headroom), span trim +- 74 codes (0.85 x 335 mV over the 3.87 mV
mean step), 40,000 draws:

| unit (R about 55 kohm) | sigma a unit | P(one slicer > 5 mV) | P(any of four) | 99.99 % worst step |
|---|---|---|---|---|
| 0.35 x 54 um | 0.49 % | 14 % | 45 % | 8.4 mV |
| 0.69 x 115.5 um | 0.24 % | 0.71 % | 2.8 % | 5.8 mV |
| 1.41 x 237 um (chosen) | 0.114 % | 0 in 40,000 | 0 in 40,000 | 4.56 mV |

With a flat profile (every step at 4.5 mV, the plan review's assumption) the
same units give 96 % (0.35 um, 80 kohm), 38 % (1.41 um), 1.9 % (2.85 x 481 um)
and 0 (5.73 x 968 um); the measured profile is lower inside the span (3.93 mV at
most) because G is smallest at the centre. The chosen unit's MSB carry has a
sigma of 0.09 LSB. Wider units were not taken: 2.85 x 481 um settles to 0.1 mV
in 214 ns at tt (the poly's RC grows as l squared), and a lower R to shorten
them draws more than 100 uA.

Area (drawn poly bodies, one DAC): 50 units of 1.41 x 237 um plus Rup and Rsh,
about 17,900 um2 (the earlier units about 1,500 um2); five DACs about
0.09 mm2 before spacing. Settling and current: table above.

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
| E (error, tmul = 2) | 8.3 | 22.2 | -33.6 / 60.1 |

The data slicers' sigma, 15.8 mV, is over the 15 mV budget by 5 %, inside the
sampling error of 32 samples (about +-13 %), so not shown met. The next step
would be the data pair at L = 0.25 (about -5 % sigma, slower by about 20 %,
more input capacitance and kickback); it was not run at all corners. The
largest data offset (42 mV) is about 16 codes at the smallest step, well inside
the trim range. E's offset is larger (its wider threshold pair weighs more), but
the lane's h1 = L++ - L-+ is a difference of two E thresholds, so E's own
offset cancels there.

## The drawn pair (layout/slicer_pair.tcl)

`make layout` runs the Magic script (the kit's device generators, one finger a device, the
script's own procedures for straight wires and vias) into build/layout/slicer_pair.gds;
`make layout-png` renders doc/layout_slicer_pair.png with KLayout's Python module.
signoff/slicer_pair.toml (kind analog) judges it: DRC (the kit's KLayout deck and Magic's full
rules), LVS against slicer_pair.sp with strongarm.sp and srlatch.sp, a C extraction, bench
pair_dyn at the four corners, and the layout fault tests/faults/slicer_pair_drain_open.patch
(one drain strap left off xp), which LVS catches.

Floorplan (fourth cut): StrongARM A on the left, B its mirror image on the right, the shared
inputs and the clock on the pair's axis; each StrongARM is its own mirror image about its own
axis (every p-side device and wire onto its n-side twin), with the data and threshold fingers
in shared-drain pairs (each side's two data fingers share one 0.58 um2 drain, as the schematic's
nf = 2 device), dummies at the row ends; the NMOS latch and PMOS latch as two inverter columns
(mn1 under mp1, mn2 under mp2) with the cross-coupling on metal 2 over the NMOS row; the
precharge and equaliser fingers on one diffusion strip above with their clock bar on top; the
clock a T on metal 4 whose arms span each StrongARM symmetrically; the SR latches above, their
input inverters beside the StrongARM outputs; a substrate ring (vss) and an n-well ring
(vdd_slc); all 11 ports labelled on metal in the top cell.

| cut | offset at tt, extracted | oap/oan wiring | xp/xn | pair_dyn tt / ss_hot / ss_cold / ff_cold (ps) |
|---|---|---|---|---|
| 1: halves not mirror images | -12 mV | 6.80 / 7.06 fF | 5.09 / 5.14 fF | +2 mV 201 / 271 / 238 / 155, -2 mV never |
| 2: each StrongARM its own mirror image | -4.5 mV | 6.69 / 6.66 | 3.55 / 3.54 | +2 mV 223 / 292 / 311 / 172, -2 mV never |
| 3: clock a symmetric T on metal 4 | +1.0..+1.5 mV | 5.78 / 5.82 | 3.61 / 3.59 | 313 / 383 / none in 500 ps / 259 |
| 4: the latch as two inverter columns | about +0.2 mV | 2.89 / 2.91 | 2.76 / 2.76 | 217.9 / 282.6 / 352.6 / 168.5 |

Each cut's figures are its own sign-off run's (`signoff run signoff/slicer_pair.toml`) and a
staircase input on its extraction for the offset; every cut had DRC 0 and LVS match. The
fourth cut's area is 509.04 um2, its wiring 104.6 fF in all. On the schematic the same bench
gives 158.2 / 206.0 / 240.6 / 121.2 ps: the devices are sized for the schematic's loads, and on
the fourth cut's ss_cold extraction the 0.57 fF between outn and outp alone is worth about
64 ps. The row (300 ps) is missed at ss_cold; the lane stays on the schematic (doc/failures.rst
P5..P16, N1..N4).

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
9. **DAC range short of the largest main cursor** (plan revision 4, G2): with
   A = 0.285 the data slicer's range at ss_hot was 345 mV, and the front end's
   main cursor reaches 315.8 mV (ss_cold, CTLE code 7), so h0max = 335 mV needs
   364.75 mV. Fix: Rsh 1.61 R -> 2.06 R (A = 0.308): 372 mV. A first step to
   A = 0.311 gave 373.5 mV but end steps of 4.58..4.60 mV at ff_cold; the gain
   was brought back 0.8 %. Between the range at ss_hot and a 4.6 mV largest
   step at ff_cold there is about 1.2 %, because G rises about 23 % from the centre
   to the ends at ff_cold.
10. **DAC mismatch** (plan W6): the 0.35 x 80 um units give a 45 % chance
   (measured profile) that one of four data slicers steps above 5 mV. Fix:
   1.41 x 237 um units at 55 kohm (0 in 40,000 draws); 0.69 um units gave
   2.8 %, and 2.85 um units settle in 214 ns. At 55 kohm the 4/12 um drivers
   left the MSB carry 0.13 LSB short: 6/18 um.
11. **Threshold bench and the slower DAC**: the wider units' poly settles a
   full-scale code step to 0.1 mV in 76 ns at ss_hot; the threshold search
   starts 24 cycles after a code change, so slicer A (searched first) read a
   sign-carry step of 8.4 mV and an end step of 10.0 mV at ss_hot (2.45 and
   3.17 mV with 90 cycles). Fix needed in nattap/slicer_char.py: SETTLE_CYC
   90 (and benches/slicer_thr.sp regenerated); figures above are from 90.

