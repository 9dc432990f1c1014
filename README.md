# nattap

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V ±5 %, -40 to 100 °C): from the
pads to a 16-bit word at 125 MHz. It has on-die termination, one CTLE stage, a half-rate, one-tap,
loop-unrolled DFE of StrongARM slicers with 8-bit threshold DACs, an error slicer, a 1:8
deserialiser, and the logic that trains it (offset calibration, sign-sign LMS for h1, PRBS check).
It ships with an IBIS-AMI model whose DFE carries the transistors' own penalty: threshold DAC
range and step, residual offset, slicer sensitivity and regeneration. The data path is
hand-written SPICE on the kit's devices. The logic is synthesisable SystemVerilog (`rtl/`), the
model is C++17 (`model/`) and the budget is Python (`budget/`). The slicer pair's layout and the
logic's OpenROAD flow are not built yet (`signoff/pending`).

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

The figures below come from the CI run of commit 3812942 (`.ci/run` on a clean clone, which
runs `signoff run signoff/nattap.toml`; 2026-12-21). They come from the **transistor schematic**
unless the last column says otherwise. No layout is extracted yet.

At each corner the lane bench characterises the blocks, fits the model and runs the budget,
which picks the CTLE code and the transmitter FIR. The logic (rx_ctrl in Verilator, around the
model of that corner) then trains, and the transistor lane runs PRBS7 on the codes the logic
found. Each lane run compares 128 bits with the bits sent. A transient has no device noise, so
zero errors in 128 bits proves no low error rate.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, transistor lane on the logic's codes (0; >= 127) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 | met, schematic |
| DFE-corrected eye height at the slicer input, mV (>= 40 at the slow corners) | 453.7 | 518.8 | 547.9 | 347.0 | met, schematic |
| DFE-corrected eye width, UI (>= 0.35 at the slow corners) | 0.926 | 0.879 | 0.894 | 0.923 | met, schematic |
| CTLE peaking at 1 GHz, code 7, loaded by its slicers, dB (>= 7 at the slow corners) | | 11.49 | 12.11 | | met, schematic |
| Energy per bit, clock buffers and bias included, pJ/bit (<= 18 at tt; stretch 12) | 3.58 | 2.98 | 2.98 | 4.38 | met, schematic (tt is held) |
| h1 reach after trim over h0max (>= 0.85) | 1.494 | 1.084 | 1.234 | 2.226 | met, schematic (bench model) |
| Lowest h1 reach after trim, mV (<= 0: h1 = 0 covered) | -388.5 | -336.1 | -395.7 | -459.1 | met, schematic (bench model) |
| Largest h1 step, 0..0.85 h0max, mV (<= 5) | 3.867 | 3.563 | 4.169 | 4.261 | met, schematic (bench model) |
| Error-slicer reach over h0max (>= 1.85) | 3.200 | 2.415 | 2.351 | 4.356 | met, schematic (bench model) |
| AMI eye height against the transistors', % (<= 20) | 1.60 | 0.74 | 0.70 | 1.71 | met: model against schematic |
| AMI eye width against the transistors', % (<= 20) | 0.33 | 0.96 | 0.36 | 0.03 | met: model against schematic |
| Logic bench failures / cases (0; >= 4) | 0 / 29 | | | | met, RTL on the model's four tables |
| Outputs unknown after reset / checked (0; >= 1) | 0 / 72 | | | | met, RTL (Icarus) |
| Channel loss at 1 GHz, dB (15.7..16.3) | 16.00 | | | | met, the channel's own model |
| Residual offset after trim, mV (<= 12) | | | | | not built: the offset bench comes with the layout |
| The logic's flow: route violations, setup and hold slack at slow and fast, derate | | | | | not built: the flow script |
| Slicer pair decision at 2 mV, extracted, ps (<= 300) | | | | | not built: the layout |

Project rows (the same run; schematic):

| Row (limit) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Lane: each data slicer against y and its measured threshold, q against the slicer the previous bit selects (0 mismatches) | 0 | 0 | 0 | 0 |
| Bench dfe: errors / bits, h1 = 0.50 h0 (0; >= 120) | 0 / 128 | 0 / 128 | 0 / 128 | 0 / 128 |
| Bench dfe: eye with / without the DFE, mV (>= 40; <= 0); bits wrong without it (>= 5) | 97.7 / -76.0; 12 | 96.9 / -76.5; 12 | 97.4 / -75.3; 12 | 94.5 / -74.0; 12 |
| Rank-1 capture window before / after ck_d, ps (>= 100); missed captures (0) | 165 / 179; 0 | 190 / 133; 0 | 138 / 116; 0 | 119 / 253; 0 |
| Fresh characterisation against the committed table, worst drift, % (<= 5) | 0 | 0 | 0 | 0 |
| Shipped .ibs C_comp / termination against a fresh .ac and .op, % (<= 10; <= 5) | 0.0001 / 0.0000 | 0.0001 / 0.0000 | 0 / 0 | 0.0000 / 0.0000 |

Faults (a patch applied to a copy by the sign-off tool; all three caught in the same run):
the decision-mux select inverted in deser gives 25 / 24 / 24 / 25 errors in bench dfe; a thdac
bit weight slip gives h1_step 9.09 / 8.30 / 9.66 / 10.11 mV; the LMS sign reversed gives 24
failures of 29 in bench logic.

The lane at each corner (same runs): the budget chose CTLE code 7 and FIR (0, 1, 0) at every
corner. The logic trained to data codes ±2 / ±4 / ∓1 / ±3 and error code 27 / 38 / 32 / 18,
which is h1 = 6.6 / 12.2 / -3.3 / 11.1 mV applied against 9.4 / 13.8 / -0.2 / 14.2 mV fitted to
the pulse at y. h0 is 256 / 308 / 318 / 202 mV. On this channel the CTLE leaves little h1; bench
dfe shows the DFE at work, on a pulse whose eye is closed without it. The budget's vertical
margin at the chosen codes is 143 / 168 / 181 / 94 mV. Its error-rate estimate is below 1e-4000
at every corner. That is a model estimate, with the CTLE's noise from .noise (0.71..0.91 mV rms at y),
RJ sigma 0.01 UI, DJ 0.02 UI plus the even-odd spacing error, and the 12 mV offset limit in place of a measured residual.

Energy at tt by block (pJ/bit): CTLE 1.87, clock buffer 0.48, slicers 0.38, deserialiser 0.32,
DACs 0.24, pads and termination divider 0.20, bias 0.09; total 3.58.

Crossed corners (ss at 1.89 V and -40 °C, ff at 1.71 V and 100 °C, and slow transistors against
fast passives and the reverse): each block's shortest bench ran once, outside CI (`make
corners`, doc/notes/corners.md). Every block works there. The one figure not made is bench
model at ss_cold_hv, where the CTLE shows no compression to fit (pending `corners_model_ysat`).

CPU: the CI run of 3812942 took 1,423 s wall on 8 cores and 151 CPU minutes (user and system of
`.ci/run` and its children). A second run, of b8bdb5e (docs only changed), took 1,806 s and
192 CPU minutes on the same machine: each bench cost about 28 % more CPU (the lane
1,093..1,151 CPU s a corner against 841..887), which is the host's speed, not the project's.
On 2 cores that is 76..96 minutes plus the longest bench (a lane corner, 15..19 minutes),
inside 120 but with little to spare: the lane's own cost comes down before the layout's and the
flow's benches join CI (doc/architecture_changes.rst, section 9).

Plots (each names its run): `doc/channel_loss.png` (the channel's model),
`doc/eye_tt.png` and `doc/eye_ss_hot.png` (the transistor eye beside the AMI model's, from the CI
run above: `python3 -m nattap.plot_eye RUN_DIR OUT.png`), `doc/bathtub_tt.png` and
`doc/bathtub_ss_hot.png` (the budget on the committed tables, model), `doc/training_trace.png`
(bench logic, RTL on the model). `make plots` remakes all but the eyes.

## Commands

Two commands do all set-up on a fresh machine. Each makes a Python virtual environment in `.venv`
with the packages of `requirements.txt`, and builds the C++ model and the logic's Verilator
harness:

    make lane     # the main job: the lane at the typical corner (about 15 minutes, 14 CPU minutes at tt)
    make test     # the project's tests

`make lane` ends with status 0 when the lane ran. The sign-off tool's lines above it say which
rows are met or missed; rows not built yet are listed in `signoff/pending`. `.ci/run` calls
`make test`, then `signoff run` on each configuration in `signoff/`, then prints
`signoff/pending` and its own time. Its verdict today is `SIGNOFF OPEN`: every check that fails
(the offset bench, the flow, the slicer pair's layout) stands on the pending list.

Other targets: `make signoff` (every configuration at every corner), `make params` (the model's
tables from bench `model`, four corners in parallel), `make corners` (the crossed corners),
`make plots`, `make logic-bench`, `make reset-test`.

The project needs the sign-off command `signoff`, which is installed on this machine with
ngspice 45, the SKY130 kit under `$PDK_ROOT` and Python 3.11. It also needs g++, Verilator and
Icarus Verilog. The last line of `signoff` is the verdict: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means every failure is on the pending list; nothing is signed off until then.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the lane's blocks, one subcircuit file each; `rx_lane.sp` is the top (included, never a cell) |
| `channel/` | the backplane model's generator and its generated netlist |
| `benches/` | sign-off bench decks (`channel_ac`, `ctle_ac`, `capture`, `clkbuf_timing`, `deser_timing`, `slicer_*`); `behav/` behavioural stand-ins that proved the lane bench |
| `nattap/` | the lane bench (`lane.py`), bench model (`model_bench.py`, `char/`), bench dfe, and the measurements with their tests |
| `rtl/` | the logic, one SystemVerilog module a file (rx_ctrl is the top) |
| `tb/` | the logic's Verilator harness around the model, bench logic, the Icarus reset test |
| `model/` | the C++ model core and IBIS-AMI wrapper, `nattap_rx.ami`, `nattap_rx.ibs`, `params/CORNER.json` (generated by `make params`) |
| `budget/` | the peak-distortion voltage and timing budget, code selection, bathtub |
| `corners/` | the crossed corners' configuration (outside CI) |
| `tests/` | pytest; `tests/cases/` inputs the project writes; `tests/faults/` the deliberate test bugs |
| `signoff/` | `nattap.toml` and `slicer_pair.toml` (configurations), their `.limits.toml` (the locked limits, copies), `pending` |
| `doc/` | datasheet, plan changes, design review, failures, block notes, plots |
