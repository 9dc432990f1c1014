* offset_trim_badcount: a count of 2 from N = 2 samples... then 3, which no count of N = 2 can be:
* the search must stop the run (non-zero exit), never take it
v1 a 0 0
.control
let tr_ns = 2
let tr_half = 1
.include benches/offset_trim_init.inc
let tr_ones[0] = 2
let tr_ones[1] = 0
.include benches/offset_trim_step.inc
let tr_ones[0] = 3
let tr_ones[1] = 0
.include benches/offset_trim_step.inc
echo "trim_0 = 0"
.endc
.end
