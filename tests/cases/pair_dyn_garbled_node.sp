* pair_dyn_garbled_node: the pair has no net obn (B's second output is named obx): the run must fail
.param vdd=1.8
.param tc6=6.52n tc8=8.52n
.include tests/cases/pair_dyn_fake_pair.sp
.subckt pair_dyn_fake_pair
xa oap oan pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=150p dn=180p
xb obp obx pair_dyn_fake_sa tc6={tc6} tc8={tc8} dp=120p dn=210p
.ends pair_dyn_fake_pair
xdut pair_dyn_fake_pair
xck ck pair_dyn_fake_ck tc6={tc6} tc8={tc8}
.include benches/pair_dyn_meas.inc
.tran 2p 9.2n
.end
