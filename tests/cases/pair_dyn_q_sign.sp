* pair_dyn_q_sign: qa is the complement (falls on a set, rises on a reset): all four qa figures and both t_q figures must fail, qb's measured
.param vdd=1.8
.param tc2=2.52n tc3=3.52n tc6=6.52n tc8=8.52n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8}
xqa qa pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=420p d3=300p d6=520p d8=400p inv=1
xqb qb pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=380p d3=330p d6=560p d8=390p
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
