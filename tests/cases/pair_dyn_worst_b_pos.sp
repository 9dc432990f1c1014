* pair_dyn_worst_b_pos: B positive slowest: A 110 / 190 ps, B 280 / 130 ps; worst 280 ps
.param vdd=1.8
.param tc6=6.5n tc8=8.53n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=110p dn=190p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=280p dn=130p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc6={tc6} tc8={tc8}
.include benches/pair_dyn_meas.inc
.tran 2p 9.2n
.end
