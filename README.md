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

RESULTS_TABLE

## Commands

Two commands do all set-up on a fresh machine (a Python virtual environment in `.venv` with
the packages of `requirements.txt`):

    make lane     # the main job: the transistor lane at the typical corner (about 20 minutes)
    make test     # the project's tests

`.ci/run` calls `make test`, then `signoff run` on each configuration in `signoff/`, then prints
`signoff/pending`.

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
