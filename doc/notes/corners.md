# Crossed corners

The locked corners are tt, ss_hot, ss_cold and ff_cold (signoff/nattap.toml). The
specification's ranges (1.8 V +-5 %, -40 to 100 C, the kit's process and passive corners) also
allow crossings that the locked four don't cover. Each block's shortest bench ran once at four of
them, outside CI, from `make corners` (configuration `corners/crossed.toml`, logs in
`build/corners/`, not committed). All figures are from the schematic (no layout is extracted).

| crossing | process | vdd (V) | temp (C) | passives (res, cap) | what it crosses |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.89 | -40 | high, high | slow and cold at high supply |
| ff_hot_lv | ff | 1.71 | 100 | low, low | fast and hot at low supply |
| ss_hot_rlow | ss | 1.71 | 100 | low, low | slow transistors against fast (low) passives |
| ff_cold_rhigh | ff | 1.89 | -40 | high, high | fast transistors against slow (high) passives |

Run: `make corners` on the tree of 2026-12-21 (clkbuf's nine-stage ck_d chain and deser's
rank-1 flop, doc/failures.rst D7), four crossings in parallel, each bench after the other:
4,297 CPU s, 948 s wall on 8 cores (/usr/bin/time of make).

## Figures against the blocks' limits

| bench: figure (limit) | ss_cold_hv | ff_hot_lv | ss_hot_rlow | ff_cold_rhigh |
|---|---|---|---|---|
| ctle: peaking at 1 GHz, code 7, dB (>= 7 at the slow corners) | 12.37 | 9.42 | 9.31 | 12.21 |
| ctle: DC gain, dB / bandwidth, GHz | -2.70 / 5.78 | -3.28 / 7.15 | -2.98 / 6.49 | -2.87 / 6.46 |
| ctle: output common mode, V / supply current, mA | 1.390 / 1.99 | 1.262 / 2.19 | 1.259 / 2.24 | 1.396 / 1.94 |
| slicer_dyn: decision time at 2 / 8 / 50 mV, ps (2 mV <= 300, row pair_decide_2mv) | 172 / 127 / 76 | 154 / 123 / 83 | 208 / 163 / 106 | 123 / 97 / 63 |
| slicer_dyn: kickback at y, differential, mV (plan budget 5) | 6.37 | 6.05 | 4.99 | 7.43 |
| slicer_dyn: energy a decision, fJ | 162 | 138 | 140 | 157 |
| clkbuf_timing: ckp to ck_e, ps / duty ck_e, % (error <= 3) / skew, ps (<= 10) | 137.8 / 50.07 / 2.9 | 130.4 / 50.77 / 2.0 | 163.8 / 50.82 / 2.8 | 112.9 / 50.04 / 2.0 |
| clkbuf_timing: ck_o to ck_d, ps / power, mW | 629.9 / 1.04 | 580.7 / 0.90 | 786.6 / 0.88 | 462.0 / 1.06 |
| clkbuf_timing: rank 1's setup / hold time, ps (rank1_fail) | 10.1 / 13.9 (0) | -6.3 / 38.5 (0) | 15.8 / 23.6 (0) | -4.3 / 32.4 (0) |
| deser_timing: clk125 to q min / max, ps; q to next clk125 min, ps | 1552 / 1813; 2209 | 1726 / 1794; 2163 | 1533 / 1697; 2282 | 1700 / 1871; 2135 |
| capture: setup / hold window at the pins, ps (>= 100, project rows) | 134.5 / 190.9 | 169.2 / 194.6 | 189.9 / 133.0 | 117.9 / 253.1 |
| capture: rank-1 errors (0) | 0 | 0 | 0 | 0 |
| model: h1_top ratio (>= 0.85) / h1_floor, mV (<= 0) | not run (below) | 1.693 / -345.7 | 1.624 / -337.9 | 1.441 / -457.3 |
| model: h1_step, mV (<= 5) / err_reach ratio (>= 1.85) | not run | 3.449 / 3.838 | 3.337 / 3.632 | 4.714 / 2.849 |
| model: .ibs C_comp / termination against a fresh .ac, % | not run | 0 / 0 | 0 / 0 | 0 / 0 |
| dfe: errors / bits (0) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| dfe: eye with / without the DFE, mV; bits wrong without it | 96.0 / -75.1; 12 | 98.0 / -76.4; 12 | 95.8 / -76.5; 12 | 95.2 / -74.0; 12 |

Every block works at every crossing, and every limit held by the locked corners' rows is met
there, with one bench that could not run and one plan budget missed as at the locked corners:

- **bench model at ss_cold_hv stops.** Its characterisation fits the CTLE's compression as
  y = ysat tanh(g0 x / ysat) over a DC sweep of +-1.2 V differential at the source. At
  ss_cold_hv the CTLE shows almost no compression there: y / x stays within -2.2..+1.2 % of its
  small-signal gain (0.733) over the whole sweep, rising before it falls, so the fit ends at its
  10 V bound and the characterisation refuses it ("ysat: no compression in the sweep"), by
  design. The block itself is linear beyond any input the lane sees; the bench's other
  figures (h1 range and step, error reach) were not made at that crossing. Listed in
  signoff/pending as `corners_model_ysat`; the slicers and DACs at that crossing are exercised
  by bench dfe (0 errors).
- **Kickback** 5.0..7.4 mV against the plan's 5 mV budget, as at the locked corners (pending
  `slicer_kickback`, with the slicer pair's layout).

The crossings' tables are not written into model/params (the model ships the four locked
corners); no row is held on a crossing.
