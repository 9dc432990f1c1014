* pair_dyn_q_worst_1: worst 50 mV: qa rising 450; worst 2 mV: qb falling 530
.param vdd=1.8
.param tc2=2.52n tc3=3.52n tc6=6.52n tc8=8.52n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8}
xqa qa pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=450p d3=310p d6=480p d8=360p
xqb qb pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=400p d3=350p d6=500p d8=530p
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
