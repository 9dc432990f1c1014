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
.include benches/slicer_dac_figs.inc
.endc
.end
