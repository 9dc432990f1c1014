* pair_dyn_worst_a_neg: A negative slowest: A 120 / 260 ps, B 200 / 140 ps; worst 260 ps
.param vdd=1.8
.param tc6=6.55n tc8=8.49n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=260p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=200p dn=140p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc6={tc6} tc8={tc8}
.include benches/pair_dyn_meas.inc
.tran 2p 9.2n
.end
