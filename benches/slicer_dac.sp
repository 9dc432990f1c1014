* slicer_dac: one thdac's DC transfer over all 256 codes: output common mode,
* differential step (mean, smallest, largest), full-scale ends and supply
* current. Outputs loaded only by their own ports (the threshold pair's gates
* draw no DC current). Each code is set with alterparam and a fresh operating
* point. The effective threshold step at a slicer is G times the differential
* step (G from slicer_thr).
vdd vdd_dac 0 {vdd}
.param u=0
v0 k0 0 {vdd*(floor(u/1)-2*floor(u/2))}
v1 k1 0 {vdd*(floor(u/2)-2*floor(u/4))}
v2 k2 0 {vdd*(floor(u/4)-2*floor(u/8))}
v3 k3 0 {vdd*(floor(u/8)-2*floor(u/16))}
v4 k4 0 {vdd*(floor(u/16)-2*floor(u/32))}
v5 k5 0 {vdd*(floor(u/32)-2*floor(u/64))}
v6 k6 0 {vdd*(floor(u/64)-2*floor(u/128))}
v7 k7 0 {vdd*(floor(u/128)-2*floor(u/256))}
x1 k0 k1 k2 k3 k4 k5 k6 k7 outp outn vdd_dac 0 thdac
.control
* codes -128..127 in order: u = code & 255
let n = 0
let vd = vector(256)
let cm = vector(256)
let idd = vector(256)
while n < 256
  let c = n - 128
  let uu = c
  if c < 0
    let uu = c + 256
  end
  alterparam u = $&uu
  reset
  op
  let vd[n] = v(outp) - v(outn)
  let cm[n] = (v(outp) + v(outn))/2
  let idd[n] = -i(vdd)
  destroy op1
  let n = n + 1
end
let st = vd[1,255] - vd[0,254]
let dac_step_mv = 1000*(vd[255]-vd[0])/255
let dac_step_min_mv = 1000*vecmin(st)
let dac_step_max_mv = 1000*vecmax(st)
let dac_fs_lo_mv = 1000*vd[0]
let dac_fs_hi_mv = 1000*vd[255]
let dac_code0_mv = 1000*vd[128]
let dac_cm_min_v = vecmin(cm)
let dac_cm_max_v = vecmax(cm)
let dac_idd_max_ua = 1e6*vecmax(idd)
echo "dac_step_mv = $&dac_step_mv"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_fs_lo_mv = $&dac_fs_lo_mv"
echo "dac_fs_hi_mv = $&dac_fs_hi_mv"
echo "dac_code0_mv = $&dac_code0_mv"
echo "dac_cm_min_v = $&dac_cm_min_v"
echo "dac_cm_max_v = $&dac_cm_max_v"
echo "dac_idd_max_ua = $&dac_idd_max_ua"
.endc
.end
