# logic: design notes

`rtl/`: rx_ctrl, the lane's logic at 125 MHz (SystemVerilog, sky130hd), one module a file:
`rx_ctrl.sv` (top), `rst_sync.sv`, `gearbox.sv`, `offset_cal.sv`, `lms.sv`, `prbs_chk.sv`,
`regs.sv`, `train_seq.sv`, `prescale.sv`. Plan: revision 4 section 4 with the fixes of section
10 (W1 to W4, W14); the points where this design departs from it are listed under "Against the
plan". Benches: `tb/` (Verilator harness around the model, Icarus reset test).

## Interface and timing

Ports as the plan lists them, with addr[4:0] (W14). Every output is a flop or a multiplexer of
flops; the reset test shows none of them unknown after reset.

- **Reset.** rst_n asserts every flop at once and is released on the second rising clk125 edge
  after it rises (`rst_sync`). The bus works from the third edge.
- **Words.** deser launches q[7:0] and err_s on its internal 250 MHz clock; both clk125 edges fall
  about 2 ns from a q change (doc/notes/deser.md). The gearbox holds q on the falling edge and
  takes the later word on the rising edge: word = {q at the rising edge, q at the falling edge},
  bit 0 the earliest. q0 q2 q4 q6 (word bits 0, 2, ..., 14) are the even phase. err_s belongs to
  q2 of its own 8-bit word: err[0] is the error decision of word bit 2 (previous bit 1), err[1]
  that of word bit 10 (previous bit 9). word_valid rises once both halves are in.
- **DAC settling.** After a code change offset_cal and lms use no word for `settle` cycles
  (register 7, default 12). With settle S, the first word used left deser at least 8 S - 6 ns
  after the change (offset_cal and lms both register a word's count or pattern match before
  using it, which the wait counts). With deser's latency of 5.6 to 6.5 ns
  (doc/notes/deser.md) the DAC and slicer get 8 S - 12.5 ns: 83.5 ns at S = 12, against
  thdac's full-scale step to 0.1 mV in 79.7 ns at ss_hot (A = 0.339, doc/failures.rst O22).
  The bench's harness holds each code change back 80 ns. The former default of 10 left
  67.5 ns: every count began with one word decided at the previous code, and the trim landed a
  step off (doc/failures.rst R11).
- **Training pattern.** The far end sends PRBS31 while the logic trains (register 0 bit 1 sets
  the checker to it). Trained on PRBS7, h1 comes out about 0.6 code low (table below); the cause
  is the pattern's seven-bit state, which ties each LMS sample's ISI to the last one's.

## Register map (regs.sv; 32 x 8, rdata is the register addressed at the last edge)

| addr | name | rw | reset | meaning |
|---|---|---|---|---|
| 0 | control | rw | 0 | bit 0 start (a write of 1 starts training; reads 0), bit 1 PRBS31, bit 2 force FAIL (test bit) |
| 1 | status | ro | 0 | bits 2:0 state (0 IDLE, 1 WAIT_CM, 2 CAL, 3 ADAPT, 4 CHECK, 5 DONE, 6 FAIL), bit 3 PRBS locked, bits 6:4 the state that failed |
| 2 | cause | ro | 0 | 0 none, 1 time-out, 2 trim range, 3 saturated, 4 h0 floor, 5 bit errors, 6 forced, 7 err_s alignment |
| 3 | flags | ro | 0 | bit 0 trim range, 1 saturated or a data code clipped, 2 h0 floor, 3 PRBS lock lost, 4 CAL passed, 5 ADAPT passed, 6 CHECK passed, 7 err_s alignment |
| 4 | ctle_code | rw | 7 | bits 2:0, straight to the CTLE |
| 5 | R | rw | 183 | error step / data step x 64; one value for every corner (W3): 64 x 2.8548, the mean of the four committed tables' step_ratio (bench case r_default holds it to them) |
| 6 | N | rw | 6 | log2 of the samples a trim count takes (3..12) |
| 7 | settle | rw | 12 | cycles after a DAC code change before words are used (83.5 ns for the DAC against thdac's 36.8..79.7 ns) |
| 8 | M | rw | 11 | log2 of the updates an LMS block takes (2..11) |
| 9 | K | rw | 8 | LMS blocks (even, at least 2) |
| 10 | h0 floor | rw | 12 | error codes (24 before plan revision 8, doc/failures.rst R13); (L++ - trim_E) + (L-+ - trim_E), 2 h0, must exceed it |
| 11 | CHECK words | rw | 15 | (v + 1) x 16 checked locked words with no error to pass |
| 12 | relock limit | rw | 8 | words with an error within a window past which prbs_chk drops back to loading |
| 13 | window | rw | 6 | log2 of the relock window in words (1..8) |
| 14 | WAIT_CM | rw | 0 | added wait, units of 2^14 cycles (the 16-unit minimum stays) |
| 15 | CAL time-out | rw | 3 | (v + 1) x 2^14 cycles |
| 16 | ADAPT time-out | rw | 47 | (v + 1) x 2^14 cycles (6.3 ms, against ADAPT's 4.1 ms at the defaults) |
| 17 | CHECK time-out | rw | 3 | (v + 1) x 2^14 cycles |
| 18 | h1 | ro | 0 | data codes, signed |
| 19, 20 | errors | ro | 0 | PRBS bit errors, low and high byte (16-bit saturating) |
| 21, 22 | L++, L-+ | ro | 0 | error codes, signed, to the nearest code |
| 23 | slicer | ro | 0 | bits 2:0, the slicer whose search ended at a range end (0 A_E, 1 B_E, 2 A_O, 3 B_O, 4 E); with A_O or B_O above its range, A_E's search can end there first and 0 is read |
| 24..28 | trims | ro | 0 | the trims CAL found: A_E, B_E, A_O, B_O, E (signed) |
| 29, 30, 31 | L++, L-+ in q4 | ro | 0 | bits 11:4 of L++, of L-+; then {L++ bits 3:0, L-+ bits 3:0} |

## Sequences

**train_seq.** IDLE, then on start WAIT_CM, CAL, ADAPT, CHECK and DONE, or FAIL with the state
and the cause. WAIT_CM holds CAL until 16 ticks of 2^14 cycles (262,144 cycles, 2.10 ms, more
than five of rx_term's 0.4 ms time constants) after reset's release, plus register 14; a start
written later than that goes through at once. CAL raises cal_en and tx_idle_req; ADAPT drops
both. CHECK passes after (v + 1) x 16 checked words in lock with no bit in error, and fails with
"bit errors" otherwise; a lost lock starts the word count again. CAL, ADAPT and CHECK each end in
FAIL ("time-out") after (v + 1) x 2^14 cycles, so no state hangs. The times are counted in ticks
of a 14-bit prescaler in two 7-bit halves (`prescale`).

**offset_cal** (W1). One slicer at a time, A_E, B_E, A_O, B_O, E. A_E is seen through deser's
decision muxes with both odd codes at -128 (while both odd slicers are within their range the odd
decisions are all 1, so every even bit is qa_e); B_E with them at +127; the odd slicers with the
even pair forced the same way; E on err_s. Search from code 0: seven halvings (64 .. 1), then the
last step (+-1), each up when the ones count over N samples exceeds N/2. End test: the counts at
the final code and at its neighbour must lie on opposite sides of N/2; while they do not, the
search walks one code further the way the counts point, and fails ("trim range", with the slicer)
only at -128 or +127 with a one-sided count. Of the bracketing pair it keeps the code whose count
is nearer N/2. A count of N = 64 takes 8 words for a data slicer, 32 for E; CAL takes about 900
cycles (7 us).

**lms** (W4). Pattern-filtered sign-sign LMS of ce. Two levels in turn, L++ (the bit and the one
before it both 1) and L-+ (the bit 1, the one before it 0), each for a block of M updates:
- an attempt every settle + 0..3 cycles (the extra cycles from a free-running LFSR,
  x^15 + x^14 + 1) looks at both samples of one word (bits 2 and 10 with bits 1 and 9); each
  sample that matches the block's pattern is an update of one error code, up when e = 1, down when
  e = 0 (both at the same ce; with one update left in the block the LFSR picks which). The
  schedule never depends on the data: a schedule that looked on until a sample matched chose
  samples by the bits of others, which the PRBS7 recurrence ties to the chosen sample's ISI;
- a block's mean is the mean of ce over the updates of its last half, in q4 (four fractional
  bits); a level is its block's mean in the first pair of blocks, and the mean of its last two
  blocks after;
- after every pair of blocks h1 = round((L++ - L-+) x R / 128) and the data codes become
  A = trim_A + h1, B = trim_B - h1 for each phase; after K blocks, the alignment check (ce at
  trim_E, err_s must agree with the decided bit it is paired with on at least 48 of 64 samples),
  and the h0 floor ((L++ - trim_E) + (L-+ - trim_E) > floor). ce then rests at L++.
- clamps a data code beyond a rail at the rail and sets flags bit 1 (it goes on: the clamped h1 is
  within a few codes of its aim; review X3);
- fails: "saturated" (ce would pass -128 / +127: the error slicer cannot reach the level), "err_s alignment",
  "h0 floor".
Before the first block ce sits at trim_E + floor / 2 until 16 ones of the data have e = 1 (the far
end sends). ADAPT takes about 517,000 cycles (4.1 ms) with the defaults (rx_ctrl_tb train on the
tt table, ctle code 7: ADAPT from 2.107 to 6.242 ms); about 37,000 attempts of settle + 1.9
cycles each on average.

**prbs_chk** (W2). Self-synchronising, PRBS7 or PRBS31 by register 0 bit 1. Loading: the history
takes the received bits; a 16-bit word matches when it equals its prediction from the bits
before it, with the register (the last 7 or 31 bits) not all zero. PRBS7 locks on one matching
word (its 16 predictions test all 7 register bits); PRBS31 on two in a row (one word's 16
predictions test only bits s[0..18] of the 31; two words test all 31: review H3). Locked: the
history runs free on its own predictions, and each received bit that differs counts once. More
than `relock limit` words with an error in a window drop it back to loading. Three stages:
predict, flag and count the word's errors, add them to the 16-bit saturating count in one add,
with `checked` on the same edge (review H16: the count's high byte once took its carry a cycle
after `checked`).

## Benches

**Bench logic** (`make -s -C tb bench`; `../build/logic/rx_ctrl_tb bench --params-dir
../model/params`): 31 cases on the four committed tables; each runs rx_ctrl from reset on the
model's SymbolLane, closed through the DACs' 80 ns and deser's 6 ns. It prints
`case NAME: pass|FAIL (why)`, then `failures = N` and `cases = M`, and writes the training trace
of case converge_tt (build/logic/trace_tt.csv; `make -C tb plot` makes doc/training_trace.png
from it). The model's ideal, from the same table: each slicer's trim is the code whose threshold
is nearest the CTLE's offset; h1 at y is ysat/2 (tanh((h0 + h1)/ysat) - tanh((h0 - h1)/ysat)),
the half distance of the compressed levels; the data codes are those nearest offset +- h1 at y;
the logic's aim is (L++ - L-+) x R / 128 with the error slicer's fractional codes at the two
levels. A training case passes when it ends DONE, every trim is the ideal where the noise lets
the counts tell its two bracketing codes apart (their expected distances from N/2 more than three
standard deviations apart) and within one code of it elsewhere, h1
is within one code of the logic's aim and equals round((L++ - L-+) R / 2048) from the levels it
reads back, and the data codes are within one code plus the W3 term (what the one R leaves,
|aim - true h1|) of the ideal.

Figures from `make logic-bench` on the committed tables of 2026-12-21 (after clkbuf's ck_d chain
and deser's rank 1 were rebuilt, doc/failures.rst D7): 29 cases, 0 failures, 110 CPU s.

| case | what | committed tables |
|---|---|---|
| r_default | reset R = round(64 x mean step_ratio of the four tables) | pass (reset R 183 from the tables' mean 2.8548; bench run of 2026-12-23) |
| converge_tt, _ss_hot, _ss_cold, _ff_cold | reference pulse (h0 250, h1 100 mV, a precursor, a tail of 4 cursors), DONE with the ideal codes | pass (h1 26, 31, 28, 22 against aims 26.35, 30.39, 27.04, 22.09; error at y -8.0, -0.6, -1.9, -13.2 mV; W3 term 6.7, 2.6, 5.4, 12.8 mV) |
| cal_trim_range | B_O's offset beyond its DAC's range | pass: FAIL "CAL, trim range", slicer 3, 264,250 cycles (no hang) |
| timeout_cal | N = 4096, CAL time-out 16,384 cycles | pass: FAIL "CAL, time-out" |
| timeout_adapt | the far end never sends | pass: FAIL "ADAPT, time-out" |
| timeout_check | checker PRBS31, far end PRBS7 | pass: FAIL "CHECK, time-out" |
| h1_085_ss_hot | h0 300, h1 255 mV at the smallest step | pass (h1 81, aim 80.51; +13.8 mV, W3 term 12.2 mV) |
| ratio_measured_ff_cold | R written from ff_cold's own ratio (164) | pass (h1 22, aim 22.36, -13.2 mV); with R 128 (ratio 2) the aim would be 17.45 codes, -32.0 mV |
| err_s_late | err_s one 8-bit word late | pass: FAIL "ADAPT, err_s alignment" |
| align_h1_zero, align_h1_small_negative, align_h1_085_tt (each aligned, one word late, one word early) | err_s alignment where the h0 floor can't tell (review X1) | pass: aligned DONE (h1 0, -3, 57); late and early FAIL "ADAPT, err_s alignment" |
| clip_ss_hot | h1 past the DAC's range: the data code saturates | pass: DONE, flags 0x72, cae 127 |
| cal_held_off | start written at once after reset | pass: cal_en rose 262,148 cycles (2.10 ms) after the release; 0.53 % of the pads' common-mode step left |
| prbs7_errors, prbs31_errors | 5 and 7 bits of q flipped after the lock | pass: 5 and 7 counted, FAIL "CHECK, bit errors" |
| h1_negative | h1 = -0.4 h0 at ss_cold | pass (h1 -27, aim -27.04, +5.5 mV) |
| check_stuck0, check_inverted, check_reversed | the stream in CHECK dead, inverted, bit-reversed | pass: FAIL "CHECK, time-out", never locked |
| trim_nearer | y 1.5 noise sigmas from an odd code's threshold towards the even neighbour (the end test's later code), every slicer, two runs with the sides swapped (review H12) | at least 8 of 10 trims on the nearer code, none more than one code off |
| prbs31_flip_loading | PRBS31: one bit flipped in 8-bit word 2, 3, 4 or 5 of CHECK before the lock, one after it (review H3) | exactly the one after the lock counted, FAIL "CHECK, bit errors" |

The rows above the last two are the figures of 2026-12-21; the bench's own lines give each run's.

**prbs_chk's bench** (`make -s -C tb prbs`, Icarus; also run by `make logic-bench`): prbs_chk
alone, one word a cycle from the recurrence itself. lock31_two_words (locked after 2 words of
fill and 2 matching), lock7_one_word, flip_loading (one bit in error at each of the 64 positions
of the first four words, then one after the lock: exactly one counted, lock kept), count_carry
(`errors` against the bench's own sum at every `checked` pulse across the carry into bit 8),
saturate (67,200 bits in error: 65,535). Prints `prbs_chk_failures = N`, `prbs_chk_cases = M`.
The checker before H3 and H16 (one matching word, the split count) fails four of the five
(lock31_two_words; flip_loading at 40 of 64 positions, 84..86 counted; count_carry at 1 pulse;
saturate at 256 pulses).

**Training run** (the lane bench's; `build/logic/rx_ctrl_tb train --params FILE --ctle-code N
--fir A,B,C [--cursors FILE] --out codes.json [--seed S] [--word-offset K] [--prbs 31|7]
[--reg ADDR=VALUE ...] [--trace FILE]`). --cursors FILE holds {"main": M, "cursors_v": [...]},
the pulse at y one UI apart at FIR (0, 1, 0) (the model applies the FIR); without it, the table's
pulse of the code. codes.json (generated, saying so): cae cbe cao cbo ce, the trims, h1_codes,
lpp, lmp, lpp_q4, lmp_q4, ratio, state, status ("DONE" or "STATE, cause"), prbs_errors, cycles.
Exit 0 on DONE, 1 on FAIL (the file is written either way), 2 when the run can't be made.
About 2.5 CPU s.

**Reset test** (`make -s -C tb reset`, Icarus): rst_n low with X on every other input for four
cycles, every output bit checked at both edges; then released with defined inputs and checked at
both edges of eight cycles. `unknown_outputs = 0`, `outputs_checked = 72`. A copy with
ctle_code's reset removed gave unknown_outputs = 3 (run folder, not kept).

**Fault** `tests/faults/lms_sign.patch`: the LMS update's sign reversed. The sign-off tool applies
it to a copy and reruns bench logic (CI run of commit 3812942): failures = 24 of 29. The five
that still pass are r_default, cal_trim_range, timeout_cal, timeout_adapt (none reaches the LMS
update) and err_s_late, which expects a FAIL in ADAPT and gets one ("ADAPT, saturated").

## Figures

### h1 over runs (W4): `make -C tb spread PRBS=31` and `PRBS=7`

16 runs a corner, each with its own noise seed, word alignment and pattern start; the reference
pulse; the reset registers. Error = h1 x data step - h1 at y (model, committed tables).

| training | corner | data step (mV) | aim (codes) | true h1 (codes) | h1 found (codes) | mean error (mV) | sd (mV) | worst (mV) | within one code of the aim |
|---|---|---|---|---|---|---|---|---|---|
| PRBS31 | tt | 3.194 | 31.17 | 31.34 | 31..32 | -0.89 | 0.80 | +2.11 | 16/16 |
| PRBS31 | ss_hot | 2.926 | 34.10 | 34.09 | 34 | -0.26 | 0.00 | -0.26 | 16/16 |
| PRBS31 | ss_cold | 3.137 | 31.06 | 32.31 | 30..32 | -4.10 | 1.15 | -7.24 | 15/16 |
| PRBS31 | ff_cold | 3.447 | 27.91 | 29.09 | 28 | -3.74 | 0.00 | -3.74 | 16/16 |
| PRBS7 | tt | 3.194 | 31.17 | 31.34 | 30..31 | -2.48 | 1.64 | -4.28 | 9/16 |
| PRBS7 | ss_hot | 2.926 | 34.10 | 34.09 | 33..34 | -2.09 | 1.46 | -3.18 | 6/16 |
| PRBS7 | ss_cold | 3.137 | 31.06 | 32.31 | 30..31 | -5.67 | 1.62 | -7.24 | 8/16 |
| PRBS7 | ff_cold | 3.447 | 27.91 | 29.09 | 27..28 | -6.33 | 1.54 | -7.19 | 16/16 |

With PRBS31 the spread of h1 is the budget's LMS term: sd 1.15 mV at most (ss_cold), worst
3.3 mV beside the W3 term (the mean error at ss_cold and ff_cold is mostly that term, 3.9 and
4.1 mV); one run of 64 (ss_cold) came out 1.06 codes from the aim. Trained on PRBS7, h1 is about
0.6 code (2 mV) low at every corner. Each spread run is 64 trainings, about 270 CPU s (267 and
269 s measured on the revision before the last one-cycle change of lms).

### The one ratio R (W3)

R = 183 (2.8548, regs.sv's R_DEFAULT) on every corner; the committed tables' ratios are 2.6359
(ff_cold) to 3.0314 (ss_hot). The h1 error it leaves, |aim - true h1| of the bench's cases (the
W3 term, bench logic's lines of this revision): tt 3.6 mV, ss_hot 7.5 mV, ss_cold 9.9 mV,
ff_cold 2.7 mV at h1 = 100 mV; 3.7 mV at h1 = 255 mV (ss_hot). (The figures first written here,
R = 162 from the tables of an earlier revision, were stale: review H16.) Part of
it is the ratios' spread (7.5 % since the clock path was rebuilt, 1.4 % before), the rest the
DAC's steps at the codes in use against the tables' mean over codes -64..63. The budget carries
the term at each corner (budget/choose.py, r_design).

### err_s one word late

`rx_ctrl_tb spread --params-dir ../model/params --seeds 16 --late 1` (committed tables, PRBS7):
64 of 64 runs end "ADAPT, err_s alignment".

### Cells and timing

Yosys (`make -s -C tb synth`: read_slang, synth, no latch, sky130hd tt): 4,998 cells,
47,124 um2; synthesised alone, lms 2,503, offset_cal 989, prbs_chk 633, regs 425, train_seq 405,
prescale 59, gearbox 29, rst_sync 2. The plan estimated about 2,000; the difference is the
review's fixes (32 registers, the end test's walk, the q4 levels, the alignment check, the
checker's guards) and the pipelining below.

Timing, from runs of the kit's stock OpenROAD flow in the run folder (not the project's flow
script, which is not written): floorplan to clock tree, slow corner ss_100C_1v60 and fast
ff_n40C_1v95, 8 ns clock, 5 % derate, inputs 2 ns and outputs 1 ns from clk125.

| synthesis adders | cells after synthesis | setup slack ss_100C_1v60 | hold ss | setup ff_n40C_1v95 | hold ff |
|---|---|---|---|---|---|
| Yosys's own (Brent-Kung carry; the flow's ADDER_MAP_FILE empty) | 5,879 | +0.03 ns | +0.34 ns | +2.16 ns | +0.16 ns |
| the platform's full-adder cells (stock ADDER_MAP_FILE) | 5,231 | -1.00 ns (21 endpoints in lms, 13-bit adds) | +0.37 ns | +1.97 ns | +0.18 ns |

After the clock tree and its repair, placement parasitics, not routed (CORNERS = slow fast,
HOLD_SLACK_MARGIN 0.1, CORE_UTILIZATION 40 %); about 18 CPU minutes a run. ss_100C_1v60 is the
kit's nearest slow library (1.60 V, below the 1.71 V of the specification). A full-adder cell
costs about 0.7 ns a bit at that corner, so with those cells every add longer than about eight
bits in one cycle misses 8 ns; the RTL was pipelined until none but the level's average (S_AVG)
and a few of its neighbours did.

A full run of the stock flow to the routed layout (2026-12-22, by hand in a run folder, not the
project's flow script): the same Yosys adders, CORNERS = slow fast (ss_100C_1v60,
ff_n40C_1v95), HOLD_SLACK_MARGIN 0.1, CORE_UTILIZATION 40 %, 8 ns clock, 5 % derate, inputs
2 ns and outputs 1 ns from clk125, SYNTH_HDL_FRONTEND slang, NUM_CORES 2. It routed with 0 DRC
errors after detailed routing's last iteration and 0 antenna violations (4 diodes). The flow's
own final report: setup worst slack +0.24 ns and hold +0.16 ns over both corners (-0.14 ns of
setup after global routing, repaired in the detailed route's timing repair); 5,823 cells after
synthesis, 59,311 um2 of cells in a 131,559 um2 die. Its power figure (17.4 mW) is the flow's
default activity, not the logic bench's. Cost: 1,582 s wall and 48 CPU minutes (2,880 s user)
on 2 threads; inside CI this would add about a quarter to its CPU, so the flow's rows need
their CPU found elsewhere (pending ci_cpu).

The project's flow (flow/config.mk, flow/rx_ctrl.sdc, flow/run.sh, flow/sta.tcl; bench flow,
`make flow`): the stock ORFS sky130hd flow with the settings above and a setup margin of 0.1 ns
(doc/failures.rst F1); the input delays of q and err_s are deser's measured window (1.533..1.870
ns after either clk125 edge, bench deser_timing at every corner, rounded out to 1.50..1.90 ns),
on both edges; the register bus 0.5..2.0 ns; outputs valid 1 ns before the next edge into
0.03 pF. flow/sta.tcl then times the routed result at each Liberty corner alone with the flow's
extracted parasitics (6_final.spef) and measures the derate on the worst register-launched
paths (their arrival with the SDC's derate against the same paths' with none). Run by hand on
the second host (2026-12-22, `python3 -m nattap.flow_bench --dir build/flow-try2`, 2 threads):

| figure | value |
|---|---|
| route violations after detailed routing | 0 |
| setup / hold slack at ss_100C_1v60, ns | +0.093 / +0.341 |
| setup / hold slack at ff_n40C_1v95, ns | +1.921 / +0.104 |
| derate measured, late and early, both corners, % | 5.0 |
| cells after synthesis; cell area routed, um2 | 5,837; 59,468 |
| wall; CPU (flow and timing) | 929 s; 27.9 minutes |

Without the setup margin the same flow left +0.0024 ns at the slow corner. The flow's own power
figure is its default activity; bench flow now also reports the power with the logic bench's
activity (nattap/flow_power.py, flow/power.tcl: 10.6 mW in use at tt in the CI run of 79d703a,
doc/datasheet.rst).

Where the flow's CPU goes, and levers tried (2026-12-23, by hand on copies of the project at
f4a3432, each `flow/run.sh` pinned to two cores of an 8-thread host that also ran a CI pinned to two
others; none adopted yet, pending ci_cpu). In the CI run of 79d703a the flow's steps took 1,497 CPU s,
of which detailed routing 1,142 s: its first pass leaves 3,933 violations, 2,189 of them met1 shorts
(met1 81 mm and met2 76 mm of wire against met3 12 mm and met4 7 mm), and the next passes repair
them. The platform's global router lowers every layer's capacity by only 0.2.

| lever (the rest as flow/config.mk) | first-pass violations | detailed route, CPU s | whole flow, CPU s | slow setup / hold, ns | fast setup / hold, ns |
|---|---|---|---|---|---|
| none (CI of 79d703a) | 3,933 | 1,142 | 1,497 | +0.091 / +0.382 | +1.907 / +0.101 |
| PLACE_DENSITY 0.45 (0.60 by default) | 3,798 | 1,086 | | +0.074 / +0.415 | +1.870 / +0.097 |
| CORE_UTILIZATION 30, PLACE_DENSITY 0.40 | 3,190 | 966 | | +0.060 / +0.491 | +1.920 / +0.107 |
| met1 and met2 capacity lowered by 0.7 and 0.4 in the global router (an own FASTROUTE_TCL) | 2,085 | 816 | 1,115 | +0.047 / +0.358 | +1.914 / +0.103 |
| MIN_ROUTING_LAYER met2 | 17,579 | stopped | | | |

Every finished run routed to 0 violations with every timing row met. The router's layer
adjustment is the largest lever found: 0.75 of the flow's CPU, with 0.044 ns less setup slack at
the slow corner.

## Against the plan

- WAIT_CM lasts 262,144 cycles (2.10 ms), not 250,000: it counts 2^14-cycle ticks.
- lms: samples on a data-blind schedule with a random wait (the plan: take the next matching
  sample); a level from the second pair on is the mean of its last two blocks; an err_s
  alignment check at the end of ADAPT (W14's h0 floor alone does not catch a late err_s once the
  sampling is unbiased: the levels then walk at random inside the eye).
- The training pattern is PRBS31.
- prbs_chk's relock counts words with an error (the plan: errors), window 2 to 256 words.
- M defaults to 2048 and K to 8 (ADAPT about 2.0 ms).

## Not met, not run

- The bench's training cases use the bench's reference pulse, not the tables' pulses.
- h1 is within one code of the logic's aim in 63 of 64 of the spread's runs trained on PRBS31
  (the bench's cases all are), and in 39 of 64 trained on PRBS7.
