* pair_dyn_worst_a_pos: A positive slowest: A 230 / 140 ps, B 170 / 110 ps; worst 230 ps
.param vdd=1.8
.param tc6=6.52n tc8=8.52n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=230p dn=140p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=170p dn=110p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc6={tc6} tc8={tc8}
.include benches/pair_dyn_meas.inc
.tran 2p 9.2n
.end
