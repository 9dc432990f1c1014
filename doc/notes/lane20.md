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

Runs: `signoff sim signoff/nattap.toml lane20 --corner tt` and `make lane20-corners`, both on
2026-12-22 on the tree committed with this note (the logic's h0 floor at 12, the budget holding
it), one host of 8 threads.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| budget (model): CTLE code | 7 | 7 | 7 | 7 |
| budget (model): FIR c(-1) c(0) c(1) | -0.02 0.92 -0.06 | -0.02 0.98 0 | 0 1 0 | -0.02 0.72 -0.26 |
| budget (model): vertical margin at 1e-12, mV | 59.2 | 85.8 | 89.6 | 36.7 |
| budget (model): width at 1e-12, UI | 0.373 | 0.424 | 0.437 | 0.335 |
| training on the model | DONE | DONE | DONE | DONE |
| trained codes cae cbe cao cbo ce | 5 -7 5 -7 20 | 14 -16 14 -15 31 | 11 -12 11 -12 26 | -5 3 -5 3 7 |
| PRBS7 errors / bits compared | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| h0, mV (least squares of y) | 176.0 | 225.0 | 236.4 | 107.5 |
| h1, mV | 20.76 | 45.45 | 37.92 | -16.67 |
| h1 / h0 | 0.118 | 0.202 | 0.160 | -0.155 |
| h1 applied by the pairs' measured thresholds, mV | 18.9 | 40.04 | 34.37 | -14.55 |
| eye height with the DFE, mV | 303.5 | 388.5 | 404.9 | 185.8 |
| eye height without the DFE, mV | 267.8 | 310.8 | 339.4 | 156.8 |
| eye width with / without the DFE, UI | 0.921 / 0.918 | 0.915 / 0.879 | 0.928 / 0.902 | 0.850 / 0.843 |
| DFE gain (share of h1's ISI removed; row >= 0.5) | 0.859 | 0.854 | 0.864 | 0.872 |
| lane.dfe_mismatch (decisions, chain, pairs) | 0 | 0 | 0 | 0 |
| AMI eye height, mV / against the transistors | 306.4 / 0.95 % | 390.0 / 0.38 % | 409.5 / 1.14 % | 186.6 / 0.44 % |
| AMI eye width, UI / against the transistors | 0.919 / 0.26 % | 0.920 / 0.56 % | 0.930 / 0.18 % | 0.848 / 0.22 % |
| energy, pJ/bit (clock buffers included) | 3.842 | 3.190 | 3.257 | 4.644 |
| error slicer: largest disagreement, E steps (pending lane_err_thr_diff) | 2.58 | 1.39 | 1.17 | 0.11 |
| the lane's CPU, s (getrusage) | 211.6 | 200.8 | 200.1 | 244.6 |

On the 16 dB channel at tt (the same day, `signoff sim signoff/nattap.toml lane --corner tt`):
h1 / h0 0.040, eye 452.3 mV with the DFE and 438.7 mV without, DFE gain 0.665, 3.836 pJ/bit.

What the table shows: the 20 dB channel's h1 is a real one (12 to 20 % of h0, negative at ff_cold
where the budget's FIR over-equalises the first post-cursor to cut the long tail), the DFE removes
85 to 87 % of its ISI from the eye at every corner, and every compared bit is right. The eye
without the DFE stays open on this channel: bench dfe (h1 = 0.5 h0) is the case where the eye is
closed without the DFE. The budget's width at ff_cold, 0.335 UI at 1e-12 with RJ and DJ (a model
estimate), is under the 0.35 UI that the lane's rows carry for the transistor eye (review K3); the
transistor eye, which has no noise or jitter, is 0.850 UI wide there.

Earlier run that failed (doc/failures.rst R13): with the h0 floor's former reset value 24,
training at ff_cold ended `FAIL (ADAPT, h0 floor)`.
