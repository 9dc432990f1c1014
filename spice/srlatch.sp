* srlatch: NOR SR latch after a StrongARM. s_n, r_n are the StrongARM's
* active-low outputs (both high during precharge = hold). s_n low sets q = 1,
* r_n low sets q = 0. q holds until the same slicer's next decision (1 ns).
* The StrongARM outputs drive one small inverter each and nothing else: a
* gate's input capacitance depends on its channel and on its drain's voltage,
* and a latch gate seen directly on the StrongARM outputs loaded them by the
* latch's state, which gave a hysteresis of more than 10 mV (the StrongARM's
* pre-gain is only about 2 at a 1.3 V input common mode). Each inverter's
* output is low in every precharge, so its input load is the same on both sides
* whatever was decided before.
* One isolating inverter into a NOR latch (active-high s1/r1, both low = hold),
* in place of two inverters into a NAND latch: there q rose five gates after
* the StrongARM's decision (s1, s2, la, lb, q) and fell four, and on the drawn
* pair's extraction (2.9 fF on s1/r1, 4.8 fF on la/lb) it came 801 / 641 ps
* after ck at ss_cold (rise / fall, +-50 mV), too late for deser's rank 1.
* Here q is an output NOR of the latch node's own inputs, q = nor(r1, nqb):
* it rises three gates after s_n falls (s1, nqb, q) and falls two after r_n
* falls (r1, q), and the latch nodes drive only gates, not q's load. qb is its
* mirror image (qb = nor(s1, nq)), so s1 and r1, nq and nqb carry equal loads
* and the drawn latch is its own mirror image. Sizes below were chosen on the
* drawn pair's extraction (bench pair_dyn, ck at vdd/2 to q at vdd/2).
* No wire loads here: the pair's come from its extraction (slicer_pair.sp).
.subckt srlatch s_n r_n q qb vdd vss
* isolating inverters: 1.26 / 0.84 um. Their rising output starts both set and
* reset, so the PMOS is the wide one. Its gate load and Miller charge on the
* StrongARM output slow the 2 mV decision: at ss_cold (NOR 0.84 um, output
* PMOS 2.4 um) 1.0 / 1.26 / 1.5 um gave 259 / 267 / 276 ps, with q rising
* 418 / 394 / 380 ps after +50 mV. The NMOS returns s1 low in the precharge,
* and must finish there: at 0.42 um, on the drawn pair's extraction at ss_hot,
* the s1 (r1) of the side that had fallen was still 0.13..0.16 V at the next
* evaluation (ck at 10 %; its StrongARM output comes back late, 6 mV under the
* other), and its fall, coupled back through the inverter onto the StrongARM
* output, made the slicer repeat its last decision: in bench capture the odd A
* slicer stayed at 1 for -1 mV after +1 mV at ss_hot and ss_cold. 0.84 um
* (the same extraction with only these widths changed, ss_hot): it follows
* +-1 mV, and the 2 mV decision (pair_dyn) takes 200 / 258 / 270 / 159 ps at
* tt / ss_hot / ss_cold / ff_cold (at 0.42 um: 193 tt, 269 ss_cold). At
* ss_cold s1 and r1 now start each evaluation within 3 mV of vss, but the
* StrongARM outputs still start 3..7 mV apart (the side that fell last lower)
* and bench capture read -1 mV once as 1 after its threshold search there.
xpi1 s1 s_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xni1 s1 s_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpi3 r1 r_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xni3 r1 r_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NOR a: nqb = nor(s1, nq). Set: s1 pulls nqb low through xna1 alone, the set
* path's middle gate: 1.1 um (0.84 um: q 10 ps later at ss_cold). xna2 (nq)
* only holds nqb low: minimum width. Series PMOS 0.84 um each, the late input
* (nq) nearest the output: after a reset they raise nqb, which must be high
* before r1 returns low in the precharge, else q would rise again; at ss_cold
* nqb passes vdd/2 168 ps before r1 does (2 mV decision, the latest).
xpa1 ma s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2 nqb nq ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna1 nqb s1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xna2 nqb nq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NOR b: nq = nor(r1, nqb), the mirror image of NOR a
xpb1 mb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2 nq nqb mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 nq r1 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnb2 nq nqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* output NOR: q = nor(r1, nqb) into deser's rank-1 flop and 60 um of wire
* (about 14 fF). Set: nqb falls and q rises through two series PMOS of 2.7 um
* (about one 1.35 um PMOS; the NAND latch's output inverter had 1.0 um), the
* late input nqb nearest q so that mc is already high. Wider PMOS load r1 and
* nqb more: at ss_cold 2.4 / 2.7 / 3.0 um gave q 385 / 375 / 368 ps rising
* and 271 / 277 / 282 ps falling (+-50 mV), and 2 mV decisions of 269 / 271 /
* 274 ps; 2.7 um leaves the most margin on the slowest edges at ff_cold.
* Reset: r1 pulls q low through xnd1 in one gate, so q fell 58 ps (tt) to
* 99 ps (ss_cold) before it rose, and deser's rank 1 sees data from the
* earliest edge (a fall at 300 mV, hold) to the latest (a rise at 1 mV,
* setup): the gap was lost from its window. xnd1 0.55 um (1.0 before) slows
* the fall to about the rise: on the extraction (pair_dyn, +-50 mV, rise /
* fall, ps after ck) tt 291 / 290, ss_hot 371 / 387, ss_cold 377 / 343,
* ff_cold 236 / 220 (1.0 um, inverter NMOS 0.42 um: tt 290 / 232, ss_cold
* 377 / 278); 0.42 um overshot (fall 313 at tt, 29 ps after the rise, which
* then sets rank 1's setup). xnd2 (nqb) holds q low.
xpd1 mc r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xpd2 q nqb mc vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnd1 q r1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnd2 q nqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* qb = nor(s1, nq), the mirror image of the output NOR, so that s1 and nq
* load exactly as r1 and nqb do
xpc1 md s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xpc2 qb nq md vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xnc1 qb s1 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
xnc2 qb nq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends srlatch
