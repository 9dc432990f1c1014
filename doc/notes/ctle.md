# ctle: design notes

Cell `spice/ctle.sp`; sign-off bench `benches/ctle_ac.sp` (code 7, cal_en low, loaded by two
slicer_pair and one slicer_err held in evaluation (clock high through 50 ohm, thresholds at the
DAC's output common mode 0.78 vdd) and 100 um of wire; prints `peaking_db`, `dc_gain_db`,
`bw_ghz`, `fpk_ghz`, `ocm_v`, `ictle_ma`, `ibias_v`).

**Input common mode: 25/36 vdd** (1.250 V at 1.80 V, 1.1875 V at 1.71 V, 1.3125 V at 1.89 V),
to come from rx_term's vcm divider. At 0.65 vdd the stage still meets its rows, with less
headroom under the tails (see "Input common mode" below).

## Topology

- NMOS pair M1/M2 (LVT, 9 fingers of 4.5/0.15 each) with split tails MTA/MTB (9 units of
  10/0.5 each) and kit high-poly loads RL (3 units of 1.41 x 5.655 um in parallel, 526 ohm).
- Degeneration between the two sources: Rs (high poly 1.41 x 3.895 um, 1.174 kohm) in parallel with
  three switched MIM branches, each C - NMOS switch - C, with series capacitance ~0.1, 0.2 and
  0.4 pF for code0, code1, code2. Code 7 puts the zero near 0.19 GHz (most peaking); code 0
  leaves only parasitics (least). The switch sits between the two top plates, a node with no
  DC path but its junctions (so at vss: Vgs = vdd when on) and, for differential signals, a
  virtual ground. Bottom plates (metal 3) face the sources.
- Bias: ibias (100 uA from the bench into the diode MB0) biases an error amplifier (MEA1/MEA2,
  LVT PMOS mirror) that sets the tail gate ng, through a level-shifting PMOS Mpo and a diode MND,
  so that a 1:9 replica half circuit (one pair finger MRI, one tail unit MRT, three RL units in
  series) sits at vref = 14/19 vdd from a 19-unit poly divider (0.69 x 7.46 um units). The tails copy the replica, so
  the output common mode equals vref within the replica's matching.
  Why: a fixed copy of ibias into a poly load cannot hold the output common mode inside
  1.25..1.40 V. Over the corners vdd moves 1.71..1.89 V and the load 0.82..1.18 x (res corner
  and temperature coefficient), so with a constant drop D: ss_hot needs 1.71 - 1.18 D >= 1.25
  (D <= 0.39 V) while ff_cold needs 1.89 - 0.82 D <= 1.40 (D >= 0.60 V). With the loop the
  drop is (5/19) vdd at every corner, and the tail current follows 1/RL: 1.46..2.24 mA.
- The replica's input device sees the input common mode vicm, sensed from inp and inn by two
  27.4 kohm poly resistors (0.35 x 26.57 um), so the replica's drain-source voltages match the
  pair's and tails'.
- cal_en: an LVT transmission gate (NMOS 10/0.15, PMOS 20/0.35) shorts inp to inn; a minimum
  inverter makes its PMOS gate.

## Sizes and their reasons

| device | size | reason |
|---|---|---|
| M1, M2 | LVT 40.5/0.15, nf 9 | gm ~10 mS at 0.9 mA (gm RL ~5, the high-frequency gain that peaking needs); LVT keeps the sources ~0.49 V (tt), 0.37 V (ss_cold), so the tails stay saturated at 0.42 Vppd-differential DC input |
| MTA, MTB | 90/0.5, nf 9 | 9 units of the replica's tail: Vdsat 0.13..0.19 V; L = 0.5 for output resistance |
| RL | 3 x high_po_1p41, l = 5.655 um, per side | 1.579 kohm a unit at tt with its heads (526 ohm a side): drop 5/19 vdd at ~0.9 mA; 1.41 um rather than 2.85: a quarter of the poly on the outputs (1.2 against 4.4 fF a unit), about 1 % mismatch a unit, trimmed with the slicers' offsets |
| Rs | high_po_1p41, l = 3.895 um, 1.174 kohm | DC gain ~-3 dB; 1.58 kohm gave -4.8 dB and 0.90 kohm -1.2 dB (peaking 12.5 and 8.8 dB at tt) |
| C bits | MIM 10x10, 14.1x14.1, 20x20 (two a bit) | series 0.1 / 0.2 / 0.4 pF, binary |
| switches | 4/0.15, 8/0.15, 16/0.15 | width follows C: Ron C ~15 ps |
| MEA1/2 | 8/0.5 | offset a few mV (it is the output common mode's error) |
| MPA/MPB | LVT 4/0.5 | eo ~vdd - 0.75 V keeps the error pair saturated (regular PMOS: see failures) |
| CC | MIM 4 x (15.8 x 15.8), 2.04 pF, eo to vdd | dominant pole of the loop; four units of the vref decoupling's size, each side at most 30 um |
| Mpo, MND | LVT 16/0.5, 10/0.5 | ~100 uA; ng at ~1 kohm puts its pole near 200 MHz |
| replica | MRI 4.5/0.15 LVT, MRT 10/0.5, 3 RL units in series | 1/9 of a half circuit, 100 uA |
| divider | 19 x high_po_0p69, l = 7.46 um | 4.04 kohm a unit at tt; vref = 14/19 vdd, 23 uA, ratio of equal units |
| vicm sense | 2 x high_po_0p35, l = 26.57 um, + 0.2 pF | 27.4 kohm each: loads the termination by 0.2 %; the narrowest width puts about 0.5 fF of poly on each input |
| TG | LVT NMOS 10/0.15, LVT PMOS 20/0.35 | 240..450 ohm on; a 40 um PMOS halves that for ~10 fF more a leg |

Wire loads (0.2 fF/um): outputs and inputs 30 um, sources 40 um, ng 60 um, vrep 40 um,
eo 30 um; metal-3 bottom plates 8.7 fF a source (700 um2 at 12.4 aF/um2; the kit's MIM model
has no plate parasitic).

Resistors are the kit's res_high_po at widths its generator draws (the _1p41, _0p69 and _0p35
models, the names the headers load), each length chosen so that the value with its heads (one
contact head an end, 345.8 ohm um / (w + 0.156 um)) equals the earlier design's at tt (.op).
MIM capacitors have no side above 30 um. Every unit is its own instance: ngspice 45 drops an
instance multiplier m on the kit's subcircuits in some decks (failure 7 below).

## Figures

Schematic, nominal devices, ngspice 45 with the sign-off tool's model header of each corner.
Corners: tt (1.80 V, 25 C), ss_hot (1.71 V, 100 C), ss_cold (1.71 V, -40 C), ff_cold (1.89 V,
-40 C), res/cap as the headers set them.

### benches/ctle_ac.sp (code 7): `signoff sim signoff/nattap.toml ctle --corner X`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peaking_db | 10.96 | 11.49 | 12.11 | 9.79 |
| dc_gain_db | -2.97 | -2.93 | -2.66 | -3.02 |
| bw_ghz | 6.36 | 4.82 | 5.62 | 8.60 |
| fpk_ghz | 1.93 | 1.45 | 1.74 | 2.61 |
| ocm_v | 1.326 | 1.257 | 1.257 | 1.396 |
| ictle_ma (vdd_ctle) | 2.08 | 1.70 | 1.81 | 2.56 |
| tails, mA (.op) | 1.80 | 1.47 | 1.56 | 2.23 |

Locked row ctle_peaking_slow (>= 7 dB at ss_hot and ss_cold, code 7): 11.49 and 12.11 dB.
Output common mode 14/19 vdd within 0.5 mV (1.2568 / 1.3263 / 1.3926 V at 1.71 / 1.80 / 1.89 V).
Power at tt: 2.08 mA x 1.8 V = 3.74 mW (ibias's 0.18 mW not included), against 3.6 mW planned;
tails 1.47..2.23 mA against the plan's 1.46..2.24.

The load is the slicers in evaluation. The deck's operating point leaves each latch at its
balance point (the deck is symmetric, and ngspice's gmin stepping ignores a .nodeset that would
pick a side); that costs nothing here: one StrongARM's input capacitance at 1 GHz (tt) is
7.54 fF at the balance point against 7.53 fF with the latch resolved (a .nodeset that holds in a
small deck), because the data pair sits in triode with its drains near vss either way. Against
the same bench before (revision 3's resistor sizes, slicers in precharge), the two changes
together lower the peaking at code 7 by 0.09..0.19 dB (11.11 / 11.68 / 12.28 / 9.88 dB before)
and the bandwidth from 7.73 / 5.77 / 6.73 / 10.59 GHz to the figures above (tt / ss_hot /
ss_cold / ff_cold); the stand-in load of the first development runs (12 fF a side a StrongARM)
was heavier than either.

### All codes (the bench's body with code[2:0] from three sources, run-folder decks)

DC gain, output common mode and current do not depend on the code (values above).

Peaking at 1 GHz over DC, dB:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 0.25 | 0.52 | 0.42 | 0.09 |
| 1 | 2.95 | 4.06 | 3.81 | 1.88 |
| 2 | 5.28 | 6.51 | 6.38 | 3.83 |
| 3 | 7.10 | 8.25 | 8.30 | 5.56 |
| 4 | 8.44 | 9.42 | 9.64 | 6.96 |
| 5 | 9.50 | 10.32 | 10.69 | 8.10 |
| 6 | 10.31 | 10.97 | 11.47 | 9.02 |
| 7 | 10.96 | 11.49 | 12.11 | 9.79 |

Bandwidth (highest frequency 3 dB below the response's peak), GHz:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 19.53 | 14.32 | 17.86 | 26.62 |
| 1 | 9.73 | 7.23 | 8.74 | 13.56 |
| 2 | 8.34 | 6.21 | 7.46 | 11.53 |
| 3 | 7.60 | 5.68 | 6.76 | 10.44 |
| 4 | 7.15 | 5.38 | 6.35 | 9.75 |
| 5 | 6.81 | 5.14 | 6.04 | 9.26 |
| 6 | 6.56 | 4.97 | 5.81 | 8.89 |
| 7 | 6.36 | 4.82 | 5.62 | 8.60 |

Frequency of the peak, GHz:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 4.62 | 3.82 | 4.49 | 5.14 |
| 1 | 3.35 | 2.50 | 3.05 | 4.57 |
| 2 | 2.92 | 2.18 | 2.64 | 3.97 |
| 3 | 2.60 | 1.94 | 2.34 | 3.53 |
| 4 | 2.38 | 1.78 | 2.14 | 3.22 |
| 5 | 2.19 | 1.65 | 1.98 | 2.97 |
| 6 | 2.06 | 1.54 | 1.85 | 2.77 |
| 7 | 1.93 | 1.45 | 1.74 | 2.61 |

### Linearity (resistor sizes of plan revision 3, stand-in slicer load; not rerun)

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

### Noise (resistor sizes of plan revision 3; not rerun) (.noise at tt, code 7, source 1 V differential behind 2 x 50 ohm, sparse solver)

Input-referred 4.2 nV/rtHz at 1 GHz (15.9 nV/rtHz at 100 MHz, where the gain is lowest);
output 10.3 nV/rtHz at 1 GHz; output 738 uV rms integrated 1 MHz..20 GHz. Code 0: 15.4
nV/rtHz input-referred at 1 GHz, 747 uV rms output. The 2 x 50 ohm source counts in these.

### Common-mode loop

Loop gain by a voltage injected at Mpo's gate (.ac, run-folder copy of the cell with the
source inserted, the bench's load), kit sizes: 39.1 / 37.4 / 41.0 / 40.4 dB DC, 0 dB at 64.5 /
44.8 / 76.8 / 94.4 MHz, phase margin 69.1 / 72.2 / 66.0 / 65.5 deg (tt / ss_hot / ss_cold /
ff_cold). Transient start-up and supply step (revision 3's sizes, not rerun): supplies ramped
0 -> vdd in 1 us start the loop with no help at every corner (ocm at its .op value at 2.9 us);
a 50 mV step of vdd settles in ~30 ns with one dip of ~35 mV (tt).

### cal_en and input loading (revision 3's sizes; not rerun)

cal_en high, 200 mV differential behind 2 x 50 ohm: 77 % of it remains at the pins at tt
(TG on-resistance 333 ohm; 451 ss_hot, 408 ss_cold, 241 ff_cold). cal_en low: 99.8 %
(the vicm sense). Differential input capacitance at 1 GHz (cal_en low, code 7): 39 fF tt,
42 fF ss, 35 fF ff_cold, i.e. ~78..84 fF a leg in differential mode, most of it the pair's
Cgs and its Cgd multiplied by the peaked gain.

### Input common mode (revision 3's sizes; not rerun)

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
7. Kit sizes: the first netlist had res_high_po at 2 and 0.5 um and a 31.6 um MIM, sizes the
   kit's generator does not draw. Fix: the _1p41, _0p69 and _0p35 units at lengths that give
   the same values with the heads counted, and the loop capacitor as four 15.8 um MIMs.
   On the way, an instance multiplier (m=3) on a kit resistor subcircuit was dropped by
   ngspice in some decks (the value came out three times too high), so every unit is its own
   instance.
8. Load in precharge: the bench held the slicers' clocks low (3.1 fF a side a StrongARM
   against 7.5 fF in evaluation). Fix: clocks held high through 50 ohm, thresholds at 0.78 vdd.

## Not run

- Linearity, noise, cal_en and the input common-mode sweep at the kit sizes (the resistor
  values are those of revision 3 at tt; the figures above are revision 3's).
- Mismatch (offset of the stage), supply rejection, noise at the other corners, the slicers'
  input capacitance with clocks running.
