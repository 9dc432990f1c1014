# clkbuf: design notes

Cell: `spice/clkbuf.sp` (30 MOSFETs). Bench: `benches/clkbuf_timing.sp` (figures below; it also
measures rank 1's own setup and hold against ck_d, doc/notes/deser.md); ck_d's placement is
checked behind the real slicers by `benches/capture.sp` (deser.md).

## Topology
- ckp and ckn (bench: complementary 1 GHz CMOS squares through 50 ohm, 40 ps edges) each
  drive a two-inverter chain: ck_e from ckp (even slicer_pair and slicer_err, three
  StrongARMs), ck_o from ckn (odd slicer_pair, two StrongARMs). Two stages only: least
  delay (110..170 ps over corners), least power.
- Weak cross-coupled inverters between the two first-stage outputs e1 and o1 hold the two
  phases complementary (duty cycle, even-odd skew).
- The last stages are scaled to their loads (3:2), so both chains run at the same fanout.
  The tap for ck_d on o1 (first inverter 1.3/2.6 um) makes o1's load equal to e1's.
- ck_d: o1 through nine inversions (ck_o's phase, later). Its rising edge must sit in the
  common valid window of the even SR outputs of one ck_e edge and the odd SR outputs of the
  next ck_o edge: [ck_o + D(1 mV), ck_e + 1 ns + D(300 mV)], D the slicer + SR latch delay at
  that overdrive. The window moves by about 300 ps over the corners, so ck_d has to follow
  D: a CMOS delay chain does, a fixed phase could not.
  - Stages 2..7: six equal inverters, NMOS 0.42/0.18 um, PMOS 0.64/0.45 um (stage 7's PMOS
    0.43 um, a 1 % trim). Each stage's rise (its long PMOS) is its slow edge: about 125 ps at
    tt against a fall of about 57 ps. From tt the rises slow x1.16 at ss_hot and x1.28 at
    ss_cold, the falls x1.49 and x1.31; ck_d's rising edge passes three of each, so the chain
    slows about as much at ss_hot as at ss_cold, as the StrongARMs do.
  - An even number of equal stages: each stage's unequal rise and fall is undone by the
    next, so ck_d's duty stays 52..56 % and every node swings fully at ss_cold (stage edges
    under 145 ps 20-80 %).
  - Last two stages sized to ck_d's load (about 45 fF: deser's rank-1 clock inverter behind
    its 2.4 kohm resistor, the first divider, 8 fF inside deser, 100 um of wire): 0.64/1.28 um
    then 3/6 um in two fingers. ck_d rises in 63..77 ps (20-80 %).

## Sizes
| device | size | reason |
|---|---|---|
| e1, o1 | 1.2/2.4 um | fanout about 3.5 into the last stage; 5 fF on each bench input |
| keepers e1<->o1 | 0.42/0.84 um | a quarter of the first stage: corrects, does not fight |
| ck_e driver | 4/8 um, 4 fingers | 3 StrongARM ck inputs (15..20 fF each) + 3 x 100 um of wire (60 fF) + slicer wire, about 130 fF |
| ck_o driver | 2.7/5.4 um, 3 fingers | 2/3 of ck_e's load and driver |
| ck_d tap (d1) | 1.3/2.6 um | equalises o1's load with e1's |
| ck_d stages 2..7 | N 0.42/0.18, P 0.64/0.45 um (stage 7: P 0.64/0.43) | a rise-limited delay that slows as the slicers do from tt to ss_hot and ss_cold; even count keeps the duty |
| ck_d stage 8 | 0.64/1.28 um | fanout 2.6 from the long-L stage 7 |
| ck_d driver | 3/6 um, 2 fingers | about 45 fF in all: deser's rank-1 clock inverter behind its resistor, its first divider, 8 fF of wire inside deser, 100 um (20 fF) to it: 63..77 ps rise |
| wire loads | 60 / 40 / 20 fF | ck_e 3 x 100 um, ck_o 2 x 100 um, ck_d 100 um |

## Figures (benches/clkbuf_timing.sp, schematic; loads: the real slicers and deser)
Run: `signoff sim signoff/nattap.toml clkbuf_timing --corner CORNER`. 50 % points at vdd/2 of
the corner; edges 20-80 % rise / 80-20 % fall.

| corner | ckp->ck_e (ps) | ckn->ck_o (ps) | duty ck_e / ck_o / ck_d (%) | skew (ps) | ck_o->ck_d (ps) | power vdd_clk (mW) |
|---|---|---|---|---|---|---|
| tt | 133.2 | 135.5 | 50.41 / 50.45 / 52.01 | 2.3 | 617.8 | 0.965 |
| ss_hot | 163.8 | 166.6 | 50.82 / 50.86 / 52.69 | 2.8 | 786.3 | 0.876 |
| ss_cold | 163.1 | 166.2 | 49.94 / 49.94 / 56.40 | 3.1 | 791.5 | 0.841 |
| ff_cold | 112.9 | 114.9 | 50.04 / 50.03 / 52.28 | 2.0 | 462.3 | 1.059 |

| corner | ck_e rise / fall (ps) | ck_o rise / fall (ps) | ck_d rise / fall (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 99.6 / 68.6 | 102.2 / 70.8 | 63.3 / 49.2 | 69 |
| ss_hot | 115.4 / 91.5 | 118.7 / 93.8 | 76.4 / 61.1 | 68 |
| ss_cold | 127.5 / 73.9 | 130.8 / 75.6 | 76.6 / 52.2 | 68 |
| ff_cold | 90.4 / 53.9 | 92.3 / 54.5 | 53.8 / 41.8 | 86 |

Limits: duty error <= 3 % (ck_e, ck_o: worst 0.86 %), even-odd skew <= 10 ps (worst 3.1 ps),
<= 2.5 mW at tt (0.97 mW). The skew is (ck_o rise - ck_e rise) - 500 ps in a deck without
mismatch. CPU: /usr/bin/time of the signoff sim command, both runs of the deck (the second
one, 7 ns, for rank 1's setup and hold; about 27 s a corner without it).

ck_e's and ck_o's edges are about 100 ps at tt (90..131 ps over the corners), not the 40 ps
first estimated for them: the StrongARM's clock input (spice/strongarm.sp: 4 um tail, four
0.6 um precharge PMOS) is larger than the 20 fF a slicer first assumed. They are kept: the
slicers' thresholds, decision times and the model's tables are measured through these edges
(doc/notes/dfe.md), and a change would move them all.

ck_d against the slicers: ck_o -> ck_d moves as 1 : 1.27 : 1.28 : 0.75 over tt, ss_hot, ss_cold,
ff_cold; the centre of rank 1's window (capture.sp) as 1 : 1.21 : 1.25 : 0.85. Rank 1's margins
stay at least 109 ps on both sides at every corner (deser.md); ff_cold's setup side and ss_hot's
hold side are the two that the chain's spread (ff_cold early, ss_hot late) costs.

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
5. ck_d's driver (1/2 um after an L = 0.38 um stage) into about 55 fF: a 236 ps rising edge at
   ss_cold (182 at tt) and 62 % duty; with rank 1's flop it needed about 268 ps of setup at
   ss_cold, and rank 1 missed odd captures there (deser.md, failure 7). Fix: the last two
   stages sized to the load (0.64/1.28 then 3/6 um): 63..77 ps.
6. The 3:2 capacitor / long-L chain slowed x1.31 from tt to ss_hot and x1.24 to ss_cold, while
   the window's centre moves x1.21 and x1.25: with rank 1 at ck_d's 50 % point and the
   1..300 mV sweep, ss_hot's hold side and ff_cold's setup side could not both keep 100 ps.
   Chains of weak long-L PMOS (0.42/0.5 um) and strong NMOS stages tracked well (x1.26, x1.31)
   but lost swing at ss_cold: a stage's rise (256 ps 20-80 %) against a 15 ps fall shortened
   the next stages' high phases until a node peaked at 1.22 V. Five equal stages gave ck_d a
   62..73 % duty. Fix:
   six equal inverters (P 0.64/0.45, N 0.42/0.18 um), rises about twice the falls.
