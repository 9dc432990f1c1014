* deser: behavioural stand-in, written by benches/behav/gen_deser.py (bench aid only)
.subckt deser qa_e qb_e qa_o qb_o e ck_d q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125 vdd_des vss
aad [qa_e qb_e qa_o qb_o e ck_d] [qa_e_d qb_e_d qa_o_d qb_o_d e_d ck_d_d] dh_adc
anul nul dh_zero
ar1_qa_e qa_e_d ck_d_d nul nul r1_qa_e r1b_qa_e dh_ff
ar1_qb_e qb_e_d ck_d_d nul nul r1_qb_e r1b_qb_e dh_ff
ar1_qa_o qa_o_d ck_d_d nul nul r1_qa_o r1b_qa_o dh_ff
ar1_qb_o qb_o_d ck_d_d nul nul r1_qb_o r1b_qb_o dh_ff
ar1_e e_d ck_d_d nul nul r1_e r1b_e dh_ff
as1_qa_e r1_qa_e ck_d_d nul nul s1_qa_e sb1_qa_e dh_ff
as2_qa_e s1_qa_e ck_d_d nul nul s2_qa_e sb2_qa_e dh_ff
as3_qa_e s2_qa_e ck_d_d nul nul s3_qa_e sb3_qa_e dh_ff
as4_qa_e s3_qa_e ck_d_d nul nul s4_qa_e sb4_qa_e dh_ff
as1_qb_e r1_qb_e ck_d_d nul nul s1_qb_e sb1_qb_e dh_ff
as2_qb_e s1_qb_e ck_d_d nul nul s2_qb_e sb2_qb_e dh_ff
as3_qb_e s2_qb_e ck_d_d nul nul s3_qb_e sb3_qb_e dh_ff
as4_qb_e s3_qb_e ck_d_d nul nul s4_qb_e sb4_qb_e dh_ff
as1_qa_o r1_qa_o ck_d_d nul nul s1_qa_o sb1_qa_o dh_ff
as2_qa_o s1_qa_o ck_d_d nul nul s2_qa_o sb2_qa_o dh_ff
as3_qa_o s2_qa_o ck_d_d nul nul s3_qa_o sb3_qa_o dh_ff
as4_qa_o s3_qa_o ck_d_d nul nul s4_qa_o sb4_qa_o dh_ff
as1_qb_o r1_qb_o ck_d_d nul nul s1_qb_o sb1_qb_o dh_ff
as2_qb_o s1_qb_o ck_d_d nul nul s2_qb_o sb2_qb_o dh_ff
as3_qb_o s2_qb_o ck_d_d nul nul s3_qb_o sb3_qb_o dh_ff
as4_qb_o s3_qb_o ck_d_d nul nul s4_qb_o sb4_qb_o dh_ff
as1_e r1_e ck_d_d nul nul s1_e sb1_e dh_ff
as2_e s1_e ck_d_d nul nul s2_e sb2_e dh_ff
as3_e s2_e ck_d_d nul nul s3_e sb3_e dh_ff
as4_e s3_e ck_d_d nul nul s4_e sb4_e dh_ff
adv1 d1b ck_d_d nul nul d1 d1b dh_ff
adv2 d2b d1 nul nul d2 d2b dh_ff
ainv2 d2 d2n dh_inv
adv3 d3b d2n nul nul d3 d3b dh_ff
aha0 s4_qa_e d2 nul nul ha0 hba0 dh_ff
aha1 s4_qa_o d2 nul nul ha1 hba1 dh_ff
ahb0 s4_qb_e d2 nul nul hb0 hbb0 dh_ff
ahb1 s4_qb_o d2 nul nul hb1 hbb1 dh_ff
aha2 s3_qa_e d2 nul nul ha2 hba2 dh_ff
aha3 s3_qa_o d2 nul nul ha3 hba3 dh_ff
ahb2 s3_qb_e d2 nul nul hb2 hbb2 dh_ff
ahb3 s3_qb_o d2 nul nul hb3 hbb3 dh_ff
aha4 s2_qa_e d2 nul nul ha4 hba4 dh_ff
aha5 s2_qa_o d2 nul nul ha5 hba5 dh_ff
ahb4 s2_qb_e d2 nul nul hb4 hbb4 dh_ff
ahb5 s2_qb_o d2 nul nul hb5 hbb5 dh_ff
aha6 s1_qa_e d2 nul nul ha6 hba6 dh_ff
aha7 s1_qa_o d2 nul nul ha7 hba7 dh_ff
ahb6 s1_qb_e d2 nul nul hb6 hbb6 dh_ff
ahb7 s1_qb_o d2 nul nul hb7 hbb7 dh_ff
ahe s3_e d2 nul nul he hbe dh_ff
aan0 [o7 ha0] m1_0 dh_and
apn0 o7 pn0 dh_inv
abn0 [pn0 hb0] m0_0 dh_and
aor0 [m1_0 m0_0] m0 dh_or
aan1 [m0 ha1] m1_1 dh_and
apn1 m0 pn1 dh_inv
abn1 [pn1 hb1] m0_1 dh_and
aor1 [m1_1 m0_1] m1 dh_or
aan2 [m1 ha2] m1_2 dh_and
apn2 m1 pn2 dh_inv
abn2 [pn2 hb2] m0_2 dh_and
aor2 [m1_2 m0_2] m2 dh_or
aan3 [m2 ha3] m1_3 dh_and
apn3 m2 pn3 dh_inv
abn3 [pn3 hb3] m0_3 dh_and
aor3 [m1_3 m0_3] m3 dh_or
aan4 [m3 ha4] m1_4 dh_and
apn4 m3 pn4 dh_inv
abn4 [pn4 hb4] m0_4 dh_and
aor4 [m1_4 m0_4] m4 dh_or
aan5 [m4 ha5] m1_5 dh_and
apn5 m4 pn5 dh_inv
abn5 [pn5 hb5] m0_5 dh_and
aor5 [m1_5 m0_5] m5 dh_or
aan6 [m5 ha6] m1_6 dh_and
apn6 m5 pn6 dh_inv
abn6 [pn6 hb6] m0_6 dh_and
aor6 [m1_6 m0_6] m6 dh_or
aan7 [m6 ha7] m1_7 dh_and
apn7 m6 pn7 dh_inv
abn7 [pn7 hb7] m0_7 dh_and
aor7 [m1_7 m0_7] m7 dh_or
ao0 m0 d2 nul nul o0 ob0 dh_ff
ao1 m1 d2 nul nul o1 ob1 dh_ff
ao2 m2 d2 nul nul o2 ob2 dh_ff
ao3 m3 d2 nul nul o3 ob3 dh_ff
ao4 m4 d2 nul nul o4 ob4 dh_ff
ao5 m5 d2 nul nul o5 ob5 dh_ff
ao6 m6 d2 nul nul o6 ob6 dh_ff
ao7 m7 d2 nul nul o7 ob7 dh_ff
aoe he d2 nul nul oe obe dh_ff
ada [o0 o1 o2 o3 o4 o5 o6 o7 oe d3] [q0 q1 q2 q3 q4 q5 q6 q7 err_s clk125] dh_dac
iq vdd_des vss 300u
.model dh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model dh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.model dh_ff d_dff(clk_delay=100p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model dh_inv d_inverter(rise_delay=20p fall_delay=20p)
.model dh_and d_and(rise_delay=20p fall_delay=20p)
.model dh_or d_or(rise_delay=20p fall_delay=20p)
.model dh_zero d_pulldown
.ends deser
