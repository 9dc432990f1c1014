# ctle: design notes

Cell `spice/ctle.sp`; sign-off bench `benches/ctle_ac.sp` (code 7, cal_en low, loaded by two
slicer_pair, one slicer_err and 100 um of wire; prints `peaking_db`, `dc_gain_db`, `bw_ghz`,
`fpk_ghz`, `ocm_v`, `ictle_ma`, `ibias_v`).

**Input common mode: 25/36 vdd** (1.250 V at 1.80 V, 1.1875 V at 1.71 V, 1.3125 V at 1.89 V),
to come from rx_term's vcm divider. At 0.65 vdd the stage still meets its rows, with less
headroom under the tails (see "Input common mode" below).

## Topology

- NMOS pair M1/M2 (LVT, 9 fingers of 4.5/0.15 each) with split tails MTA/MTB (9 units of
  10/0.5 each) and kit high-poly loads RL (3 units of 2 x 8.5 um in parallel, ~528 ohm).
- Degeneration between the two sources: Rs (high poly 2 x 6 um, ~1.18 kohm) in parallel with
  three switched MIM branches, each C - NMOS switch - C, with series capacitance ~0.1, 0.2 and
  0.4 pF for code0, code1, code2. Code 7 puts the zero near 0.19 GHz (most peaking); code 0
  leaves only parasitics (least). The switch sits between the two top plates, a node with no
  DC path but its junctions (so at vss: Vgs = vdd when on) and, for differential signals, a
  virtual ground. Bottom plates (metal 3) face the sources.
- Bias: ibias (100 uA from the bench into the diode MB0) biases an error amplifier (MEA1/MEA2,
  LVT PMOS mirror) that sets the tail gate ng, through a level-shifting PMOS Mpo and a diode MND,
  so that a 1:9 replica half circuit (one pair finger MRI, one tail unit MRT, three RL units in
  series) sits at vref = 14/19 vdd from a 19-unit poly divider. The tails copy the replica, so
  the output common mode equals vref within the replica's matching.
  Why: a fixed copy of ibias into a poly load cannot hold the output common mode inside
  1.25..1.40 V. Over the corners vdd moves 1.71..1.89 V and the load 0.82..1.18 x (res corner
  and temperature coefficient), so with a constant drop D: ss_hot needs 1.71 - 1.18 D >= 1.25
  (D <= 0.39 V) while ff_cold needs 1.89 - 0.82 D <= 1.40 (D >= 0.60 V). With the loop the
  drop is (5/19) vdd at every corner, and the tail current follows 1/RL: 1.46..2.24 mA.
- The replica's input device sees the input common mode vicm, sensed from inp and inn by two
  27 kohm poly resistors, so the replica's drain-source voltages match the pair's and tails'.
- cal_en: an LVT transmission gate (NMOS 10/0.15, PMOS 20/0.35) shorts inp to inn; a minimum
  inverter makes its PMOS gate.

## Sizes and their reasons

| device | size | reason |
|---|---|---|
| M1, M2 | LVT 40.5/0.15, nf 9 | gm ~10 mS at 0.9 mA (gm RL ~5, the high-frequency gain that peaking needs); LVT keeps the sources ~0.49 V (tt), 0.37 V (ss_cold), so the tails stay saturated at 0.42 Vppd-differential DC input |
| MTA, MTB | 90/0.5, nf 9 | 9 units of the replica's tail: Vdsat 0.13..0.19 V; L = 0.5 for output resistance |
| RL | 3 x (2 x 8.5 um) high_po per side | ~528 ohm: drop 5/19 vdd at ~0.9 mA |
| Rs | 2 x 6 um high_po, ~1.18 kohm | DC gain ~-3 dB; 1.58 kohm gave -4.8 dB and 0.90 kohm -1.2 dB (peaking 12.5 and 8.8 dB at tt) |
| C bits | MIM 10x10, 14.1x14.1, 20x20 (two a bit) | series 0.1 / 0.2 / 0.4 pF, binary |
| switches | 4/0.15, 8/0.15, 16/0.15 | width follows C: Ron C ~15 ps |
| MEA1/2 | 8/0.5 | offset a few mV (it is the output common mode's error) |
| MPA/MPB | LVT 4/0.5 | eo ~vdd - 0.75 V keeps the error pair saturated (regular PMOS: see failures) |
| CC | MIM 31.6 x 31.6 (2 pF), eo to vdd | dominant pole of the loop |
| Mpo, MND | LVT 16/0.5, 10/0.5 | ~100 uA; ng at ~1 kohm puts its pole near 200 MHz |
| replica | MRI 4.5/0.15 LVT, MRT 10/0.5, 3 RL units in series | 1/9 of a half circuit, 100 uA |
| divider | 19 x high_po 0.5 x 5 um | vref = 14/19 vdd, 23 uA, ratio of equal units |
| vicm sense | 2 x high_po 0.5 x 40 um + 0.2 pF | 27 kohm each: loads the termination by 0.2 % |
| TG | LVT NMOS 10/0.15, LVT PMOS 20/0.35 | 240..450 ohm on; a 40 um PMOS halves that for ~10 fF more a leg |

Wire loads (0.2 fF/um): outputs and inputs 30 um, sources 40 um, ng 60 um, vrep 40 um,
eo 30 um; metal-3 bottom plates 8.7 fF a source (700 um2 at 12.4 aF/um2; the kit's MIM model
has no plate parasitic).

## Figures

Development runs: ngspice 45, the sign-off headers of each corner, `spice/ctle.sp`, and
stand-in slicers of 12 fF per side per StrongARM (24 fF a slicer_pair, 12 fF the slicer_err).

### benches/ctle_ac.sp (code 7), through a wrapper that includes the header, the cell and the stand-ins

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peaking_db | 10.76 | 11.25 | 11.87 | 9.60 |
| dc_gain_db | -2.97 | -2.93 | -2.66 | -3.01 |
| bw_ghz | 5.39 | 4.04 | 4.76 | 7.35 |
| fpk_ghz | 1.73 | 1.29 | 1.55 | 2.34 |
| ocm_v | 1.326 | 1.257 | 1.257 | 1.396 |
| ictle_ma (vdd_ctle) | 2.08 | 1.70 | 1.81 | 2.57 |
| tails, mA (.op) | 1.80 | 1.46 | 1.56 | 2.24 |

Locked row ctle_peaking_slow (>= 7 dB at ss_hot and ss_cold): 11.25 and 11.87 dB.
Power at tt: 2.08 mA x 1.8 V = 3.74 mW (ibias's 0.18 mW not included), against 3.6 mW planned.

The same deck with the repository's slicer_pair and slicer_err (StrongARMs and SR latches,
clocks held low) in place of the stand-ins: tt peaking 11.12 dB, bw 7.89 GHz; ss_hot 11.70 dB,
4.04 -> 5.89 GHz; DC gain and ocm unchanged. The stand-ins are the heavier load.

### All codes (the same deck with code[2:0] from three sources)

DC gain, output common mode and current do not depend on the code (values above).

Peaking at 1 GHz over DC, dB:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.06 | 0.25 | 0.18 | -0.04 |
| 1 | 2.75 | 3.80 | 3.56 | 1.73 |
| 2 | 5.07 | 6.25 | 6.13 | 3.67 |
| 3 | 6.89 | 8.00 | 8.05 | 5.38 |
| 4 | 8.23 | 9.17 | 9.39 | 6.78 |
| 5 | 9.29 | 10.07 | 10.45 | 7.92 |
| 6 | 10.10 | 10.72 | 11.23 | 8.83 |
| 7 | 10.76 | 11.25 | 11.87 | 9.60 |

Bandwidth (highest frequency 3 dB below the response's peak), GHz:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 16.67 | 12.40 | 15.69 | 20.04 |
| 1 | 8.53 | 6.23 | 7.68 | 12.05 |
| 2 | 7.28 | 5.35 | 6.52 | 10.18 |
| 3 | 6.58 | 4.86 | 5.86 | 9.14 |
| 4 | 6.15 | 4.57 | 5.47 | 8.47 |
| 5 | 5.82 | 4.34 | 5.16 | 7.99 |
| 6 | 5.58 | 4.18 | 4.94 | 7.64 |
| 7 | 5.39 | 4.04 | 4.76 | 7.35 |

Frequency of the peak, GHz (code 0 at ff_cold has none):

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 2.26 | 2.56 | 2.91 | - |
| 1 | 2.92 | 2.17 | 2.66 | 3.98 |
| 2 | 2.57 | 1.91 | 2.33 | 3.51 |
| 3 | 2.31 | 1.72 | 2.08 | 3.15 |
| 4 | 2.12 | 1.58 | 1.91 | 2.87 |
| 5 | 1.95 | 1.46 | 1.76 | 2.65 |
| 6 | 1.83 | 1.37 | 1.65 | 2.48 |
| 7 | 1.73 | 1.29 | 1.55 | 2.34 |

### Linearity

Measured by a DC sweep of the differential input (-1.2..+1.2 V at the pins, 2 mV steps, code
7, the bench's load): the input that gives +-0.3 V out (0.6 Vppd), the large-signal gain there
against the small-signal gain at zero, and the incremental gain at +0.3 V against zero.

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| small-signal gain | 0.711 | 0.714 | 0.737 | 0.707 |
| input for 0.6 Vppd out, Vppd | 0.85 | 0.84 | 0.81 | 0.85 |
| large-signal gain error at 0.6 Vppd, dB | -0.02 | +0.02 | +0.04 | -0.03 |
| incremental gain at 0.3 V / at 0 | 1.00 | 1.02 | 1.02 | 0.99 |

No 1 dB point up to 1.2 V differential in (about 1.6 Vppd out, -0.5 dB there). A transient
at 1 GHz, code 7 (sine, fundamental gain from peak-to-peak at 10 mV and at 0.57..0.63 Vppd
out): -0.09 dB (tt), -0.10 dB (ss_cold), -0.11 dB (ss_hot).

### Noise (.noise at tt, code 7, source 1 V differential behind 2 x 50 ohm, sparse solver)

Input-referred 4.2 nV/rtHz at 1 GHz (15.9 nV/rtHz at 100 MHz, where the gain is lowest);
output 10.3 nV/rtHz at 1 GHz; output 738 uV rms integrated 1 MHz..20 GHz. Code 0: 15.4
nV/rtHz input-referred at 1 GHz, 747 uV rms output. The 2 x 50 ohm source counts in these.

### Common-mode loop

Loop gain by a voltage injected at Mpo's gate (.ac): 39.1 / 37.4 / 41.0 / 40.4 dB DC,
0 dB at 65 / 46 / 78 / 94 MHz, phase margin 69 / 72 / 65 / 65 deg (tt / ss_hot / ss_cold /
ff_cold). Transient: supplies ramped 0 -> vdd in 1 us start the loop with no help at tt,
ss_hot, ss_cold and ff_cold (ocm at its .op value at 2.9 us; .op ocm is within 3.5 mV of vref
at every corner); a 50 mV step of vdd settles in
~30 ns with one dip of ~35 mV (tt).

### cal_en and input loading

cal_en high, 200 mV differential behind 2 x 50 ohm: 77 % of it remains at the pins at tt
(TG on-resistance 333 ohm; 451 ss_hot, 408 ss_cold, 241 ff_cold). cal_en low: 99.8 %
(the vicm sense). Differential input capacitance at 1 GHz (cal_en low, code 7): 39 fF tt,
42 fF ss, 35 fF ff_cold, i.e. ~78..84 fF a leg in differential mode, most of it the pair's
Cgs and its Cgd multiplied by the peaked gain.

### Input common mode

With the input at 0.65 vdd instead of 25/36 vdd: peaking 10.65 / 11.04 / 11.65 / 9.54 dB,
DC gain -2.84 / -2.70 / -2.43 / -2.93 dB, same ocm; the DC-sweep gain error at 0.6 Vppd
grows to +0.02 / +0.15 / +0.19 / -0.01 dB (incremental gain at 0.3 V up 7..9 % at the slow
corners, where the falling side's tail approaches triode).

## Design failures met

1. Fixed tail current: the output common mode cannot hold 1.25..1.40 V over vdd and poly
   corners (arithmetic above). Fix: the replica loop.
2. Error amplifier with regular 01v8 PMOS mirror: the PMOS needed Vsg ~1.25 V, pa sat at
   0.55 V, the error pair went into triode, and the output common mode sat 18 mV above vref
   at tt. Fix: LVT PMOS mirror and Mpo (pa ~1.07 V); error now 0.2 mV at tt, within 3.5 mV
   at the other corners.
3. Regular-Vt input pair: sources at 0.28 V at ss_cold; at 0.6 Vppd out the falling side's
   tail went into triode and the DC transfer expanded (+0.31 dB, incremental gain +14 %).
   Fix: LVT pair (sources 0.37 V at ss_cold): +0.04 dB.
4. Loop with CC = 1 pF, a half-unit MND and 0.5 pF on ng: phase margin 26..33 deg. Fix: CC
   2 pF, full-unit MND, no cap on ng: 65..72 deg.
5. Transmission gate of regular 2/0.15 NMOS and 4/0.15 PMOS: 1.8 kohm on at tt (both devices
   near threshold at a 1.25 V common mode). Fix: LVT devices, PMOS 20/0.35.
6. Bench: `.meas ... when vdb(..)=other_measure` fails under the start-up file's hsa
   compatibility (the name is substituted as a parameter at parse time). Fix: the bench
   measures in a .control block (meas, let, echo).

## Not run

- The sign-off tool on this bench (`signoff sim`): the library lists cells that do not all
  exist yet. The bench was run through a wrapper only.
- Mismatch (offset of the stage), supply rejection, noise at the other corners, the slicers'
  input capacitance with clocks running.
