* offset_trim_counts: the end test's choice between the bracketing codes by counts (N = 16,
* tr_half = 8). Two comparators give ones = 8 - thr(c)/1 mV, rounded and held to 0..16 (a
* count whose distance from N/2 follows the threshold, as with noise):
*  k0 thr = 4 mV (c + 0.5) - 21 mV: ... 4: 11 a, 6: 3 n | 5: 7 n (last step, 1 from N/2) |
*     4: 11 a (3 from N/2): bracketed, the earlier code 5 is nearer N/2: trim 5
*  k1 thr = 4 mV (c + 0.5) - 19 mV: ... 4: 9 a, 6: 1 n | 5: 5 n (3 from N/2) | 4: 9 a (1 from
*     N/2): the later code 4 is nearer: trim 4
vy y 0 0
vc0 c0 0 0
vc1 c1 0 0
b0 q0 0 v = 'min(16, max(0, floor(8 + (v(y) - 4m*(v(c0)+0.5) + 21m)/1m + 0.5)))'
b1 q1 0 v = 'min(16, max(0, floor(8 + (v(y) - 4m*(v(c1)+0.5) + 19m)/1m + 0.5)))'
.control
let tr_ns = 2
let tr_half = 8
.include benches/offset_trim_init.inc
while tr_all eq 0
  let c0 = tr_c[0]
  let c1 = tr_c[1]
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  op
  let const.tr_ones[0] = v(q0)
  let const.tr_ones[1] = v(q1)
  setplot const
  destroy all
  .include benches/offset_trim_step.inc
end
let t0 = tr_trim[0]
let t1 = tr_trim[1]
echo "trim_0 = $&t0"
echo "trim_1 = $&t1"
.endc
.end
