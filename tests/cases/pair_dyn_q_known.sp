* pair_dyn_q_known: known answer: qa 420 / 300 ps (+-50 mV), 520 / 400 ps (+-2 mV); qb 380 / 330, 560 / 390 ps, after ck edges moved off the bench's (2.47, 3.57, 6.47, 8.57 ns); t_q_50mv 420 (qa rising), t_q_2mv 560 (qb rising)
.param vdd=1.8
.param tc2=2.47n tc3=3.57n tc6=6.47n tc8=8.57n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8}
xqa qa pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=420p d3=300p d6=520p d8=400p
xqb qb pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=380p d3=330p d6=560p d8=390p
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
