* pair_dyn_worst_b_neg: known answer: A 150 / 180 ps, B 120 / 210 ps (positive / negative) after ck edges at 6.47 and 8.57 ns; worst 210 ps, B negative
.param vdd=1.8
.param tc6=6.47n tc8=8.57n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc6={tc6} tc8={tc8}
.include benches/pair_dyn_meas.inc
.tran 2p 9.2n
.end
