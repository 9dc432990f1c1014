* slicer_dac_dnl_short: a transfer with a code missing (255 entries): must stop the run
* a DAC transfer of known steps (no kit models), through benches/slicer_dac_figs.inc
v1 a 0 0
r1 a 0 1k
.control
op
let vd = vector(255)
let cm = 1.4 + 0*vector(255)
let idd = 50e-6 + 0*vector(255)
let k = 1
let vd[0] = -0.5
while k lt 255
  let vd[k] = vd[k-1] + 0.004
  let k = k + 1
end
.include benches/slicer_dac_figs.inc
.endc
.end
