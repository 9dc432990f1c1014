* Behavioural stand-ins of the cells that the threshold benches instantiate (thdac, slicer_pair,
* slicer_err, clkbuf), with known answers, for tests/test_char_thresholds.py and
* tests/test_slicer_char.py. Written for those tests; the answers are in their comments.
* thdac: linear, output common mode 1.3 V, 2.5 mV a code differential (code 0 at +half a step),
* each output through 20 kohm with 50 fF (a 1 ns time constant, 1.08 ns with a 4 fF load)
.subckt thdac code0 code1 code2 code3 code4 code5 code6 code7 outp outn vdd_dac vss
b1 op0 vss v = '1.3 + 0.00125*((v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)-128*v(code7))/{vdd}+0.5)'
b2 on0 vss v = '1.3 - 0.00125*((v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)-128*v(code7))/{vdd}+0.5)'
r1 op0 outp 20k
r2 on0 outn 20k
c1 outp vss 50f
c2 outn vss 50f
.ends
* a comparator with a known threshold, thr = g (v(tp) - v(tn)) + off; its q through a 1 kohm /
* 1 pF filter (the stiff comparator alone stalls the solver; the loops read q in their step
* windows only, so a continuous comparator serves)
.subckt stand_cmp inp inn tp tn ck q vdd vss params: g=0.6 off=0
b1 d vss v = '{vdd}/2*(1+tanh(2e4*(v(inp)-v(inn)-{g}*(v(tp)-v(tn))-{off})))'
rh d q 1k
ch q vss 1p
.ends
.subckt slicer_pair inp inn tap tan tbp tbn ck qa qb vdd_slc vss
xa inp inn tap tan ck qa vdd_slc vss stand_cmp g=0.6 off=0.004
xb inp inn tbp tbn ck qb vdd_slc vss stand_cmp g=0.6 off=-0.003
.ends
.subckt slicer_err inp inn tp tn ck e vdd_slc vss
xe inp inn tp tn ck e vdd_slc vss stand_cmp g=2.4 off=0.001
.ends
* clkbuf: ck_e = ckp 150 ps later, ck_o = ckn 170 ps later (matched ideal lines behind copies
* that load nothing), ck_d = ck_o
.subckt clkbuf ckp ckn ck_e ck_o ck_d vdd_clk vss
bie ie vss v = 'v(ckp)'
rie ie le 50
tle le vss me vss z0=50 td=150p
rme me vss 50
boe ck_e vss v = '2*v(me)'
bio io vss v = 'v(ckn)'
rio io lo 50
tlo lo vss mo vss z0=50 td=170p
rmo mo vss 50
boo ck_o vss v = '2*v(mo)'
bod ck_d vss v = '2*v(mo)'
.ends
