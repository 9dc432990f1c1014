* offset_trim: benches/offset_trim_*.inc on six ideal comparators of known thresholds, searched
* side by side at y = 0 (one operating point a decision). Comparator k decides 1 (above) when
* y > thr_k(c); c is its code (source vc_k), i the index of the decision (source vi, 0 first).
* Hand counts of the search (seven halvings from 0, the last +-1, the end test):
*  k0 thr = 4 mV (c + 0.5) - 20 mV, above for c <= 4:
*     0 a, 64 n, 32 n, 16 n, 8 n, 4 a, 6 n | 5 n (last step) | 4 a: bracketed, a tie of the counts
*     keeps the later code: trim 4 in 9 decisions
*  k1 thr = 4 mV (c + 0.5) + 37 mV, above for c <= -10:
*     0 n, -64 a, -32 a, -16 a, -8 n, -12 a, -10 a | -9 n | -10 a: trim -10 in 9
*  k2 thr = 4 mV (c + 0.5) - 1 V, above at every code:
*     0 64 96 112 120 124 126 a | 127 a | 127 a: one-sided at +127, range failure, trim 127 in 9
*  k3 thr = 4 mV (c + 0.5) + 1 V, above at no code:
*     0 -64 -96 -112 -120 -124 -126 n | -127 n | -128 n: range failure, trim -128 in 9
*  k4 thr = 4 mV (c + 127.5), above at -128 only:
*     0 -64 ... -126 n | -127 n | -128 a: bracketed at the end of the range, trim -128 in 9, no failure
*  k5 as k0 for decisions 0..7, then its threshold moves 12 mV down (above for c <= 1):
*     as k0 to the last step (5 n), then 4 n: not bracketed, walk: 3 n, 2 n, 1 a: bracketed
*     (against the last step's count), trim 1 in 12
* A bracketed search also leaves its count at the trim (above_k: 1 when y was above the threshold
* there) and the bracketing pair's other code (other_k): k0 a, 5; k1 a, -9; k4 a, -127; k5 a, 2.
vy y 0 0
vi i 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
b0 q0 0 v = 'v(y) > 4m*(v(c0)+0.5) - 20m ? 1 : 0'
b1 q1 0 v = 'v(y) > 4m*(v(c1)+0.5) + 37m ? 1 : 0'
b2 q2 0 v = 'v(y) > 4m*(v(c2)+0.5) - 1 ? 1 : 0'
b3 q3 0 v = 'v(y) > 4m*(v(c3)+0.5) + 1 ? 1 : 0'
b4 q4 0 v = 'v(y) > 4m*(v(c4)+127.5) ? 1 : 0'
b5 q5 0 v = 'v(y) > 4m*(v(c5)+0.5) - 20m + (v(i) > 7.5 ? 12m : 0) ? 1 : 0'
.control
let tr_ns = 6
let tr_half = 0.5
.include benches/offset_trim_init.inc
let ndec = 0*vector(6)
while tr_all eq 0
  let c0 = tr_c[0]
  let c1 = tr_c[1]
  let c2 = tr_c[2]
  let c3 = tr_c[3]
  let c4 = tr_c[4]
  let c5 = tr_c[5]
  let ii = tr_steps
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3
  alter vc4 dc = $&c4
  alter vc5 dc = $&c5
  alter vi dc = $&ii
  op
  let const.tr_ones[0] = v(q0)
  let const.tr_ones[1] = v(q1)
  let const.tr_ones[2] = v(q2)
  let const.tr_ones[3] = v(q3)
  let const.tr_ones[4] = v(q4)
  let const.tr_ones[5] = v(q5)
  setplot const
  destroy all
  let ndec = ndec + (tr_done eq 0)
  .include benches/offset_trim_step.inc
end
let k = 0
while k lt 6
  let t = tr_trim[k]
  let f = tr_fail[k]
  let n = ndec[k]
  echo "trim_$&k = $&t"
  echo "fail_$&k = $&f"
  echo "decisions_$&k = $&n"
  let t = tr_ta[k]
  echo "above_$&k = $&t"
  let t = tr_nb[k]
  echo "other_$&k = $&t"
  let k = k + 1
end
.endc
.end
