* offset_sar_baddec: a decision of 0.5 (neither 0 nor 1): the search must stop the run
* (non-zero exit), never take it
v1 a 0 0
.control
let sar_lo = -0.032 + 0*vector(2)
let sar_hi = 0.032 + 0*vector(2)
let sar_nstep = 4
.include benches/offset_sar_init.inc
let sar_dec[0] = 1
let sar_dec[1] = 0.5
.include benches/offset_sar_step.inc
echo "thr_0 = 0"
.endc
.end
