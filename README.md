# nattap

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V ±5 %, -40 to 100 °C): from the
pads to a 16-bit word at 125 MHz. It has on-die termination, one CTLE stage, a half-rate, one-tap,
loop-unrolled DFE of StrongARM slicers with 8-bit threshold DACs, an error slicer, a 1:8
deserialiser, and the logic that trains it (offset calibration, sign-sign LMS for h1, PRBS check).
It ships with an IBIS-AMI model whose DFE carries the transistors' own penalty: threshold DAC
range and step, residual offset, slicer sensitivity and regeneration. The data path is
hand-written SPICE on the kit's devices. The logic is synthesisable SystemVerilog (`rtl/`), the
model is C++17 (`model/`) and the budget is Python (`budget/`). The slicer pair is drawn in Magic
Tcl (`layout/`) and meets its own configuration but for its decision time at ss_cold; the lane
still runs on its schematic. A revision of the slicer that meets that decision time on its
extraction and carries the lane there is built on the branch `drawn-pair-lane`, not yet merged
(see below). The logic's OpenROAD flow is not built yet (`signoff/pending`).

## Block diagram

```
 bench Tx (FIR, 50 ohm, 80 ps) -- 200 fF -- channel (RLGC, 2 connectors, 16 dB at 1 GHz) -- 100 nF --+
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

The figures below come from the CI run of commit c5705d6 (`.ci/run` on a clean clone, which
runs `signoff run` on `signoff/nattap.toml` and `signoff/slicer_pair.toml`; 2026-12-21). They
come from the **transistor schematic** unless the last column says otherwise. Only the slicer
pair is drawn; its own row is judged on its **extraction**, and the lane still runs on its
schematic (the drawn pair misses its row at ss_cold; see below).

At each corner the lane bench reads the corner's committed model table (which bench `model`
holds to a fresh characterisation of the same netlists), runs the budget, which picks the CTLE
code and the transmitter FIR, then trains the logic (rx_ctrl in Verilator, around the model of
that corner), and runs the transistor lane on PRBS7 with the codes the logic found. Each lane run
compares 128 bits with the bits sent. A transient has no device noise, so zero errors in 128
bits proves no low error rate.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, transistor lane on the logic's codes (0; >= 127) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | met, schematic |
| DFE-corrected eye height at the slicer input, mV (>= 40 at the slow corners) | 455.9 | 519.3 | 547.7 | 348.9 | met, schematic |
| DFE-corrected eye width, UI (>= 0.35 at the slow corners) | 0.927 | 0.879 | 0.894 | 0.923 | met, schematic |
| CTLE peaking at 1 GHz, code 7, loaded by its slicers, dB (>= 7 at the slow corners) | | 11.49 | 12.11 | | met, schematic |
| Energy per bit, clock buffers and bias included, pJ/bit (<= 18 at tt; stretch 12) | 3.56 | 2.97 | 2.97 | 4.36 | met, schematic (tt is held) |
| h1 reach after trim over h0max (>= 0.85) | 1.469 | 1.071 | 1.220 | 2.192 | met, schematic (bench model) |
| Lowest h1 reach after trim, mV (<= 0: h1 = 0 covered) | -383.1 | -332.1 | -391.2 | -452.2 | met, schematic (bench model) |
| Largest h1 step, 0..0.85 h0max, mV (<= 5) | 3.836 | 3.540 | 4.174 | 4.230 | met, schematic (bench model) |
| Error-slicer reach over h0max (>= 1.85) | 3.237 | 2.423 | 2.338 | 4.423 | met, schematic (bench model) |
| AMI eye height against the transistors', % (<= 20) | 1.10 | 0.65 | 0.75 | 0.03 | met: model against schematic |
| AMI eye width against the transistors', % (<= 20) | 0.30 | 0.97 | 0.35 | 0.03 | met: model against schematic |
| Residual offset after trim, worst slicer of 32 mismatch samples, mV (<= 12) | 17.13 | | | | **missed** (pending), schematic, bench offset |
| Slicer pair's 2 mV decision, ps (<= 300) | 217.9 | 282.6 | **352.6** | 168.5 | **missed at ss_cold** (pending), extracted (fourth cut) |
| Logic bench failures / cases (0; >= 4) | 0 / 29 | | | | met, RTL on the model's four tables |
| Outputs unknown after reset / checked (0; >= 1) | 0 / 72 | | | | met, RTL (Icarus) |
| Channel loss at 1 GHz, dB (15.7..16.3) | 16.00 | | | | met, the channel's own model |
| The logic's flow: route violations, setup and hold slack at slow and fast, derate | | | | | not built: the flow script |

Project rows (the same run; schematic unless said):

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Lane: each data slicer against y and its measured threshold, q against the slicer the previous bit selects, each threshold pair against the measured h1 (0 mismatches) | 0 | 0 | **1** (pending) | 0 |
| Bench dfe: errors / bits, h1 = 0.50 h0 (0; >= 120) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| Bench dfe: eye with / without the DFE, mV (>= 40; <= 0); bits wrong without it (>= 5) | 96.8 / -75.6; 12 | 97.5 / -77.0; 12 | 99.6 / -75.6; 12 | 94.1 / -74.7; 12 |
| Rank-1 capture window before / after ck_d, ps (>= 100); missed captures (0) | 179 / 175; 0 | 190 / 128; 0 | 105 / 107; 0 | 118 / 251; 0 |
| thdac's DNL, DAC alone, LSB (<= 0.5) | 0.103 | 0.116 | 0.093 | 0.080 |
| Bench offset: largest DAC step over each data slicer's trimmed range, 32 samples, mV (<= 5) | 3.70 | | | |
| Fresh characterisation against the committed table, worst drift, % (<= 5) | 0 | 0 | 0 | 0 |
| The table's residual offset measured on this netlist's slicer cells (1) | 1 | 1 | 1 | 1 |
| Shipped .ibs C_comp / termination against a fresh .ac and .op, % (<= 10; <= 5) | 0.0001 / 0.0000 | 0.0001 / 0.0000 | 0 / 0 | 0.0000 / 0.0000 |

The slicer pair's own configuration (`signoff/slicer_pair.toml`, the same CI run): DRC 0 (the
kit's KLayout deck and Magic's full rules), LVS match, C extraction (104.6 fF of wiring), area
509.04 um2, its layout fault caught by LVS, and pair_dyn as in the table above: the devices are
sized for the schematic's loads, and the extraction's 2.9 fF on each StrongARM output slows the
latch at ss_cold. Four layout cuts are recorded (doc/failures.rst P5..P16, doc/notes/slicer.md);
on the extraction the lane's benches fail at ss_cold (P7, P16), so the lane stays on the
schematic until the pair meets its row.

Bench offset (32 mismatch samples at tt, one run a sample): each sample trims the five slicers
with the logic's own search (rtl/offset_cal's algorithm in ngspice control code, on the
transistors), then measures each slicer's threshold at its trim and at 0.85 h0max (A at trim + n,
B at trim - n) against the nominal transfer. The nominal pass (mismatch off, the same in every
sample) runs once per corner (`make offset-nominal`) into `benches/offset_nominal.inc`, which
records the slicer cells', the deck's, the run header's, the kit model files' and ngspice's
digests; every sample checks them all and fails on any difference (review Z1, Z3). At the trim the data slicers'
residual is at most 3.2 mV (E 7.2 mV); at 0.85 h0max each slicer's threshold gain differs from
the nominal by about 2 % sigma, which an offset trim cannot remove: 17.13 mV worst, 10 of 32
samples over 12 mV. `make offset-corners` recorded the other corners (ss_hot 15.62 mV over 8
samples, ss_cold 14.75 over 8, ff_cold 17.88 over 4) into `model/params/offset_residual.json`;
the committed tables carry each corner's worst, which the budget takes as its offset term and
the AMI model applies to every decision in the adverse direction (the logic's training on the
model does not see it, so its trims are the nominal transistors').

Plan revision 6, on the branch `drawn-pair-lane` (extracted pair; runs `signoff sim
signoff/slicer_pair.toml pair_dyn --corner C` and `signoff sim signoff/nattap.toml BENCH --corner
C` there): the StrongARM's cross-coupled NMOS in low-Vt and the SR latch redrawn as a NOR latch
sized for the drawn wiring. The 2 mV decision takes 200.2 / 257.8 / 269.5 / 159.0 ps at tt /
ss_hot / ss_cold / ff_cold (limit 300; 281.0 ps at ss_cold with every extracted capacitance
x1.19), raw offset sigma 12.9 mV at tt (schematic, 32 samples, the NOR latch's first sizes;
budget 15), and the lane on the
extraction gives 0 errors in 128 bits at every corner. It is not merged: bench capture voids its
run at ss_cold (the outputs start each decision 3..7 mV apart, the 0.6 um precharge), bench
model stops at ss_cold for the same cause, and h1_top reads 0.8454 at ss_hot against 0.85 (the
extraction lowers the threshold gain by about 13 %); the fixes (precharge 1.5 um, the DAC's
output divider) are not made yet (doc/failures.rst P18..P31, N5). Bench offset on that
extraction: 19.00 mV worst at tt over 32 samples.

Faults (a patch applied to a copy by the sign-off tool; all four caught in the same run): the
decision-mux select inverted in deser gives 24..25 errors in bench dfe; a thdac bit-weight slip
gives a DNL of 1.37 LSB (bench slicer_dac); the LMS sign reversed gives 24 failures of 29 in
bench logic; one drain strap left off xp in the layout fails LVS.

The lane at each corner (same runs): the budget chose CTLE code 7 and FIR (0, 1, 0) at every
corner. The logic trained to data codes ±2 / ±4 / ∓1 / ±4 and error code 28 / 38 / 32 / 19,
which is h1 = 6.6 / 12.1 / -3.2 / 14.8 mV applied against 8.4 / 14.1 / 0.2 / 14.3 mV fitted to
the pulse at y. h0 is 257 / 308 / 318 / 202 mV. On this channel the CTLE leaves little h1; bench
dfe shows the DFE at work, on a pulse whose eye is closed without it. The budget's vertical
margin at the chosen codes is 139 / 165 / 178 / 88 mV (a model estimate, with the CTLE's noise
from .noise, RJ sigma 0.01 UI, DJ 0.02 UI plus the even-odd spacing error, and each corner's
measured residual offset, 14.8..17.9 mV).

Crossed corners (ss at 1.89 V and -40 °C, ff at 1.71 V and 100 °C, and slow transistors against
fast passives and the reverse): each block's shortest bench ran once, outside CI (`make
corners`, doc/notes/corners.md), before this revision. Every block works there. The one figure
not made is bench model at ss_cold_hv, where the CTLE shows no compression to fit (pending
`corners_model_ysat`).

CPU: the CI run of commit 043080f (`.ci/run` on a clean clone with an empty HOME, 8 cores,
the same design; every figure equal to 744673d's run's but the model's drift, 0 against at most
5e-6 %; SIGNOFF OPEN for both configurations, rc 0) took
1,945 s wall and 174 CPU minutes (user and system of `.ci/run` and its children), against 2,410 s
and 237 minutes before bench offset's nominal pass moved out of its samples. By bench: bench
offset about 152 s of analysis a sample on the loaded machine (32 samples, 81 CPU minutes), the
lane 420..463 s a corner, bench model 241..269 s, bench dfe 181..213 s and again under the deser
fault. That is over the 30-minute aim on 8 cores (32.4 minutes); on 2 cores the 174 CPU minutes
come to about 87 minutes of sign-off plus the build, under the 120-minute limit (an estimate
from this run, not a 2-core run; pending `ci_cpu`).

Plots (each names its run): `doc/channel_loss.png` (the channel's model),
`doc/eye_tt.png` and `doc/eye_ss_hot.png` (the transistor eye beside the AMI model's, from the CI
run of 3812942: `python3 -m nattap.plot_eye RUN_DIR OUT.png`), `doc/bathtub_tt.png` and
`doc/bathtub_ss_hot.png` (the budget on the committed tables of that run, model),
`doc/training_trace.png` (bench logic, RTL on the model), `doc/layout_slicer_pair.png` (the
drawn pair, fourth cut: `make layout-png`). `make plots` remakes the budget's and the logic's.

## Commands

Two commands do all set-up on a fresh machine. Each makes a Python virtual environment in `.venv`
with the packages of `requirements.txt`, and builds the C++ model and the logic's Verilator
harness:

    make lane     # the main job: the lane at the typical corner (about 7 minutes, 7 CPU minutes at tt)
    make test     # the project's tests

`make lane` ends with status 0 when the lane ran. The sign-off tool's lines above it say which
rows are met or missed; rows not built yet are listed in `signoff/pending`. `.ci/run` calls
`make test`, then `signoff run` on each configuration in `signoff/`, then prints
`signoff/pending` and its own time. Its verdict today is `SIGNOFF OPEN`: every check that fails
(the residual offset, the flow, the drawn pair's decision at ss_cold, one DFE-check count at
ss_cold) stands on the pending list.

Other targets: `make signoff` (every configuration at every corner), `make layout` (the drawn
slicer pair, build/layout/slicer_pair.gds, which `.ci/run` builds before the sign-off) and
`make layout-png`, `make offset-nominal` (bench offset's nominal pass at each corner into
benches/offset_nominal.inc, which every sample reads), `make offset-corners` (bench offset at the four corners, then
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
| `channel/` | the backplane model's generator and its generated netlist |
| `benches/` | sign-off bench decks (`channel_ac`, `ctle_ac`, `capture`, `clkbuf_timing`, `deser_timing`, `slicer_*`, `pair_dyn`, `offset` with its search includes); `behav/` behavioural stand-ins that proved the lane bench |
| `nattap/` | the lane bench (`lane.py`), bench model (`model_bench.py`, `char/`), bench dfe, and the measurements with their tests |
| `rtl/` | the logic, one SystemVerilog module a file (rx_ctrl is the top) |
| `tb/` | the logic's Verilator harness around the model, bench logic, the Icarus reset test |
| `model/` | the C++ model core and IBIS-AMI wrapper, `nattap_rx.ami`, `nattap_rx.ibs`, `params/CORNER.json` (generated by `make params`) |
| `budget/` | the peak-distortion voltage and timing budget, code selection, bathtub |
| `corners/` | the crossed corners' configuration (outside CI) |
| `tests/` | pytest; `tests/cases/` inputs the project writes; `tests/faults/` the deliberate test bugs |
| `signoff/` | `nattap.toml` and `slicer_pair.toml` (configurations), their `.limits.toml` (the locked limits, copies), `pending` |
| `doc/` | datasheet, plan changes, design review, failures, block notes, plots |
