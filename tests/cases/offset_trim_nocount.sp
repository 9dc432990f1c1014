* offset_trim_nocount: the second step is taken with no counts set (the decisions missing):
* the search must stop the run (non-zero exit), never take it
v1 a 0 0
.control
let tr_ns = 2
let tr_half = 0.5
.include benches/offset_trim_init.inc
let tr_ones[0] = 1
let tr_ones[1] = 0
.include benches/offset_trim_step.inc
.include benches/offset_trim_step.inc
echo "trim_0 = 0"
.endc
.end
