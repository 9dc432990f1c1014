# model: the receiver model (C++ core, IBIS-AMI, .ibs)

Folder `model/`. `make -C model` builds, under `build/model/`:

| output | what |
|---|---|
| `libnattap_model.a` | the core (static, `-fPIC`): the logic's Verilator harness and the lane's training link it |
| `librx_ami.so` | the core and the IBIS-AMI wrapper; exports `AMI_Init`, `AMI_GetWave`, `AMI_Close` only |
| `model_selftest` | the core's known-answer checks (`model_selftest test tests/cases`) and a small command line |
| `nattap_rx.ami`, `params/*.json`, `nattap_rx.ibs` | copied beside the shared object (the kit a board tool loads) |

g++ `-std=c++17 -O2 -fPIC -Wall -Wextra`, no `-march`. `make -C model ibs` regenerates
`model/nattap_rx.ibs` from `model/params/{tt,ss_hot,ff_cold}.json` (`model/gen_ibs.py`).

The API is `model/include/nattap_model.h`. Its comment holds the equations; the code reads
like them, one function an equation.

## Equations

The model starts at the CTLE's input: the die side of the pads and termination, which the .ibs
holds. It ends at the five slicers' decisions and the 8-bit words at 250 MHz.

- **CTLE** (`src/ctle.cpp`): H(s) = k prod(1 - s/z_i) / prod(1 - s/p_j), from the pole-zero fit of
  the transistor .ac at each code. It is cut into second-order sections (conjugate pairs together,
  real roots two by two, zeros no more than poles in any section). Each section maps by the
  bilinear transform s = K (1 - z^-1)/(1 + z^-1), with K = w0 / tan(w0 dt / 2), pre-warped at
  w0 = 2 pi 1 GHz. Each section's DC gain is exactly 1, so the impulse integrates to k. Then comes
  the compression y = ysat tanh(y_lin / ysat) (`Ctle::step`). `Ctle::step_linear` and
  `ctle_impulse` leave the compression out; `ctle_impulse` is in 1/s, so sum x dt = k.
- **Sampling**: y at each instant, plus the CTLE's offset (the shorted-input output), plus Gaussian
  noise n ~ N(0, noise_out_vrms of the code). The noise is one draw an instant, Box-Muller on
  mt19937_64 from the seed, so every platform gets the same draws. There is one instant a phase
  (W10). Even UIs are sampled clock.delay_s after a ckp rising edge and odd ones
  clock.delay_odd_s after it, so the spacing error is delay_odd - delay - 1 UI. Each delay is
  the clock's vdd/2 crossing at the slicers (clock.edge_s, edge_odd_s: bench model's clock path)
  plus the StrongARM's aperture (clock.aperture_s, aperture_odd_s: nattap/char/aperture.py, a
  step of y swept across the clock edge until slicer A's decision turns; about 45 ps at tt), so
  the model samples where the transistors take y, not at the clock's crossing (review R3). The
  lane bench places its ckp by delay_s, and reads y at each edge's crossing plus the aperture.
- **Slicer** (`slicer_decides`): d_s = (y - thr_s(code_s) > 0). thr_s is the table's measured
  threshold at every code (DAC range clip, each step, the slicer's gain and offset).
  `threshold()` throws `std::out_of_range` outside -128..127.
- **Late decision**: t(v) = t0 + tau ln(vref / |v|), with v = y - thr. A decision whose t(v) is
  later than t_avail (what the SR latch and rank 1 allow) is a fair coin from the seeded
  generator. t(0) is infinite.
- **Residual offset** (`slicer_decides_residual`, review Y2): the offset a slicer keeps after the
  logic's trim, of either sign, which no trim can see. The table's `slicers.residual_v` is bench
  offset's worst over its mismatch samples at that corner; bench model copies it, with
  `residual_sigma_v` and `residual_samples`, from `model/params/offset_residual.json`. The loader
  requires it, >= 0. AMI_GetWave's five slicers decide against their thresholds moved by it in the
  adverse direction: v' = v - residual_v sign(v), d = (v' > 0), late when t(v') > t_avail. A
  decision within residual_v of its threshold therefore goes wrong. The logic's harness lane
  (`SymbolLane`, the training on the model) keeps `slicer_decides` with no residual. Applied from
  power-up there, offset_cal would trim it out and move every code by about -residual_v; the
  transistor lane, with nominal devices, would then sit that far off the trained codes. The eye
  search on the wave also uses the nominal thresholds. The budget takes the same figure as its
  offset term (`python3 -m budget`, unless `--offset-mv` is given), and its notes name the sample
  count. A residual recorded outside CI holds only for the cells it was measured on. Bench model
  compares the slicer cells' digests recorded with the corner's entry (`nattap.netid`) with those
  of its own netlist, and prints `model.residual_netlist_match`: 1 when all are equal, else 0, with
  the cells that differ in the log. Row `model_residual_netlist` (at least 1) holds it. A missing
  file, corner or key exits the bench non-zero before any simulation.
- **Decision-mux chain**: b(k) = b(k-1) ? qa(k) : qb(k). qa and qb are the A and B slicers of
  that UI's phase (A_E, B_E even; A_O, B_O odd). The error slicer E decides on even UIs.
- **Words** (`SymbolLane`): q bit i = b(8w + i + word_offset), bit 0 the earliest, even UIs on
  q0 q2 q4 q6. err_s is E's decision on the UI of q2.
- **Transmitter** (`SymbolLane`): PRBS7, x^7 + x^6 + 1, b[n] = b[n-6] xor b[n-7], from register
  0x7F (as `nattap/prbs.py`), or PRBS31, x^31 + x^28 + 1. p = 2b - 1, or 0 while idle (the
  pattern runs on). The FIR is q_n = c(-1) p_{n+1} + c(0) p_n + c(1) p_{n-1}, and
  y_lin(k) = sum_j cursor_j q_{k + main - j}. In cal, the CTLE's input is shorted:
  y = offset + noise.
- **h1 from the logic** (`lms_h1_codes`, W3): the error slicer's levels L++ and L-+ are
  2 h1 / err_step apart in error codes, kept with four fractional bits. The data codes are
  round((L++ - L-+) R / 128), with R = round(64 x design ratio), one value for every corner.
  The applied h1 is therefore about h1 x R_design / ratio_corner: the model's penalty of the
  single ratio.

## The AMI model (`src/ami.cpp`, `nattap_rx.ami`)

- **AMI_Init** reads the parameters. The table is `params/CORNER.json` beside the shared object,
  or the `params_file` parameter. AMI_Init refuses a bit time other than the table's UI (within
  1 %), fewer than two samples a UI, an unknown parameter, or a value out of range: it returns 0
  with a message naming the cause (for a table: the file and the key). Each row of the impulse
  matrix goes through the CTLE's linear part (Init_Returns_Impulse). A first sampling instant
  comes from that pulse: the instant within a UI of its peak that maximises
  p0 - sum |p_n| over n other than 0 and 1.
- **AMI_GetWave** runs the CTLE on the wave. When `clock_phase_s` is -1, it finds the eye centre
  on the wave: UIs eye_skip_ui .. eye_skip_ui + eye_ui, every candidate even instant over 2 UI
  (a sample apart, the odd one delay_odd - delay later), the DFE decisions without noise, and
  the instant of the largest inner height min(v | 1) + min(-v | 0), taking the middle of a flat
  top. Until that point it samples at AMI_Init's instant (Ignore_Bits 320). At each instant:
  noise, the five slicers, the late rule, the chain. Over each UI it returns the DFE-corrected
  slicer-input wave y(t) - h1_applied (2 b(k-1) - 1), where h1_applied = (thr_A - thr_B)/2 at
  the applied codes of that UI's phase and the UI runs between the midpoints of the sampling
  instants. It also returns the clock times: each sampling instant less UI/2 (IBIS's
  convention), ended by -1. AMI_parameters_out reports the decisions, the late ones, the
  applied h1 of each phase, the sampling instant and the ckp phase (instant less delay_s) that
  the lane bench uses.
- Parameters (all `In`): corner, params_file, ctle_code, cae cbe cao cbo ce, and h1_source.
  h1_source `codes` applies the codes as given. h1_source `h1_mv` applies each data slicer's
  trim (the code whose threshold is nearest 0) plus or minus `lms_h1_codes(h1_mv, lms_ratio)`.
  lms_ratio 0 is the mean step_ratio of the four corner tables beside the table. The rest are
  clock_phase_s, clock_delay_s and clock_delay_odd_s (-1: the table's), eye_skip_ui, eye_ui,
  noise_scale and seed.

## The .ibs (`gen_ibs.py`)

One [Component] `nattap_rx` with the differential pair RXP/RXN, and a [Model] of type Input with
C_comp. The termination is the linear [GND Clamp] and [POWER Clamp] of one leg's two resistors,
Rg = R vdd / (vdd - vcm) and Rp = R vdd / vcm, whose Thevenin is R (50 ohm) at vcm = 25/36 vdd.
[Rgnd] and [Rpower] are for Terminator models only in IBIS, and pyibis-ami reads an Input's
impedance from the clamps. The typ column comes from tt. The I-V min and max columns come from
ss_hot and ff_cold, each at its own vdd. C_comp's min and max are the smaller and the larger of
those two corners' values. [Diff Pin] vdiff is the specification's 12 mV residual offset. The
[Algorithmic Model] names `librx_ami.so` and `nattap_rx.ami`.

## Tests

- `model_selftest test tests/cases`: 58 checks. They cover the loader (a good table; a 255-long
  list, a garbled file, a missing key, a missing CTLE code and a missing file all refused; the
  residual read, and refused when missing or negative) and the decision time at 10 and 40 mV,
  both signs. The residual's decision is checked at 3.9 and 4.1 mV from a 4 mV residual, on
  either side and on three slicers. It goes late on v' and is then a fair coin. With a residual of
  0 it matches `slicer_decides` over 2,000 decisions. The CTLE checks are an impulse integral of k at
  three codes, |H| at 1 GHz exact (pre-warped) and at 250 MHz, and the compression. The lane
  checks are PRBS7 returned at two word offsets, err_s on q2, the inverted mux rule and the lane
  without the DFE both failing, PRBS31's recurrence, cal's coin at a zero threshold, the noise's
  one-sigma share, idle, the odd phase's own cursors, and lms_h1_codes.
- `tests/test_model_core.py`: the self-test, then through the command line: (b) the impulse
  integral, (d) the decision time, (e) refused tables, and (c) PRBS7 returned. A copy of
  `model/` patched with `tests/cases/model_fault_mux_inverted.patch` must not return it.
- `tests/test_model_ami.py`: pyibis-ami parses the .ami, and its AMIModel loads the .so. (a) A
  flat CTLE, h0 0.3 V and h1 0.1 V: the wave comes out corrected by exactly (thr_A - thr_B)/2 of
  each phase (100.25 / 99.5 mV). With the A and B codes swapped, the sign flips and the residual
  ISI doubles. Also tested: (b) Init's impulse integral, linearity, the clock times of the two
  phases (501 / 499 ps), a given phase, late decisions (one in three, or all, with a computed
  share of ones), seeded noise, the h1_mv mode and its default ratio, and (e) AMI_Init's refusals
  (return 0 and the message). The residual: with h0 3 mV at 0, 2 and 4 mV, GetWave's decisions
  (read from the next UI's correction) equal the chain in numpy with v' = v - r sign(v). At 4 mV
  they differ from the favourable sign and from no residual; `residual_mv` is in the settings
  line.
- `tests/test_model_ibs.py`: the generator on the test tables. pyibis-ami parses the output: an
  Input with zin 50 ohm; the Thevenin of each column is 50 / 55 / 45 ohm at each corner's vcm;
  C_comp's min and max are taken by value in both orders; a missing, garbled or incomplete table
  is refused. The shipped `model/nattap_rx.ibs` must equal a fresh generation from
  `model/params`. That check fails until the characterisation writes the tables.

## What the model leaves out

- Noise is at the sampling instants only (one draw a UI, shared by the slicers of that UI).
  There is no jitter. The clock instants are fixed: no CDR, since the bench gives the clock.
- The compression is one tanh after the linear filter. No intermodulation, no code-dependent
  saturation beyond ysat.
- Slicer hysteresis, kickback, metastability beyond the late-decision coin, and offset drift
  are not modelled. A late decision is a fair coin, not one biased by the previous state.
- Thresholds are static (the DAC's settling after a code change is not modelled: the logic waits
  for it).
- t_avail takes the rank-1 setup of deser_ms on an ideal clock pair (nattap/char/decision.py:
  70.3 ps at tt in the CI run of commit 3812942). Rank 1 is now deser_r1 on its own clock pair,
  whose setup in place is -4..20 ps (benches/clkbuf_timing.sp, doc/notes/deser.md), so the
  model's t_avail is short by about 50..70 ps: conservative. At tt a decision is late in the
  model only below about 0.03 mV of overdrive. Pending (rank1_setup_model).
- The SymbolLane takes the pulse at one instant a phase (the table's cursors, and the odd ones
  when given). The AMI model samples the wave itself.
- The eye-centre search uses the DFE's own decisions: where the eye is closed it still returns
  an instant (the one of largest inner height).
- Crosstalk rows of the impulse matrix go through the CTLE; GetWave sees only the wave it is given.
