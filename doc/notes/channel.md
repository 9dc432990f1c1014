# channel: design notes

Bench model of the backplane (not IP): generator `channel/gen_channel.py`, generated netlist
`channel/channel.sp` (`.subckt channel txp txn rxp rxn`, ground is node 0), sign-off bench
`benches/channel_ac.sp`, plot `doc/channel_loss.png` made by `python3 channel/plot_loss.py`
(a model figure: SDD21 of the netlist from its own element values, with the distributed
equations dashed). Pulse measurement `nattap/pulse.py`. Regenerate the netlist with
`python3 channel/gen_channel.py`; `tests/test_channel.py` fails when the file is stale.

## Topology

Each leg is a 50 ohm single-ended (odd-mode) stripline; the legs are uncoupled, so SDD21
between 2 x 50 ohm equals the S21 of one leg. A leg is: daughter-card trace 3 in,
connector, backplane 49.09 in, connector, line-card trace 3 in. No pads and no AC coupling
(the lane adds them).

Per unit length (W-element form, wideband Debye dielectric):

- Z' = R_dc + R_s sqrt(f) (1 + j) + j w L; Y' = j w C eps(f) / Dk, with the Djordjevic-Sarkar
  eps(f) (w1 = 1e4, w2 = 1e12 rad/s) set to Dk 4.2, Df 0.025 at 1 GHz; L = Z0 t_d,
  C = t_d / Z0, t_d = sqrt(Dk) / c0 = 173.6 ps/in.
- R_dc = rho / (w t); R_s sqrt(f) = k_rough k_ret sqrt(pi f mu0 rho) / (2 w), k_rough = 1.5
  (foil), k_ret = 1.5 (ground planes' share).

| part | width, foil | R_dc | R_ac at 1 GHz | loss at 1 GHz |
|---|---|---|---|---|
| cards (2 x 3 in) | 4 mil, 17.5 um | 0.246 ohm/in | 2.32 ohm/in | 0.339 dB/in |
| backplane (49.09 in) | 5 mil, 35 um | 0.099 ohm/in | 1.86 ohm/in | 0.287 dB/in |
| connector (x 2) | 0.5 nH - 0.5 pF - 0.5 nH (45 ohm, 22 ps) | | | 0.001 dB |

The backplane length is solved (to 0.01 in) by the generator so that the netlist's SDD21
at 1 GHz is 16.0 dB. 16 dB at 1 GHz in FR-4 takes a long board: 55 in in all, 9.61 ns.

## Realisation and the reason for each size

Plain R, L, C and lossless T (rel=10) only: LTRA stalls, and TXL and CPL have no valid .ac.
Each line is cut into cells of at most 125 ps; a cell is R_dc, a Foster ladder of four
parallel R-L skin branches (corners 8 MHz, 60 MHz, 600 MHz, 80 GHz), three series R-C
dielectric branches to ground (140 MHz, 4 GHz, 70 GHz), then a T line with L and the
dielectric's C at 50 GHz (Z0 51.6 ohm; the branches add the rest of C below that).
Branch values are non-negative least-squares fits (passive by construction), weighted by
each error's share of the attenuation. The corner frequencies were placed by a
Nelder-Mead search (a script outside the repository, then rounded) for the least worst attenuation error
from 20 MHz to 4 GHz: 3 % (one corner a decade gave 9 %).

- Cell 125 ps: the lumped losses repeat with a Bragg frequency of 4 GHz, where the channel
  is 45 dB down; it shows as a notch at 4 GHz in `doc/channel_loss.png`. Against 31 ps
  cells (same fits, FFT of the generator's S21) the pulse moves by 0.13 % of its peak and
  the loss at 1 GHz by 0.007 dB; 62.5 ps cells: 0.017 %.
- Four skin and three dielectric branches: the CPU budget (below). The netlist keeps the
  loss within 4 % of the distributed equations from 50 MHz to 3.5 GHz (tested); at 1 GHz
  the equations give 16.148 dB for the same lengths, and the single-bit pulse of the
  equations differs from the netlist's by 1.4 % of the peak.

## Figures (no kit models involved; the row is at tt only)

| figure | value | run |
|---|---|---|
| loss_db (SDD21 at 1 GHz) | 16.000 dB (row 15.7..16.3) | benches/channel_ac.sp through a wrapper with the tt model header, ngspice 45 |
| delay_ns (group delay at 1 GHz) | 9.609 ns | same run |
| loss_db, plain ngspice from the project root | 16.0001 dB | `ngspice -b benches/channel_ac.sp` |
| .ac of the netlist against the generator's S21, 0..20 GHz | max abs difference 8e-5 | ac lin 4001 0 20g |
| DC transmission | 0.9406 (R_dc of a leg 6.3 ohm) | same sweep |
| single-bit pulse (1 V incident, 500 ps, 80 ps 20-80 %) | peak 0.347 V, 10.12 ns after the bit starts | tran 5p 40n |
| transient pulse against FFT of its .ac S21 | 0.0125 % of the peak (test limit 1 %) | tests/test_channel.py deck |
| CPU of 120 ns of the channel alone | 17.0 s (load average about 5 on 8 cores) | PRBS7 PWL, 2 x 50 ohm, `.tran 5p 120n`, `.save` of the two outputs, one thread |

`tests/test_channel.py` takes about 12 s (the pulse test 11 s), `tests/test_pulse.py` under 1 s.

## Pulse measurement (nattap/pulse.py)

`pulse_response(freq, s21, ui, t_edge_2080, t_bit, dt, window, amplitude)` multiplies S21
by the analytic spectrum of a trapezoid bit (linear edges, 0-100 % = 20-80 % / 0.6) and
inverts it by FFT; S21 is interpolated in magnitude and unwrapped phase from any
increasing grid from (or near) DC. `compare_pulse` returns the largest difference on the
union of both time grids as a share of the reference peak. Known answer in the tests: a
100 ps RC low pass, analytic within 0.001 % of the peak; a factor of 2 or 1/2, a sign, a
20 ps shift, a 20-80 % edge taken as 0-100 %, a long bit and a doubled tau are all caught
(each above 5 %). Empty, mismatched, NaN, decreasing and too-coarse inputs raise.
A grid too coarse by whole turns of phase cannot be seen: keep df well under 1/(4 delay).

## Design failures met

1. First cut, 50 ps cells with six skin and five dielectric branches: 120 ns took 175 CPU s
   (limit about 20). Cause: the branch equations (8947 in all); the T lines alone took
   4 s. Fix: 125 ps cells, four plus three branches with placed corners: 2709 equations,
   17 s.
2. Branches one a decade at fixed corners: the netlist's loss slope left the equations by
   up to 9 %, and 0.3 dB at 1 GHz. Fix: the placed corners above (3 %).
3. ngspice prints "can't parse 'vd'" and "can't parse 'vp'" warnings for `.meas ... vdb()`
   and `vp()` in the bench; the figures are right (checked against the generator), and the
   warnings stay.

Not run: the channel through `signoff sim` (a wrapper with the tt model header and the one-thread
start-up file was run instead); other corners (the channel has no kit devices).

## The second channel: 20 dB at 1 GHz (plan revision 8)

`python3 channel/gen_channel.py --loss-db 20` writes `channel/channel_20db.sp`: the same
stack-up, connectors, cell size (at most 125 ps) and branch corners; only the backplane's length
is solved, 63.18 in against 49.09 in. Its header: 20.000 dB at 1 GHz as realised (20.198 dB from
the distributed equations), group delay 12.055 ns (9.609 ns at 16 dB). Bench `channel20`
(`benches/channel20_ac.sp`, the 16 dB deck on the other file) prints its loss in sign-off (row
`channel20_loss`, 19.7..20.3 dB); `tests/test_channel.py` runs every test of the 16 dB channel
on it as well (generator equality, the form, ngspice's loss and delay, the ladders against the
equations within 4 % to 3.5 GHz, the transient pulse against the FFT of its .ac). The pulse's
peak (one 500 ps bit, 80 ps edges, 50 ohm both ends) is 0.267 V, 12.6 ns after the bit, against
0.347 V and 10.1 ns at 16 dB (model figures, from the generator's S21).
