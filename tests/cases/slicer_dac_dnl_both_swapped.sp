* slicer_dac_dnl_both_swapped: a long step first, then a short one
* a DAC transfer of known steps (no kit models), through benches/slicer_dac_figs.inc
v1 a 0 0
r1 a 0 1k
.control
op
let vd = vector(256)
let cm = 1.4 + 0*vector(256)
let idd = 50e-6 + 0*vector(256)
let k = 1
let vd[0] = -0.5
while k lt 256
  let vd[k] = vd[k-1] + 0.004
  let k = k + 1
end
* the step into code -8 is 10 mV: every code above it moves by the difference
let k = 120
while k lt 256
  let vd[k] = vd[k] + 0.006
  let k = k + 1
end
* the step into code 60 is 0.5 mV: every code above it moves by the difference
let k = 188
while k lt 256
  let vd[k] = vd[k] + -0.0035
  let k = k + 1
end
.include benches/slicer_dac_figs.inc
.endc
.end
