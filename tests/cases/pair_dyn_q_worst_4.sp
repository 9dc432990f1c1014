* pair_dyn_q_worst_4: worst 50 mV: qb rising 460; worst 2 mV: qa falling 520
.param vdd=1.8
.param tc2=2.53n tc3=3.5n tc6=6.55n tc8=8.5n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obn pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8}
xqa qa pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=410p d3=330p d6=450p d8=520p
xqb qb pair_dyn_fake_q tc2={tc2} tc3={tc3} tc6={tc6} tc8={tc8} d2=460p d3=290p d6=470p d8=400p
.include benches/pair_dyn_meas.inc
.tran 2p 9.6n
.end
