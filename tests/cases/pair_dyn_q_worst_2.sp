* pair_dyn_q_worst_2: worst 50 mV: qb falling 470; worst 2 mV: qa rising 540
.param vdd=1.8
.param tc2=2.55n tc3=3.49n tc6=6.5n tc8=8.54n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8}
xqa qa pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=380p d3=320p d6=540p d8=410p
xqb qb pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=360p d3=470p d6=490p d8=430p
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
