* srlatch: NAND SR latch after a StrongARM. s_n, r_n are the StrongARM's
* active-low outputs (both high during precharge = hold). s_n low sets q = 1,
* r_n low sets q = 0. q holds until the same slicer's next decision (1 ns).
* The StrongARM outputs first drive two small inverters each: a NAND input's
* gate capacitance depends on the latch's state (channel formed or not), and
* that state-dependent load, seen directly on the StrongARM outputs, gave a
* hysteresis of more than 10 mV (the StrongARM's pre-gain is only about 2 at
* a 1.3 V input common mode). The inverter's input load is the same on both
* sides whatever was decided before. Each latch node drives one output
* inverter, so both latch nodes see equal loads too.
.subckt srlatch s_n r_n q qb vdd vss
* isolating buffers: 0.42/0.42 um on the StrongARM, then 0.42/0.84 um
xpi1 s1 s_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni1 s1 s_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi3 r1 r_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xni3 r1 r_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpi4 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xni4 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NAND a: la = not(s2 and lb), s2 = s_n buffered; la is q before the buffer
xpa1 la s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa2 la lb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* series NMOS 0.84 um: pull-down of the stack about equal to one 0.42 um NMOS
xna1 la s2 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna2 na lb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NAND b: lb = not(r2 and la), r2 = r_n buffered
xpb1 lb r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb2 lb la vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 lb r2 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb2 nb la vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* output inverters: q = not(lb), qb = not(la); 0.5/1.0 um drive a deser
* flop input and about 25 um of wire (10 fF) in about 40 ps
xpq q lb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq q lb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpqb qb la vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqb qb la vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends srlatch
