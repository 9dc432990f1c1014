# nattap

nattap is a 2 GBd NRZ backplane receiver lane for SKY130 (1.8 V ±5 %, -40 to 100 °C): from the
pads to a 16-bit word at 125 MHz, with a half-rate, one-tap, loop-unrolled DFE of StrongARM
slicers and an IBIS-AMI model whose DFE is to carry the transistors' own penalty (threshold DAC
range and step, residual offset, slicer sensitivity and regeneration). The data path is
hand-written SPICE on the kit's devices; the logic (SystemVerilog), the C++ AMI model, the budget
and the slicer pair's layout come later (see `signoff/pending`).

## Block diagram

```
 bench Tx (FIR, 50 ohm, 80 ps) -- 200 fF -- channel (RLGC, 2 connectors, 16 dB at 1 GHz) -- 100 nF --+
                                                                                                    |
 padp/padn -> rx_pad (ESD, 200 fF) -> rx_term (2 x 50 ohm poly, vcm) -> ctle (code[2:0], cal_en) -> y
   y -> slicer_pair even (thresholds +h1, -h1) -> SR latches qa_e qb_e -+
   y -> slicer_pair odd  (thresholds +h1, -h1) -> SR latches qa_o qb_o -+-> deser: rank 1, demux of both
   y -> slicer_err even  (threshold L(+1,+1), m = 2) -> SR latch e -----+   speculative streams to 250 MHz,
                                                                            decision-mux chain
                                                                            -> q[7:0] @ 250 MHz, err_s, clk125
 thdac x5 (one a slicer, 8-bit signed R-2R) ; clkbuf <- ckp/ckn 1 GHz from the bench
 logic rx_ctrl (125 MHz, not built yet): gearbox 8:16, offset_cal, lms, prbs_chk, regs, train_seq
```

## Results

All figures below are from the **transistor schematic** (no layout is extracted yet; the model is
not built yet), made by the CI run of `signoff run signoff/nattap.toml` (the lane bench
`python3 -m nattap.lane` at each corner, 2026-12-20); each lane run simulated 121 ns, of which
136 PRBS7 bits were compared with the bits sent. A transient has no device noise: zero errors in
136 bits proves no low error rate.

| Row (limit) | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared (0, >= 127) | 0 / 136 | 0 / 136 | 0 / 136 | 0 / 136 | met on the schematic |
| DFE-corrected eye height at the slicer input, mV (>= 40 at the slow corners) | 458.5 | 460.8 | 465.3 | 349.4 | met on the schematic |
| DFE-corrected eye width, UI (>= 0.35 at the slow corners) | 0.927 | 0.925 | 0.932 | 0.924 | met on the schematic |
| CTLE peaking at 1 GHz, code 7, loaded by its slicers, dB (>= 7 at the slow corners) | | 11.68 | 12.28 | | met on the schematic |
| Energy per bit, clock buffers and bias included, pJ/bit (<= 18; stretch 12) | 3.42 | 2.84 | 2.86 | 4.17 | met on the schematic (tt) |
| Channel loss at 1 GHz, dB (15.7..16.3) | 16.00 | | | | met (bench model) |
| Rank-1 capture window before / after ck_d, ps (project rows, >= 100) | 243 / 201 | 323 / 134 | 270 / 157 | 172 / 259 | met on the schematic |
| Residual offset after trim; h1 range and step; error-slicer reach; AMI agreement; logic, reset and flow | | | | | not built yet (`signoff/pending`) |

Lane details at each corner (same runs): CTLE code chosen 7 / 5 / 5 / 7; transmitter FIR all
(0, 1, 0) but ss_hot (0, 0.98, -0.02) and ss_cold (-0.02, 0.96, -0.02); h0 261 / 263 / 263 /
207 mV; h1 6.9 / 12.5 / 0.1 / 14.2 mV; clock path ckp to ck_e 139 / 170 / 171 / 119 ps; phase
error -0.000 / -0.027 / +0.013 / +0.003 UI; mean pad differential (baseline) 1.3 / 1.4 / 1.3 /
1.1 mV; err_s against its bit (q2): 0 mismatches in 17 words at every corner; each slicer's
threshold error at its applied code within 4 mV.

Energy at tt by block (pJ/bit): CTLE 1.87, clock buffer 0.50, slicers 0.37, deserialiser 0.27,
pads and termination divider 0.17, DACs 0.15, bias 0.09; total 3.42.

CPU: the lane's PRBS run costs 2.4..2.6 CPU s a simulated bit (about 121 ns, 242 bit times); with
its characterisation (clock path, five pulse responses, slicer thresholds) 17..18 CPU minutes
a corner (`lane.cpu_s_total`, from each ngspice run's own figure). CI ran in 1250 s on 8 cores.

Plots: `doc/channel_loss.png` (model figure), `doc/eye_tt.png` and `doc/eye_ss_hot.png`
(schematic, the runs above; made by `python3 -m nattap.plot_eye RUN_DIR OUT.png`).


## Commands

Two commands do all set-up on a fresh machine (a Python virtual environment in `.venv` with
the packages of `requirements.txt`):

    make lane     # the main job: the transistor lane at the typical corner (about 20 minutes)
    make test     # the project's tests

`.ci/run` calls `make test`, then `signoff run` on each configuration in `signoff/`, then prints
`signoff/pending`. Its verdict today is `SIGNOFF OPEN`: every check that fails (the rows whose
logic, model, offset bench or layout is not built yet) stands on the pending list.

The project needs the sign-off command `signoff` (installed on this machine, with ngspice 45,
the SKY130 kit under `$PDK_ROOT`, Python 3.11). Its last line is the verdict: only
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the pending list.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | the lane's blocks, one subcircuit file each; `rx_lane.sp` is the top (included, never a cell) |
| `channel/` | the backplane model's generator and its generated netlist |
| `benches/` | sign-off bench decks (`channel_ac`, `ctle_ac`, `capture`); `behav/` behavioural stand-ins that proved the lane bench |
| `nattap/` | the lane bench (`lane.py`), its decks and first-cut settings, and the measurements with their tests |
| `tests/` | pytest; `tests/cases/` inputs the project writes |
| `signoff/` | `nattap.toml` (configuration), `nattap.limits.toml` (the locked limits, a copy), `pending` |
| `doc/` | datasheet, design review, failures, block notes, plots |
