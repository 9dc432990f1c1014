# The lane on the second channel (20 dB at 1 GHz): recorded results

Plan revision 8 (doc/architecture_changes.rst, section 16; review K1..K4 in
doc/design_review.rst). Bench `lane20` is bench `lane` with `--channel channel/channel_20db.sp`:
the budget on the 20 dB pulse chooses the CTLE code, the FIR and the phase; the logic (rtl/,
Verilator harness) trains on the model; the transistor lane carries PRBS7 through the 20 dB
channel; the AMI model's eye is computed for the same bits, FIR and codes.

Sign-off runs it at tt (its rows `lane20_*` are at tt, `signoff/nattap.toml`); `make
lane20-corners` runs ss_hot, ss_cold and ff_cold outside CI. Transistor figures come from the
lane's transient: every block of the data path as transistors, the slicer pair as its C
extraction (build/layout/slicer_pair.gds, Magic), the other blocks as schematics. 128 bits
compared a corner: no low error rate is shown by them (ngspice's devices are silent in a
transient). Budget figures are model estimates (RJ 0.01 UI, DJ 0.02 UI, the table's noise).

Runs: tt from the CI run of commit 79d703a (`.ci/run` on a clean clone with an empty HOME; bench
lane20 in `signoff run signoff/nattap.toml`); ss_hot, ss_cold and ff_cold from `make
lane20-corners` on the same tree, 2026-12-22, one host of 8 threads. The tables hold the
StrongARM's aperture (the lane's clock placed so that the slicers take y at the budget's instant).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| budget (model): CTLE code | 7 | 7 | 7 | 7 |
| budget (model): FIR c(-1) c(0) c(1) | -0.02 0.92 -0.06 | -0.02 0.98 0 | 0 1 0 | -0.02 0.72 -0.26 |
| budget (model): vertical margin at 1e-12, mV | 59.2 | 85.8 | 89.6 | 36.7 |
| budget (model): width at 1e-12, UI | 0.371 | 0.426 | 0.435 | 0.336 |
| training on the model | DONE | DONE | DONE | DONE |
| trained codes cae cbe cao cbo ce | 5 -7 5 -7 20 | 14 -16 14 -15 31 | 11 -12 11 -12 26 | -5 3 -5 3 7 |
| PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| the slicers' aperture (bench model's table), ps | 45.0 | 65.4 | 67.0 | 32.1 |
| h0, mV (least squares of y at the sampling instants) | 166.8 | 213.4 | 222.1 | 102.4 |
| h1, mV | 21.25 | 45.10 | 37.51 | -14.45 |
| h1 / h0 | 0.127 | 0.211 | 0.169 | -0.141 |
| h1 applied by the pairs' measured thresholds, mV | 18.90 | 40.04 | 34.37 | -14.55 |
| eye height with the DFE (best phase), mV | 305.0 | 367.1 | 384.8 | 187.6 |
| eye height without the DFE (best phase), mV | 287.3 | 324.0 | 350.3 | 158.5 |
| eye width with / without the DFE, UI | 0.922 / 0.918 | 0.916 / 0.880 | 0.929 / 0.904 | 0.851 / 0.844 |
| DFE gain at the sampling instant (share of h1's ISI removed; row >= 0.5) | 0.852 | 0.846 | 0.857 | 0.889 |
| lane.dfe_mismatch (decisions, chain, pairs) | 0 | 0 | 0 | 0 |
| AMI eye height, mV / against the transistors | 306.4 / 0.44 % | 390.0 / 6.22 % | 409.5 / 6.43 % | 186.6 / 0.50 % |
| AMI eye width, UI / against the transistors | 0.919 / 0.30 % | 0.920 / 0.42 % | 0.930 / 0.12 % | 0.848 / 0.27 % |
| energy, pJ/bit (clock buffers included) | 3.850 | 3.198 | 3.265 | 4.642 |
| error slicer: largest disagreement, E steps (pending lane_err_thr_diff) | 2.68 | 2.94 | 2.80 | 0.23 |
| the lane's CPU, s (getrusage) | 193.0 | 205.0 | 214.8 | 259.7 |

On the 16 dB channel in the same CI run at tt: h1 / h0 0.046, eye 449.4 mV with the DFE and
453.8 mV without (best phases), DFE gain at the sampling instant 0.49, 3.835 pJ/bit.

What the table shows: the 20 dB channel's h1 is a real one (13 to 21 % of h0, negative at ff_cold
where the budget's FIR over-equalises the first post-cursor to cut the long tail), the DFE removes
85 to 89 % of its ISI at the slicers' sampling instant at every corner, and every compared bit is
right. The eye without the DFE stays open on this channel: bench dfe (h1 = 0.5 h0) is the case
where the eye is closed without the DFE. The slicers' own kickback moves y by about 10..20 mV
towards zero over the picoseconds in which they take it; the best-phase eyes and the AMI model's
kickback-free wave differ by up to 6.4 % at the slow corners for it (doc/failures.rst L13). The
budget's width at ff_cold, 0.336 UI at 1e-12 with RJ and DJ (a model estimate), is under the
0.35 UI that the lane's rows carry for the transistor eye (review K3); the transistor eye, which
has no noise or jitter, is 0.851 UI wide there.

Earlier runs: with the h0 floor's former reset value 24, training at ff_cold ended `FAIL (ADAPT,
h0 floor)` (doc/failures.rst R13); before the aperture was in the tables (the clock 45 ps later
against the data at tt) the same lane gave 0 errors at every corner with eyes of 303.5 / 388.5 /
404.9 / 185.8 mV and AMI agreement within 1.2 % (`signoff sim` and `make lane20-corners` on
e4f0e15's tree).
