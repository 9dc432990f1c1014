* offset_sar: benches/offset_sar_*.inc on four ideal comparators of known thresholds, each on
* its own input y_k, searched side by side with 12 decisions over +-32 mV (resolution
* 64 mV / 2^13 = 0.0078 mV): thresholds 1.2345, -17.5 and 31.9 mV, and 40 mV (outside the
* range: sar_out = 1). Comparator k decides 1 when y_k > thr_k.
vy0 y0 0 0
vy1 y1 0 0
vy2 y2 0 0
vy3 y3 0 0
b0 q0 0 v = 'v(y0) > 1.2345m ? 1 : 0'
b1 q1 0 v = 'v(y1) > -17.5m ? 1 : 0'
b2 q2 0 v = 'v(y2) > 31.9m ? 1 : 0'
b3 q3 0 v = 'v(y3) > 40m ? 1 : 0'
.control
let sar_lo = -0.032 + 0*vector(4)
let sar_hi = 0.032 + 0*vector(4)
let sar_nstep = 12
.include benches/offset_sar_init.inc
while sar_i lt sar_nstep
  let y0 = sar_y[0]
  let y1 = sar_y[1]
  let y2 = sar_y[2]
  let y3 = sar_y[3]
  alter vy0 dc = $&y0
  alter vy1 dc = $&y1
  alter vy2 dc = $&y2
  alter vy3 dc = $&y3
  op
  let const.sar_dec[0] = v(q0)
  let const.sar_dec[1] = v(q1)
  let const.sar_dec[2] = v(q2)
  let const.sar_dec[3] = v(q3)
  setplot const
  destroy all
  .include benches/offset_sar_step.inc
end
let k = 0
while k lt 4
  let t = 1000*sar_thr[k]
  let o = sar_out[k]
  echo "thr_$&k = $&t"
  echo "out_$&k = $&o"
  let k = k + 1
end
.endc
.end
