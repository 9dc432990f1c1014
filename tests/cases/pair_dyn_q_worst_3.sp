* pair_dyn_q_worst_3: worst 50 mV: qa falling 440; worst 2 mV: qb rising 550
.param vdd=1.8
.param tc2=2.5n tc3=3.53n tc6=6.49n tc8=8.55n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8}
xqa qa pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=350p d3=440p d6=470p d8=420p
xqb qb pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=390p d3=300p d6=550p d8=380p
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
