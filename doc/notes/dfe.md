# dfe: the one-tap loop-unrolled DFE at work in transistors

Bench `dfe` (`python3 -m nattap.dfe_bench`, a command bench of `signoff/nattap.toml`, every
corner); tests `tests/test_dfe_bench.py`; fault `tests/faults/deser_mux_select.patch`. The
capture bench of rank 1 (`benches/capture.sp`, review G5) is at the end of this note.

## The bench

- **Circuit.** Both slicer_pair cells (even on ck_e, odd on ck_o) with their four thdac, clkbuf
  and deser, loaded as in `spice/rx_lane.sp`: y wire 20 fF a side, SR outputs 12 fF, q, err_s and
  clk125 5 fF each. The error slicer is its measured capacitance (benches/slicer_cin.sp,
  evaluation, tt): 7.6 fF a side on y, 8.0 fF on ck_e; deser's error input is held low. A real
  slicer_err with its thdac cost 25 % more CPU (below) and this bench checks no error decision.
- **Clock.** ckp/ckn 1 GHz CMOS through 50 ohm, 40 ps 20-80 % edges.
- **y.** A differential PWL behind 400 ohm a side (the CTLE's output resistance) at the CTLE's
  output common mode (14/19 vdd): a seeded PRBS7 (seed 0x35) convolved with the pulse below, one
  level a UI with 80 ps 20-80 % edges, the symbols centred on ckp's edges plus 140 ps (the clock
  path measured here is 120..173 ps; y is flat for 367 ps of each UI). y starts in the pattern's
  steady state: the ISI of the eight bits before the first symbol is in the first levels.
- **Codes and thresholds.** The DAC's static transfer is read at the corner (one thdac, one .op a
  code, 256 codes). The data codes are trim +- h1 with h1 = 90 mV (the pulse's): a threshold
  search (nattap.dfe_bench.search_deck) measures slicers A and B of one slicer_pair, clocked by
  ck_e from clkbuf and loaded as this bench's even phase, at the codes that the DAC's transfer
  gives with a guessed gain G = 0.82; the gain G measured there and each slicer's residual move
  the codes, and a second search measures the thresholds at the moved codes. The eye is taken
  at those measured thresholds. The odd pair gets the same codes (the same cells, nominal
  devices). The codes do not come from model/params/CORNER.json yet: that table does not exist.
- **Compare.** 16 words (128 bits: one PRBS7 period and one bit) on both clk125 edges from 10 ns
  on, against the bits sent at the best alignment (nattap.prbs.compare; no reset, the alignment
  is arbitrary). y is sampled at each bit's ck_e or ck_o rising edge (vdd/2), measured in the run.

### The pulse

Cursors at the source, mV: h0..h6 = 180, 90, 70, 35, 15, 7, 3 (h1 = 0.5 h0). Peak distortion:
2 (h0 - |h1| - sum|h2..h6|) = -80 mV without the DFE, 2 (h0 - sum|h2..h6|) = +100 mV with the
one-tap DFE. The tail ends 5 UI after h1, so every 7-bit window, and with it every pattern that
sets either height, is in one PRBS7 period; 12 of the 127 windows leave y on the wrong side of
zero without the DFE (review W8 asks for at least 5). At the slicer input the fitted cursors
over the corners are h0 176.0..179.4, h1 88.2..89.8, h2 68.6..69.8, h3 34.3..34.9, h4 14.7..15.0,
h5 6.9..7.0, h6 2.9..3.0 and h7, h8 0.0 mV.

## Figures (schematic)

Run: `signoff sim signoff/nattap.toml dfe --corner CORNER` on the tree of commit 3812942
(clkbuf's rebuilt ck_d chain and deser's rank-1 flop, doc/failures.rst D7).

| corner | errors / bits | eye_dfe_mv | eye_nodfe_mv | nodfe_wrong | h1_ratio | h0 (mV) | thresholds A / B (mV) | codes A / B | searches | clock path (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 128 | 97.7 | -76.0 | 12 | 0.501 | 178.1 | 89.54 / -89.88 | 26 / -27 | 2 | 140.8 | 205.8 |
| ss_hot | 0 / 128 | 96.9 | -76.5 | 12 | 0.500 | 178.9 | 90.62 / -90.96 | 30 / -31 | 2 | 172.0 | 184.6 |
| ss_cold | 0 / 128 | 97.4 | -75.3 | 12 | 0.500 | 179.4 | 88.37 / -88.76 | 26 / -27 | 1 | 172.4 | 189.3 |
| ff_cold | 0 / 128 | 94.5 | -74.0 | 12 | 0.501 | 176.0 | 89.44 / -89.58 | 26 / -27 | 2 | 119.9 | 213.2 |

Before rank 1 was mended (the tree after commit e0b8070) ss_cold gave 15 errors in 128 bits, the
other corners the same figures within 0.1 mV; the paragraph below records that failure.

- eye_dfe_mv is the DFE-corrected eye of the run's own y at the slicers' sampling instant and
  at their measured thresholds (nattap.eye.dfe_eye, h1 = (thr_a - thr_b)/2, y less the
  thresholds' centre); eye_nodfe_mv is the same eye with h1 = 0 at its best phase. Both hold the
  slicers' kickback on y at the sampling instant.
- The threshold gain G measured by the first search: 0.782 tt, 0.723 ss_hot, 0.813 ss_cold,
  0.741 ff_cold.
- CPU: getrusage of the bench and its children (dfe.cpu_s), on a shared machine (load 4..10).
  The PRBS run (74.5 ns at a 20 ps largest step) is about 85 % of it (185 s at tt); the DAC's
  transfer 11 s; each search 8..12 s.

**ss_cold failed (before the mend): 15 of 128 bits wrong.** Every slicer decision is right (each SR output against
y and its threshold at the sampling instant, 0 mismatches). Rank 1 of deser misses 13 of 280
captures (a rerun of the ss_cold PRBS deck saving deser's nodes): all are odd outputs (qa_o 10,
qb_o 3) rising 251..269 ps before ck_d's vdd/2 crossing, from decisions at 25..141 mV of
overdrive, 488..505 ps from ck_o to the SR output; other rising changes 267..271 ps before the
edge are captured. At ss_cold every odd output changes about 250..300 ps before ck_d whatever its
overdrive, so the capture is on the edge: ck_d's rising edge there is 236 ps (20-80 %), and the
rank-1 flop's setup time with that clock is about 268 ps, against the 147 ps characterised in
doc/notes/deser.md. The capture bench below shows the same at ss_cold (rank1_errors 8). The
fix went into deser and clkbuf: ck_d's chain rebuilt and sized to its load, rank 1 a flop of
its own (deser_r1) on its own clock pair (doc/failures.rst D7, doc/notes/deser.md).

## Fault: the decision-mux select inverted

`tests/faults/deser_mux_select.patch` swaps the two data ports in the header of the subcircuit
deser_mux, so muxes 2..7 pass qb when the previous decided bit is 1 and qa when it is 0. The
sign-off tool applies it to a copy of the tree and reruns bench dfe at every corner (CI run of
commit 3812942, `signoff run signoff/nattap.toml`, faults section):

| corner | errors / bits (fault) | errors / bits (clean) |
|---|---|---|
| tt | 25 / 128 | 0 / 128 |
| ss_hot | 24 / 128 | 0 / 128 |
| ss_cold | 24 / 128 | 0 / 128 |
| ff_cold | 25 / 128 | 0 / 128 |

Every other figure is unchanged under the fault (the stimulus and the thresholds are the same).

## Measurements met on the way

- **The StrongARM's threshold moves with its clock edge.** At tt, codes 26 / -27, with a
  slicer_err beside the pair: nattap.slicer_char's deck (clock straight onto the slicers, 40 ps
  0-100 % edges) 89.78 / -89.81 mV; the same search as this bench's with that clock 90.63 /
  -91.01; with 67 ps 0-100 % edges 93.50 / -94.06; through clkbuf 95.19 / -95.62 mV. ck_e's
  rising edge from clkbuf is 99 ps 20-80 % at tt (90 ff_cold, 115 ss_hot, 127 ss_cold) in this
  bench. Thresholds measured with an ideal clock are about 6 % low for slicers clocked by clkbuf.
- **The error slicer's kickback moves the data thresholds.** At tt, codes 25 / -26, through
  clkbuf: 91.26 / -92.02 mV with a slicer_err (code 0) beside the pair, 86.71 / -87.11 mV with
  its capacitance alone. This bench measures its thresholds in its own configuration.
- **Time step.** y at the sampling instants against a 10 ps run (tt, 25 ns): 20 ps largest step
  within 1.45 mV (0.68 mV rms), 40 ps within 4.1 mV (2.3 mV rms); 20 ps before the instant both
  agree within 0.14 and 2.9 mV. The instant lies in the slicers' kickback (y moves 5.2 mV in the
  50 ps before it). 40 ps saved 11 % of the iterations; the bench keeps 20 ps, as the lane.
- **CPU of the threshold DACs.** 10 ns of the PRBS deck at tt: 33.1 s with the five thdac, 20.1 s
  with DC sources at their outputs (a measurement only), 30.0 s with five idle thdac added to
  that: each thdac costs about 2 s in 10 ns. With the slicer_err and its thdac: 29.1 and 33.2 s,
  without (this bench): 23.0 and 26.6 s (two runs each, back to back).

## The capture bench (benches/capture.sp, review G5)

Rank 1 of deser behind the real slicers: clkbuf, both slicer_pair, slicer_err, the five thdac
(codes +16 / -17 / 0, at the DAC's own 0.78 vdd common mode) and deser, loaded as in rx_lane. A
successive-approximation loop in the deck first finds the odd A slicer's threshold at its code
(13 steps, 20/1.7^k mV); y is then that threshold plus an overdrive of +od for one clock cycle
and -od for the next, od = 1, 3, 10, 30, 100 and 300 mV. setup_ps is the worst time from an odd
output's change to the next ck_d rise, hold_ps the worst from the ck_d rise before an even
output's change to it; rank1_errors counts rank-1 captures that differ from the SR output at the
capturing edge. Run: `signoff sim signoff/nattap.toml capture --corner CORNER` (schematic).

The figures after rank 1 was mended are in doc/notes/deser.md (windows at least 115.7 ps,
rank1_errors 0 at every corner). Before it (commit e0b8070), at ss_cold rank 1 missed the qa_o
changes at 1..30 mV of overdrive (rank1_errors 8) while both windows (129 / 138 ps) met the
project's 100 ps rows: the flop's setup time with ck_d's 236 ps edge was about 268 ps, not the
147 ps that the margin assumed.

## Not run

- Mismatch: nominal devices only; the odd pair takes the even pair's codes.
- The data codes from the model's committed tables (model/params/CORNER.json), which revision
  4 names, once they exist.
- A slicer_err in the PRBS run (its capacitance stands in, above); err_s is not checked here.
