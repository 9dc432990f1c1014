# nattap

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V ±5 %, -40 to 100 °C): from the
pads to a 16-bit word at 125 MHz. It has on-die termination, one CTLE stage, a half-rate, one-tap,
loop-unrolled DFE of StrongARM slicers with 8-bit threshold DACs, an error slicer, a 1:8
deserialiser, and the logic that trains it (offset calibration, sign-sign LMS for h1, PRBS check).
It ships with an IBIS-AMI model whose DFE carries the transistors' own penalty: threshold DAC
range and step, residual offset, slicer sensitivity and regeneration. The data path is
hand-written SPICE on the kit's devices. The logic is synthesisable SystemVerilog (`rtl/`), the
model is C++17 (`model/`) and the budget is Python (`budget/`). The slicer pair is drawn in Magic
Tcl (`layout/`), and every bench that holds it, the lane's included, simulates its extraction.
The logic goes through the kit's stock OpenROAD flow (`flow/`, bench `flow`). The lane runs on
two channel models of the project's own: the specification's 16 dB backplane and a second of
20 dB at 1 GHz (bench `lane20`), where the DFE carries an h1 of 12 to 20 % of h0.

## Block diagram

```
 bench Tx (FIR, 50 ohm, 80 ps) -- 200 fF -- channel (RLGC, 2 connectors, 16 or 20 dB at 1 GHz) -- 100 nF --+
                                                                                                    |
 padp/padn -> rx_pad (ESD, 200 fF) -> rx_term (2 x 50 ohm poly, vcm) -> ctle (code[2:0], cal_en) -> y
   y -> slicer_pair even (thresholds +h1, -h1) -> SR latches qa_e qb_e -+
   y -> slicer_pair odd  (thresholds +h1, -h1) -> SR latches qa_o qb_o -+-> deser: rank 1, demux of both
   y -> slicer_err even  (threshold L(+1,+1))  -> SR latch e -----------+   speculative streams to 250 MHz,
                                                                            decision-mux chain
                                                                            -> q[7:0] @ 250 MHz, err_s, clk125
 thdac x5 (one a slicer, 8-bit signed R-2R)    clkbuf <- ckp/ckn 1 GHz: ck_e, ck_o (slicers), ck_d (rank 1)
 rx_ctrl (125 MHz, sky130hd): gearbox 8:16 -> word[15:0]; offset_cal, lms -> the five DAC codes;
                              prbs_chk (PRBS7, PRBS31); regs (32 x 8); train_seq
                              (IDLE, WAIT_CM, CAL, ADAPT, CHECK, DONE or FAIL)
 model: C++ core and IBIS-AMI wrapper (librx_ami.so, nattap_rx.ami, nattap_rx.ibs) from
        model/params/CORNER.json, which bench `model` characterises from the transistors
```

## Results

The figures below come from `.ci/run` on a clean clone of commit 79d703a with an empty HOME
(2026-12-22: `signoff run signoff/nattap.toml` and `signoff run signoff/slicer_pair.toml`; plan
revision 8, the StrongARM's aperture in the clock delay), where they are not marked otherwise.
The slicer pair is drawn: every bench that holds it simulates its **extraction** (Magic's C
extraction); the other blocks are **schematics**. The last column says which. That run's
verdict was SIGNOFF FAIL for one configuration error (row channel20_loss set at every corner on
a passive deck, doc/failures.rst L14), mended in the commit after it; every figure below is
from it.

At each corner the lane bench reads the corner's committed model table (which bench `model`
holds to a fresh characterisation of the same netlists), runs the budget, which picks the CTLE
code and the transmitter FIR, then trains the logic (rx_ctrl in Verilator, around the model of
that corner), and runs the transistor lane on PRBS7 with the codes the logic found. Each lane run
compares 128 bits with the bits sent. A transient has no device noise, so zero errors in 128
bits proves no low error rate.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, transistor lane on the logic's codes (0; >= 127) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | met, extracted pair |
| DFE-corrected eye height at the slicer input, mV (>= 40 at the slow corners) | 449.4 | 484.4 | 510.0 | 356.9 | met, extracted pair |
| DFE-corrected eye width, UI (>= 0.35 at the slow corners) | 0.927 | 0.881 | 0.894 | 0.921 | met, extracted pair |
| CTLE peaking at 1 GHz, code 7, loaded by its slicers, dB (>= 7 at the slow corners) | | 11.37 | 11.99 | | met, schematic CTLE, extracted pair |
| Energy per bit, clock buffers and bias included, pJ/bit (<= 18 at tt; stretch 12) | 3.84 | 3.20 | 3.19 | 4.65 | met, extracted pair (tt is held) |
| h1 reach after trim over h0max (>= 0.85) | 1.383 | 0.924 | 1.080 | 2.201 | met, extracted pair (bench model) |
| Lowest h1 reach after trim, mV (<= 0: h1 = 0 covered) | -358.0 | -284.0 | -344.5 | -453.4 | met, extracted pair (bench model) |
| Largest h1 step, 0..0.85 h0max, mV (<= 5) | 3.571 | 3.109 | 3.709 | 4.097 | met, extracted pair (bench model) |
| Error-slicer reach over h0max (>= 1.85) | 3.329 | 2.582 | 2.494 | 4.488 | met, extracted pair (bench model) |
| AMI eye height against the transistors', % (<= 20) | 1.54 | 6.85 | 6.53 | 2.21 | met: model against the lane |
| AMI eye width against the transistors', % (<= 20) | 0.28 | 0.64 | 0.37 | 0.14 | met: model against the lane |
| Residual offset after trim, worst slicer of 32 mismatch samples, mV (<= 12) | 18.88 | | | | **missed** (pending, three attempts recorded), extracted pair, bench offset |
| Slicer pair's 2 mV decision, ps (<= 300) | 205.7 | 268.7 | 277.9 | 163.2 | met, extracted |
| Logic bench failures / cases (0; >= 4) | 0 / 31 | | | | met, RTL on the model's four tables |
| prbs_chk's own bench, failures / cases (0; >= 5) | 0 / 5 | | | | met, RTL (Icarus) |
| Outputs unknown after reset / checked (0; >= 1) | 0 / 72 | | | | met, RTL (Icarus) |
| Channel loss at 1 GHz, dB (15.7..16.3) | 16.00 | | | | met, the channel's own model |
| Second channel's loss at 1 GHz, dB (project row, 19.7..20.3) | 20.00 | | | | the channel's own model (`signoff sim signoff/nattap.toml channel20 --corner tt`; an error in that CI run, L14) |
| The logic's flow (bench flow): route violations (0); setup / hold slack at ss_100C_1v60 and ff_n40C_1v95, ns (>= 0); derate, % (>= 5) | 0; +0.091 / +0.382, +1.907 / +0.101; 5.000 | | | | met, routed logic (ORFS, extracted parasitics) |

Project rows (the same runs; the extracted pair with the other blocks' schematics):

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Lane: each data slicer against y and its measured threshold, q against the slicer the previous bit selects, each threshold pair against the measured h1 (0 mismatches) | 0 | 0 | 0 | 0 |
| Lane: the error slicer's decision on every even bit (64) against y at its sampling instant and its threshold measured at the lane's code, the largest disagreement, mV / E steps (<= 1 step; **missed**, pending, doc/failures.rst L12) | 37.1 / 3.84 | 35.3 / 4.16 | 44.5 / 4.82 | 48.1 / 4.24 |
| Lane: the one shift of E's threshold that explains its decisions best, mV (decisions left over) | -37.2 (0) | -20.4 (2) | -29.9 (6) | -42.5 (1) |
| Lane: err_s against the error slicer's decision on the word's q2 bit, mismatches / words (0) | 0 / 16 | 0 / 16 | 0 / 16 | 0 / 16 |
| The StrongARM's aperture, even / odd, ps (bench model; the model's and the lane's sampling instants) | 45.0 / 46.0 | 65.4 / 64.5 | 67.0 / 67.9 | 32.1 / 31.4 |
| Bench dfe: errors / bits, h1 = 0.50 h0 (0; >= 120) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| Bench dfe: eye with / without the DFE, mV (>= 40; <= 0); bits wrong without it (>= 5) | 95.3 / -74.1; 12 | 99.4 / -76.8; 12 | 99.5 / -76.5; 12 | 96.8 / -76.3; 12 |
| Rank-1 capture window before / after ck_d, ps (>= 100); missed captures (0) | 151.7 / 236.3; 0 | 161.8 / 162.0; 0 | 132.8 / 141.9; 0 | 102.5 / 305.0; 0 |
| thdac's DNL, DAC alone, LSB (<= 0.5) | 0.103 | 0.116 | 0.093 | 0.080 |
| deser's decision muxes: outputs off their level / checked (0; >= 16) | 0 / 16 | 0 / 16 | 0 / 16 | 0 / 16 |
| Bench offset: largest DAC step over each data slicer's trimmed range, 32 samples, mV (<= 5) | 3.55 | | | |
| Fresh characterisation against the committed table, worst drift, % (<= 5) | 0 | 0 | 0 | 0 |
| The table's residual offset measured on this netlist's slicer cells (1) | 1 | 1 | 1 | 1 |
| Shipped .ibs C_comp / termination against a fresh .ac and .op, % (<= 10; <= 5) | 0.0001 / 0.0000 | 0.0001 / 0.0000 | 0 / 0 | 0.0000 / 0.0000 |

The slicer pair's own configuration (`signoff/slicer_pair.toml`, SIGNOFF PASS): DRC 0 (the kit's
KLayout deck and Magic's full rules), LVS match, C extraction (114.3 fF of wiring), area
555.09 um2, its layout fault (one drain strap left off xp) caught by LVS, and pair_dyn as in the
table above. Its cells are plan revision 7 (doc/architecture_changes.rst sections 14 and 15):
the latch's cross-coupled NMOS in low-Vt, a NOR SR latch sized for the drawn wiring, the
precharge and equaliser PMOS at 1.5 um (at 0.6 um the outputs began each decision 3..7 mV apart
at ss_cold, which stopped bench model and voided bench capture there), and the threshold DAC's
gain raised by 10 % (A = 0.339) for the extraction's lower threshold gain. With every extracted
capacitance x1.19 (the kit's cap-high corner; by hand on a run's netlist) the 2 mV decision takes
282.2 ps at ss_hot and 293.5 ps at ss_cold. Its review (doc/design_review.rst V1..V6) showed what
the wider precharge costs: on the shared y the odd pair's reset moves the even pair's threshold
by 2.5..3 mV with the previous bit at ss_cold (schematic), and the 2 mV decision slows on clkbuf's
own clock (pending cross_phase_kick, pair_clock).

Bench offset (32 mismatch samples at tt, one run a sample, on the extraction): each sample trims
the five slicers with the logic's own search (rtl/offset_cal's algorithm in ngspice control code,
on the transistors), then measures each slicer's threshold at its trim and at 0.85 h0max (A at
trim + n, B at trim - n) against the nominal transfer. A threshold is the 0.125 mV bin that holds
the slicer's transition; the search picks its probes by the StrongARMs' decision times (a time
falls with the log of the overdrive, 29 ps a factor of e at tt) and ends on a 0 and a 1 at the two
edges of one bin: 28..35 transients a sample where a successive approximation took 49..56, 0.70
of its CPU side by side on one host, every threshold of samples 1..4 within one bin of it
(doc/failures.rst O25..O28). The nominal pass (mismatch off, the same
in every sample) runs once per corner (`make offset-nominal`) into `benches/offset_nominal.inc`,
which records the slicer cells', the deck's, the run header's, the kit model files' and ngspice's
digests; every sample checks them all and fails on any difference (review Z1, Z3). At 0.85 h0max
each slicer's threshold gain differs from the nominal by about 2 % sigma, which an offset trim
cannot remove: 18.88 mV worst, 7 of 32 samples over 12 mV. `make offset-corners` recorded the
other corners (ss_hot 16.88 mV over 8 samples, ss_cold 19.13 over 6, ff_cold 13.75 over 5, by
hand; doc/failures.rst O24) into `model/params/offset_residual.json`; the committed tables
carry each corner's worst, which the budget takes as its offset term and the AMI model applies
to every decision in the adverse direction (the logic's training on the model does not see it,
so its trims are the nominal transistors').

Release: `signoff run signoff/nattap.toml --release` on the clean clone of f8ade31 after its CI
(2026-12-23; 1,389 s wall, exit 1) ends **SIGNOFF FAIL**: the release bars take no pending row,
and two rows fail. offset_after_trim (18.88 mV against 12) is a binding row of the specification;
three design attempts are recorded (doc/failures.rst O11, O18, O19), but the row is not shown out
of reach (the plan's review names a change of the CTLE's gain and the DAC's range still to try),
so it is not marked so. lane_err_thr_diff (3.84..4.82 of E's steps against 1) is a project row
whose cause is known (doc/failures.rst L12) and whose fix is not built. Every other row of both
channels, the lock and the five faults pass. `signoff run signoff/slicer_pair.toml --release`
ends SIGNOFF PASS. No release is cut; the parts not built yet stand in `signoff/pending`.

Faults (a patch applied to a copy by the sign-off tool, tests/faults/; all six caught in the CI
run of f8ade31, the figures below from that of d270675): the decision-mux select inverted in deser gives 8 of 16 mux outputs at the wrong
level at every corner (bench deser_mux); a thdac bit-weight slip gives a DNL of 1.37 LSB (bench
slicer_dac); the LMS sign reversed gives 25 failures of 31 in bench logic; the DAC's settle of
10 cycles gives 1 (case trim_nearer); prbs_chk locking PRBS31 on one word fails 3 of prbs_chk's
5 cases and the logic case prbs31_flip_loading; one drain strap left off xp in the layout fails LVS (slicer_pair).

The lane at each corner (same runs): the budget chose CTLE code 7 and FIR (0, 1, 0) at every
corner. The logic trained to data codes +2 / -4, +4 / -6 (odd B -5), 0 / -1 and +3 / -5 and error
codes 27 / 37 / 31 / 19 at tt / ss_hot / ss_cold / ff_cold, which is h1 = 9.3 / 12.8 / 1.4 /
14.6 mV applied against 11.2 / 15.9 / 2.4 / 15.7 mV fitted to y at the slicers' sampling
instants. h0 is 243 / 292 / 298 / 193 mV there. On this channel the CTLE leaves little h1; bench
dfe shows the DFE at work on a pulse whose eye is closed without it, and the 20 dB channel below
on the lane itself. The budget's vertical margin at the chosen codes is 135 / 160 / 170 / 90 mV
(a model estimate, with the CTLE's noise from .noise, RJ sigma 0.01 UI, DJ 0.02 UI plus the
even-odd spacing error, and each corner's measured residual offset, 13.8..19.1 mV). The lane's
clock is placed so that the slicers take y at the budget's instant: the slicers take y 32 to
67 ps after their clock's crossing (the aperture, bench model), and their own kickback moves y
by about 10..20 mV towards zero over those picoseconds, which the AMI model's wave does not carry
(its eye is 6.5..6.8 % above the transistors' at the slow corners; doc/failures.rst L13).

### The second channel: 20 dB at 1 GHz

Bench `lane20` is the lane bench on `channel/channel_20db.sp` (plan revision 8; the same
generator with a 63.18 in backplane against 49.09 in): the budget, the logic's training on the
model, the transistor lane (extracted pair, other blocks schematic) and the AMI eye all take that
channel. Sign-off runs it at tt; `make lane20-corners` runs the other corners outside CI. tt is
from the CI run of 79d703a above; ss_hot, ss_cold and ff_cold from `make lane20-corners` on the
same tree (2026-12-22; doc/notes/lane20.md has every figure):

| Figure (project row's limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| FIR chosen by the budget (model), CTLE code 7 at every corner | -0.02 0.92 -0.06 | -0.02 0.98 0 | 0 1 0 | -0.02 0.72 -0.26 |
| PRBS7 errors / bits compared (0; >= 127) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| h1 / h0 at y (least squares of the lane's y at the sampling instants) | 0.127 | 0.211 | 0.169 | -0.141 |
| Eye height with / without the DFE, mV (>= 40 with) | 305.0 / 287.3 | 367.1 / 324.0 | 384.8 / 350.3 | 187.6 / 158.5 |
| Eye width with the DFE, UI (>= 0.35) | 0.922 | 0.916 | 0.929 | 0.851 |
| Share of h1's ISI the DFE removes at the sampling instant (>= 0.5) | 0.852 | 0.846 | 0.857 | 0.889 |
| DFE check: slicers, chain, pairs (0 mismatches) | 0 | 0 | 0 | 0 |
| AMI eye height / width against the transistors', % (<= 20) | 0.44 / 0.30 | 6.22 / 0.42 | 6.43 / 0.12 | 0.50 / 0.27 |
| Energy, pJ/bit | 3.85 | 3.20 | 3.27 | 4.64 |
| Budget's vertical margin and width at 1e-12 (model estimate, RJ 0.01 UI, DJ 0.02 UI) | 59.2 mV, 0.371 UI | 85.8, 0.426 | 89.6, 0.435 | 36.7, 0.336 |

The rows are at tt in CI; the other corners' figures are these recorded runs. The eye without the
DFE stays open on this channel, so a row holds the DFE's share of h1's ISI removed, both eyes read
at the slicers' sampling instant (review K2, doc/failures.rst L13); bench dfe is the case of an eye
that only the DFE opens. Training at ff_cold first failed on the logic's h0 floor, set for the
16 dB channel; its reset value is now 12 error codes and the budget holds it (doc/failures.rst
R13, review K1). The budget's width at ff_cold, 0.336 UI, is under 0.35 UI (a model estimate with
jitter; review K3).

Crossed corners (ss at 1.89 V and -40 °C, ff at 1.71 V and 100 °C, and slow transistors against
fast passives and the reverse): each block's shortest bench ran once, outside CI (`make
corners`, doc/notes/corners.md), before plan revision 6. Every block worked there. The one figure
not made is bench model at ss_cold_hv, where the CTLE shows no compression to fit (pending
`corners_model_ysat`).

CPU, side by side on one host (8 AMD EPYC threads, 2026-12-22; `.ci/run` on a clean clone with an
empty HOME; user and system CPU of `.ci/run` and its children):

| CI run | wall | CPU minutes | bench offset (32 samples) | bench model | lane | bench dfe | verdicts |
|---|---|---|---|---|---|---|---|
| commit 910c547 (the successive approximation) | 2,027 s | 232.8 | 138.0 | 51.9 | 30.3 | 13.3 | OPEN / PASS, rc 0 |
| commit ccfac28 (decision-time search) | 1,615 s | 186.0 (0.80) | 90.1 (0.65) | 48.2 | 29.0 | 12.7 | OPEN / PASS, rc 0 |
| commit ccfac28 pinned to two cores (`taskset -c 0,1 bash .ci/run`) | 4,138 s | 136.0 | 61.6 | 34.9 | 20.6 | 12.0 | OPEN / PASS, rc 0 |
| commit 40a5b38 (these records; the post's reader of script errors shared), run after them | 1,571 s | 178.7 (0.77) | 87.4 | 37.8 | 31.6 | 11.7 | OPEN / PASS, rc 0 |

The benches' columns are ngspice's analysis time summed over their runs; the 910c547 run shared
the host with a few single-thread bench runs for part of its time. The two runs' sign-off reports
hold the same text for every row but offset_after_trim's lowest sample (5.2505 against 5.2495 mV;
the worst, 18.88 mV at sample 30, in both); the 30-minute aim on 8 threads is met in the ccfac28
run. Not met (pending `ci_cpu`): CI with the logic's flow and the
20 dB lane in at most 0.75 of 910c547's CPU; neither was built then, and CI without them was at 0.80.
Bench offset is 0.65 of its CPU, against an aim of a third (doc/failures.rst O25..O28). The
run pinned to two cores ends in 69 minutes, within the 100 the project allows itself and CI's
120; the same work counts about a quarter less CPU there than on 8 busy threads (136.0 against
186.0 minutes), so only runs made alike are compared; two 8-thread runs of the same design (ccfac28
and 40a5b38, whose sign-off reports hold the same text for every row) differ by 4 %.

The same comparison on a second host, 2.5 to 3 times faster (8 AMD EPYC threads, 2026-12-22,
later; clean clones, empty HOME, one run after the other; the d270675 run shared the host with
a 40 s test run):

| CI run | wall | CPU minutes | bench offset (32 samples) | bench model | lane | bench dfe | verdicts |
|---|---|---|---|---|---|---|---|
| commit d270675 (six faults, 31 + 5 logic cases, the error slicer's rows) | 683 s | 71.3 (0.90) | 24.7 (0.61) | 16.3 | 12.5 | 5.5 | OPEN / PASS, rc 0 |
| commit 910c547, run after it | 701 s | 78.9 | 40.7 | 16.2 | 12.2 | 4.2 | OPEN / PASS, rc 0 |
| commit 60125fe (bench flow in: 24.7 CPU minutes of it by getrusage), later the same day | 1,289 s | 86.8 (1.10) | 21.4 | 15.9 | 8.6 | 4.1 | OPEN / PASS, rc 0 |
| commit 55e7b16 (60125fe and a datasheet paragraph) pinned to two cores (`taskset -c 0,1 bash .ci/run`; the flow 29.0 CPU minutes) | 2,894 s | 94.4 | 20.2 | 21.6 | 10.3 | 8.0 | OPEN / PASS, rc 0 |
| commit e4f0e15 (bench lane20 in), on a host shared with hand runs of the logic's power | 1,405 s | 102.2 (1.30) | 25.2 | 19.7 | 11.7 + 3.2 | 6.5 | FAIL (flow_derate, doc/failures.rst F3) / PASS, rc 1 |
| commit 79d703a (the aperture: four more transients a corner in bench model; the logic's power in bench flow; the flow 25.4 CPU minutes) | 1,337 s | 95.7 (1.21) | 21.8 | 19.0 | 10.3 + 2.4 | 4.6 | FAIL (channel20_loss's corners, L14) / PASS, rc 1 |
| commit f8ade31 (79d703a with channel20_loss at tt; the same figures), later | 1,471 s | 108.0 (1.37) | 25.4 | 22.8 | 9.8 + 3.2 | 6.2 | OPEN / PASS, rc 0 |
| commit f4a3432 (f8ade31 and docs) pinned to two cores (`taskset -c 0,1 bash .ci/run`; the flow 28.6 CPU minutes), while flow runs by hand used two other cores | 3,066 s | 99.9 | 20.9 | 25.3 | 10.6 + 2.4 | 6.5 | OPEN / PASS, rc 0 |

On this host CI without the flow and the 20 dB lane is 0.90 of 910c547's, not 0.80: bench offset
is a smaller share of the whole here, and the three faults added since (each reruns its
benches) cost about as much as bench offset saved. With the flow in (60125fe) CI is 1.10 of
910c547's and ends in 21.5 minutes on 8 threads; the flow, 15 minutes on its 2 threads, is then
the longest bench. Pinned to two cores with the flow in, CI ends in 48 minutes, within the
100 the project allows itself.
With bench lane20 and the aperture in (79d703a, f8ade31), CI is 1.21 and 1.37 of 910c547's 78.9
CPU minutes on this host (not run one after the other: the ratio takes 910c547's figure from the
table; the two runs of one design differ by 13 %, every bench alike, so the host's speed moved
between them) and ends in 22 to 25 minutes on 8 threads; lane20 adds 2.4 to 3.2 CPU minutes of
analysis, bench model's aperture about 3. Pinned to two cores (f4a3432, the same design) CI ends
in 51 minutes, within the 100 the project allows itself and CI's 120. Not shown: 910c547 rerun
beside them, so the 0.75 ratio is missed by the table's own figures (pending ci_cpu).

Plots (each names its run): `doc/channel_loss.png` (both channels' models),
`doc/eye_tt.png`, `doc/eye_ss_hot.png` and `doc/eye20_tt.png` (the transistor eye, extracted pair,
beside the AMI model's for the same bits, from the CI run of 79d703a: `python3 -m nattap.plot_eye
RUN_DIR OUT.png NAME`), `doc/bathtub_tt.png`, `doc/bathtub_ss_hot.png` and
`doc/bathtub20_ff_cold.png` (the budget on the committed tables of 79d703a, model; the last on the
20 dB channel at its least margin), `doc/training_trace.png` (bench logic, RTL on the model),
`doc/layout_slicer_pair.png` (the drawn pair: `make layout-png`). `make plots` remakes the
budget's and the logic's.

## Commands

Two commands do all set-up on a fresh machine. Each makes a Python virtual environment in `.venv`
with the packages of `requirements.txt`, and builds the C++ model and the logic's Verilator
harness:

    make lane     # the main job: the lane at the typical corner
    make test     # the project's tests

Timed on a fresh clone of f8ade31 with an empty HOME (8-thread host, 2026-12-23; wall and
user + system CPU of make and its children, packages downloaded included): `make lane` 4 min 3 s,
4.4 CPU minutes, exit 0 (the lane at tt: 0 errors in 128 bits; its one missed row,
lane_err_thr_diff, is pending); `make test` after it 45 s, 756 tests passed. On a fresh clone of
d270675, `make test` alone took 89 s.

`make lane` ends with status 0 when the lane ran. The sign-off tool's lines above it say which
rows are met or missed; rows not built yet are listed in `signoff/pending`. `.ci/run` calls
`make test` and `signoff run` on each configuration in `signoff/` side by side (after the
builds they share), then prints `signoff/pending` and its own time. Its verdict for nattap is `SIGNOFF OPEN`: every check that
fails (the residual offset, the error slicer against its measured threshold) stands on the pending list; slicer_pair's is `SIGNOFF
PASS`.

Other targets: `make signoff` (every configuration at every corner), `make flow` (the logic through the stock OpenROAD flow into build/flow, about 28 CPU minutes), `make layout` (the drawn
slicer pair, build/layout/slicer_pair.gds, which `.ci/run` builds before the sign-off) and
`make layout-png`, `make offset-nominal` (bench offset's nominal pass at each corner into
benches/offset_nominal.inc, which every sample reads), `make lane20-corners` (bench lane20 at ss_hot, ss_cold and ff_cold, outside CI;
doc/notes/lane20.md), `make offset-corners` (bench offset at the four corners, then
model/params/offset_residual.json), `make params` (the model's tables from bench `model`, four
corners in parallel), `make corners` (the crossed corners), `make plots`, `make logic-bench`,
`make reset-test`.

The project needs the sign-off command `signoff`, which is installed on this machine with
ngspice 45, the SKY130 kit under `$PDK_ROOT` and Python 3.11. It also needs g++, Verilator, Icarus Verilog,
Magic, Netgen and KLayout. The last line of `signoff` is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is on the pending list; nothing is signed off until then.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the lane's blocks, one subcircuit file each; `rx_lane.sp` is the top (included, never a cell) |
| `layout/` | the slicer pair's Magic Tcl script, its Makefile and the PNG renderer |
| `channel/` | the backplane model's generator and its two generated netlists (16 and 20 dB), the loss plot's script |
| `benches/` | sign-off bench decks (`channel_ac`, `channel20_ac`, `ctle_ac`, `capture`, `clkbuf_timing`, `deser_timing`, `deser_mux`, `slicer_*`, `pair_dyn`, `offset` with its search includes); `behav/` behavioural stand-ins that proved the lane bench |
| `nattap/` | the lane bench (`lane.py`), bench model (`model_bench.py`, `char/`), bench dfe, and the measurements with their tests |
| `rtl/` | the logic, one SystemVerilog module a file (rx_ctrl is the top) |
| `tb/` | the logic's Verilator harness around the model, bench logic, the Icarus reset test |
| `model/` | the C++ model core and IBIS-AMI wrapper, `nattap_rx.ami`, `nattap_rx.ibs`, `params/CORNER.json` (generated by `make params`) |
| `budget/` | the peak-distortion voltage and timing budget, code selection, bathtub |
| `corners/` | the crossed corners' configuration (outside CI) |
| `tests/` | pytest; `tests/cases/` inputs the project writes; `tests/faults/` the deliberate test bugs |
| `signoff/` | `nattap.toml` and `slicer_pair.toml` (configurations), their `.limits.toml` (the locked limits, copies), `pending` |
| `doc/` | datasheet, plan changes, design review, failures, block notes, plots |
