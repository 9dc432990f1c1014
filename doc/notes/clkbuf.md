# clkbuf: design notes

Cell: `spice/clkbuf.sp` (28 MOSFETs). Bench: `benches/clkbuf_timing.sp` (figures below);
ck_d's placement is checked behind the real slicers by `benches/capture.sp` (deser.md).

## Topology
- ckp and ckn (bench: complementary 1 GHz CMOS squares through 50 ohm, 40 ps edges) each
  drive a two-inverter chain: ck_e from ckp (even slicer_pair and slicer_err, three
  StrongARMs), ck_o from ckn (odd slicer_pair, two StrongARMs). Two stages only: least
  delay (110..170 ps over corners), least power.
- Weak cross-coupled inverters between the two first-stage outputs e1 and o1 hold the two
  phases complementary (duty cycle, even-odd skew).
- The last stages are scaled to their loads (3:2), so both chains run at the same fanout.
  The tap for ck_d on o1 (first inverter 1.3/2.6 um) makes o1's load equal to e1's.
- ck_d: o1 through seven inversions (ck_o's phase, later). Its rising edge must sit in the
  common valid window of the even SR outputs of one ck_e edge and the odd SR outputs of the
  next ck_o edge: [ck_o + D, ck_e + 1 ns + D], D = the slicer + SR latch delay, 231..295 ps
  ff_cold, 315..369 tt, 420..492 ss_cold and ss_hot (real slicers, 40 mV overdrive,
  capture.sp). The window moves by about 200 ps over the corners, so ck_d has to follow D:
  a CMOS delay chain does, a fixed phase could not.
  Stages 2..3: minimum inverters loaded by a 1.6/1 um NMOS gate capacitor (delay equal at
  ss_hot and ss_cold, as the StrongARM's is, but relatively short at tt and ff_cold);
  stages 4..6: L = 0.38 um inverters (slower at ss_hot than at ss_cold by about 10 %,
  follow ff..ss well). The 2:3 mix keeps rank 1's setup and hold margins >= 100 ps at the
  four corners; neither kind alone does (below).

## Sizes
| device | size | reason |
|---|---|---|
| e1, o1 | 1.2/2.4 um | fanout about 3.5 into the last stage; 5 fF on each bench input |
| keepers e1<->o1 | 0.42/0.84 um | a quarter of the first stage: corrects, does not fight |
| ck_e driver | 4/8 um, 4 fingers | 3 StrongARM ck inputs (15..20 fF each) + 3 x 100 um of wire (60 fF) + slicer wire, about 130 fF |
| ck_o driver | 2.7/5.4 um, 3 fingers | 2/3 of ck_e's load and driver |
| ck_d tap (d1) | 1.3/2.6 um | equalises o1's load with e1's |
| ck_d stages 2..3 | 0.42/0.84 um + NMOS cap 1.6/1 um | delay that does not change from ss_cold to ss_hot |
| ck_d stages 4..6 | 0.42/0.84 um, L = 0.38 um | delay that follows the slicers from ff_cold to ss |
| ck_d driver | 1/2 um | deser: five rank-1 flops, ckdb inverter, divider (about 35 fF) + 100 um of wire (20 fF) |
| wire loads | 60 / 40 / 20 fF | ck_e 3 x 100 um, ck_o 2 x 100 um, ck_d 100 um |

## Figures (benches/clkbuf_timing.sp; loads: the real slicers and deser)
| corner | ckp->ck_e (ps) | ckn->ck_o (ps) | duty ck_e / ck_o (%) | skew (ps) | ck_o->ck_d (ps) | power vdd_clk (mW) |
|---|---|---|---|---|---|---|
| tt | 133.2 | 135.5 | 50.41 / 50.45 | 2.3 | 613.1 | 0.993 |
| ss_hot | 163.8 | 166.7 | 50.82 / 50.85 | 2.9 | 801.8 | 0.890 |
| ss_cold | 163.1 | 166.2 | 49.94 / 49.94 | 3.1 | 757.1 | 0.859 |
| ff_cold | 112.9 | 114.9 | 50.04 / 50.03 | 2.0 | 468.0 | 1.094 |
Limits: duty error <= 3 % (worst 0.85 %), even-odd skew <= 10 ps (worst 3.1 ps), <= 2.5 mW
at tt (0.99 mW). 50 % points at vdd/2 of the corner. CPU time: about 27 s a corner (10 ns). The skew is (ck_o rise - ck_e rise) - 500 ps in a deck without mismatch.
The StrongARM's own ck load (spice/strongarm.sp: 4 um tail, four 0.6 um precharge PMOS) is
in these runs through the real cells, in place of the 20 fF a slicer first assumed.

## Design failures met
1. ck_d from a five-inverter chain (three L = 0.5 um stages) was placed for the plan's SR
   delay (100..350 ps); behind the real slicers rank 1's setup window at tt was 118 ps
   (30 ps of margin). Longer delay needed.
2. Three L = 0.65 um stages: no ck_d at ss_hot and ss_cold (each stage too slow to swing
   full rail at 1 GHz). Five L = 0.42/0.47 um stages instead: full swing.
3. Five L = 0.42 um stages: ck_d 80 ps later at ss_hot than at ss_cold while the slicers
   are equal there: hold margin 81 ps at ss_hot. Five minimum inverters with gate-cap loads:
   equal at ss_hot and ss_cold but too early at ff_cold and tt (predicted setup < 100 ps).
4. A 3:2 mix with alternating kinds (L, C, L, C, L): the asymmetric rise and fall of the
   NMOS gate capacitor and the long-L stages added up on one edge instead of cancelling;
   ck_d's pulse shrank and vanished at ss_cold. Fix: the two capacitor stages adjacent
   (their errors cancel), then the three long-L stages.
