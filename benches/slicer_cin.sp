* slicer_cin: small-signal input capacitance of one StrongARM (data input, a
* side) and of its ck input, in both clock phases: ck low (precharge) and ck
* high (evaluation, latch resolved: the input pair in triode, its largest
* capacitance). Inputs at 14/19 vdd (the CTLE's output common mode),
* thresholds at 0.78 vdd (the DAC's), 100 MHz, each port fed
* through 1 kohm from an ac source; C = -Im(v(port)) / (2 pi f R).
vdd vdd 0 {vdd}
vth tp 0 {0.78*vdd}
* data input: inp through 1 kohm, inn held
vinp a 0 dc {14/19*vdd} ac 1
ra a inp 1k
vinn inn 0 {14/19*vdd}
* ck through 1 kohm from a source at 0 (precharge) or vdd (evaluation)
vck b 0 dc 0 ac 1
rb b ck 1k
xs inp inn tp tp ck outp outn vdd 0 strongarm tmul=1
* second copy with ck high and the inputs driven by a separate ac source
vinp2 a2 0 dc {14/19*vdd} ac 1
ra2 a2 inp2 1k
vck2 b2 0 dc {vdd} ac 1
rb2 b2 ck2 1k
xs2 inp2 inn tp tp ck2 outp2 outn2 vdd 0 strongarm tmul=1
* equal loads to the SR latch's input buffers
xl outn outp q qb vdd 0 srlatch
xl2 outn2 outp2 q2 qb2 vdd 0 srlatch
.save v(inp) v(ck) v(inp2) v(ck2)
.ac lin 3 90meg 110meg
.meas ac vi_inp_pre find vi(inp) at=100meg
.meas ac vi_ck_pre find vi(ck) at=100meg
.meas ac vi_inp_ev find vi(inp2) at=100meg
.meas ac vi_ck_ev find vi(ck2) at=100meg
.meas ac cin_pre_ff param='-1e15*vi_inp_pre/(2*3.14159265*1e8*1e3)'
.meas ac cin_eval_ff param='-1e15*vi_inp_ev/(2*3.14159265*1e8*1e3)'
.meas ac cck_pre_ff param='-1e15*vi_ck_pre/(2*3.14159265*1e8*1e3)'
.meas ac cck_eval_ff param='-1e15*vi_ck_ev/(2*3.14159265*1e8*1e3)'
.meas ac cin_ff param='max(cin_pre_ff,cin_eval_ff)'
.meas ac cck_ff param='max(cck_pre_ff,cck_eval_ff)'
.end
