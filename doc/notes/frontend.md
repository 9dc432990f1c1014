# Pads and termination: design notes

Cells: `spice/rx_pad.sp` (the two signal pads and their ESD clamps) and `spice/rx_term.sp`
(on-die 2 x 50 ohm termination to vcm, and vcm's divider). Both are schematic netlists of the
kit's devices; every figure below is from the schematic (ngspice 45, the sign-off tool's model
header of each corner, nominal devices), none from a layout.

Corners: tt (1.80 V, 25 C), ss_hot (1.71 V, 100 C, res and cap high), ss_cold (1.71 V, -40 C,
res and cap high), ff_cold (1.89 V, -40 C, res and cap low).

## Topology

- **rx_pad**, each leg: the pad plate (an estimate of a 50 x 50 um metal-5 pad over field,
  148 fF), a kit ESD NMOS to vss (sky130_fd_pr__nfet_01v8_esd, gate, source and body on vss),
  a kit ESD PMOS to vdd_pad (sky130_fd_pr__esd_pfet_g5v0d10v5, gate, source and n-well on
  vdd_pad), and a 30 um metal-4 strap (0.2 ohm, 6 fF) to the termination. Both clamps are off
  in operation; their drain junctions carry an undershoot to vss and an overshoot to vdd_pad.
  **No ESD rating is claimed**: the kit's BSIM4 models show no snapback, so no strike is
  simulated. The clamps are the devices a rated clamp would grow from, at the widths the
  capacitance budget leaves.
- **rx_term**: each leg three 5.73 x 1.365 um res_high_po units in parallel (50 ohm at tt);
  vcm from 36 equal 5.73 x 2.67 um units, 11 from vdd_pad and 25 to vss (25/36 vdd, the CTLE's
  input common mode); three 28.8 x 28.8 um MIM units (5 pF) decouple vcm.

## Sizes and their reasons

| device | size | reason |
|---|---|---|
| termination unit | res_high_po_5p73, l = 1.365 um, 3 a leg | 149.97 ohm a unit at tt with its heads (head 58.8 ohm, body 56.7 ohm/um of l + 0.247 um); the widest kit width keeps the heads (+-12.5 % at the res corners, no temperature coefficient) a large, well-matched share; three units rather than four keep the poly on the pad small (3 fF a leg) |
| divider unit | res_high_po_5p73, l = 2.67 um, 11 + 25 | vcm a ratio of equal units (heads and body track at every corner); Thevenin 11 x 25 / 36 units = 1.71 kohm at tt, 2.00 kohm at ss_hot (the largest), so tau <= 0.41 ms with 200 nF of coupling in common mode at every corner and five tau fit in the training sequence's 2 ms |
| decoupling | MIM 3 x (28.8 x 28.8 um), 5.09 pF at tt | holds vcm (corner 19 MHz); each unit at most 30 um a side |
| ESD NMOS | nfet_01v8_esd, 2 x 16 / 0.18 um | the 1.8 V ESD NMOS; its model's length bin is 0.16..0.187 um, at least 5.4 um a finger; 21.4 fF at vcm, tt |
| ESD PMOS | esd_pfet_g5v0d10v5, 2 x 15.5 / 0.55 um | the kit's only ESD PMOS; 15.5 um is the finger of the kit's own I/O cells (its model needs at least 14.5 um); 15.9 fF at vcm, tt |
| clamp junctions | one shared drain stripe 0.53 um, two outer sources 0.265 um | the kit I/O cells' sa = sb = 0.265 um: NMOS ad 8.48 um2, pd 33.06 um; PMOS ad 8.215 um2, pd 32.06 um |
| pad plate | 148 fF | estimate, 50 x 50 um metal 5 over field |

Budget a leg at the input common mode (tt): pad plate 148, strap 6, termination poly 3,
ESD NMOS 21.4, ESD PMOS 15.9: 194 fF (limit 200).

Wire loads: strap 30 um (6 fF a leg), vcm 50 um (10 fF).

## Figures

Runs: development decks (not benches of the configuration): rx_pad and rx_term alone with an
ac current between the pads, at the common mode their divider sets (leg resistance at 1 MHz,
leg capacitance at 1 GHz from Y_leg = 2 / Z_dd, S_dd11 = (Z_dd - 100)/(Z_dd + 100) from 1 MHz
to 1 GHz); the same drive into rx_front (pads, termination, CTLE with its five slicers in
evaluation and five DACs at code 0) at CTLE codes 0 and 7; .op of rx_term with a 1 mA probe
into one leg and a 1 uA probe into vcm.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| termination leg, .op (ohm) | 49.99 | 58.09 | 55.59 | 42.42 |
| leg at 1 MHz with pad and clamps (ohm) | 50.19 | 58.29 | 55.79 | 42.62 |
| vcm (V), 25/36 vdd | 1.2500 | 1.1875 | 1.1875 | 1.3125 |
| vcm Thevenin (kohm) | 1.71 | 2.00 | 1.90 | 1.44 |
| common-mode tau with 200 nF (ms) | 0.35 | 0.41 | 0.39 | 0.29 |
| vcm decoupling (pF) | 5.09 | 5.71 | 5.71 | 4.49 |
| pad leg capacitance at 1 GHz, rx_pad + rx_term (fF) | 194.3 | 197.2 | 196.3 | 191.4 |
| the same with the CTLE, code 0 / code 7 (fF) | 255 / 280 | 260 / 289 | 258 / 287 | 251 / 269 |
| S_dd11 max to 1 GHz, rx_pad + rx_term (dB) | -30.7 | -21.6 | -24.0 | -21.5 |
| S_dd11 max to 1 GHz, whole front end, code 0 / code 7 (dB) | -28.3 / -27.5 | -21.2 / -20.8 | -23.4 / -22.8 | -21.2 / -21.3 |

The divider draws 223 uA from vdd_pad at tt (36 x 223.8 ohm). The termination moves +16 % /
-15 % over the res corners (the kit's body +14 / -15 % and its +0.05 %/C, heads +-12.5 %);
S_dd11 stays at -20.7 dB or better, against -10 dB. The CTLE's input adds 60..92 fF a leg in
differential mode (its pair's Cgd multiplied by the peaked gain).

### ESD clamps in the lane's transient

Failure L5 (doc/failures.rst): with the kit's junction diodes as clamps the whole-lane
transient stopped with "timestep too small" in a pad diode. The MOS clamps were run in:

- the front end (rx_front: pads, termination, CTLE at code 7, five DACs at code 0, then of the
  earlier 0.35 um units, both slicer pairs and the error slicer clocked at 1 GHz through
  50 ohm) with PRBS7 from the bench
  transmitter (FIR 0, 1, 0) through the channel and 100 nF coupling, 12 ns hold then 110 ns of
  pattern, decks of nattap/decks.py (trapezoidal, 20 ps maximum step, KLU): it ran to the end
  at all four corners (153 / 155 / 157 / 161 CPU s of analysis at tt / ss_hot / ss_cold /
  ff_cold). Pads swing 0.69..0.82 Vppd about their common mode; no clamp conducts.
- the same deck with the first lane's diodes (diode_pw2nd_05v5 / diode_pd2nw_05v5, 40 um2)
  and with the kit's _esd diodes also ran to the end at tt (307 and 155 CPU s): this deck does
  not reproduce L5, which came with the whole lane, so the whole lane was run as well;
- the whole transistor lane (rx_lane: the front end, clock buffer and deserialiser, clocks
  running, DAC codes 0, CTLE code 7) with the same PRBS7, deck of decks.bench as the lane bench
  builds its PRBS run: it ran to the end (122 ns) at ss_hot and ff_cold (378 and 462 CPU s of
  analysis; q0..q7 toggling), with the pads at 0.98..1.49 V.

## Main cursor and h0max

The pulse response at the slicer input y of the front end as it stands (pads, termination,
CTLE into its five slicers, the slicers clocked at 1 GHz as in the lane, five DACs at code 0),
through the channel with 100 nF coupling, transmitter FIR (0, 1, 0) at full scale (one +1
symbol of 1.0 V open circuit on a zero baseline): Lane.pulse of nattap/lane.py on the decks of
nattap/decks.py, called from a run-folder script that replaces the held (precharge) slicer
clocks of decks.bench(front_only=True) by ck_e and ck_o from the bench's complementary 1 GHz
sources through 50 ohm. The five DACs were still of the earlier sizes (0.35 x 80 um units, same
output common mode; at code 0 they only hold the threshold pairs' gates). Main cursor h0 = the
peak of y; h1 = y one UI after the peak (mV):

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0 | 125.2 / +58.6 | 136.1 / +76.1 | 136.1 / +63.4 | 114.6 / +53.8 |
| 1 | 141.0 / +60.1 | 164.9 / +58.7 | 162.5 / +57.3 | 122.7 / +48.9 |
| 2 | 161.6 / +48.0 | 192.7 / +43.2 | 189.2 / +41.7 | 133.3 / +44.0 |
| 3 | 182.8 / +36.3 | 223.9 / +29.6 | 217.4 / +26.5 | 147.0 / +42.4 |
| 4 | 206.3 / +26.0 | 248.3 / +19.9 | 243.4 / +14.0 | 161.9 / +34.9 |
| 5 | 226.0 / +17.2 | 271.9 / +13.0 | 269.5 / +3.2 | 179.3 / +26.3 |
| 6 | 243.9 / +10.5 | 292.6 / +9.3 | 293.1 / -4.8 | 193.1 / +19.4 |
| 7 | 261.2 / +5.4 | 312.0 / +8.2 | 315.8 / -10.6 | 206.7 / +13.3 |

The largest main cursor is 315.8 mV (ss_cold, code 7), so **h0max = 335 mV** (315.8 x 1.05 =
331.6, rounded up to 5 mV). The peaks fall 63..83 ps after a slicer clock edge at most codes
(ff_cold: -3..+140 ps), where the slicers' kickback shows on y (a 12 mV dip, then a few mV of
overshoot): the peak read from the clocked wave includes that overshoot, about 1 % of h0 at
ss_cold code 7 (the wave either side of the kick peaks near 313 mV). h1 turns negative at
ss_cold from code 6 (the CTLE over-equalises there). Cost: 381..472 CPU s of ngspice analysis a
corner for the eight codes (48..59 s a run).

## Not run

- An ESD strike of any kind (no snapback in the models; no rating claimed).
- The pads' capacitance and S11 in a bench of the configuration: the figures above come from
  development decks; bench model's .ibs check (plan revision 4, W12) is to compare them.
- Mismatch of the legs: by the kit's figures (2.06 %/sqrt(w l) for the body, 6.3 %/sqrt(w) for
  the head) a unit is 1.1 % (sigma, mostly its head) and a leg of three 0.65 %.
