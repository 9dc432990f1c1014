deser_mux: the truth table of deser's decision muxes, y = s ? a : b and yn = not y
* The speculative DFE's last stage picks, for each bit, the slicer that the previous decided bit
* selects: d(k) = d(k-1) ? qa(k) : qb(k). deser_mux (muxes 2..7 of the chain) and deser_muxs
* (muxes 0 and 1, slower inverters) are each driven at the four levels that tell a from b and s
* from its complement: (s, a, b) = (1, 1, 0), (1, 0, 1), (0, 1, 0), (0, 0, 1), with sn = not s,
* all from ideal sources at vdd or 0, outputs unloaded. An operating point reads each y and yn.
* Figures:
*   deser_mux_errors  outputs (y and yn of the eight instances) not within 10 % of vdd of their
*                     level: y = a when s = 1, b when s = 0; yn its complement (0 expected)
*   deser_mux_checked the outputs compared (16)
* deser itself stands beside them, every input held low and its outputs not read: the sign-off
* supplies a deck with the cells it instantiates (deser.sp, which defines both muxes).
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
xdes 0 0 0 0 0 0 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 derr dclk vdd 0 deser
* deser_mux, (s a b) = 110, 101, 010, 001
xm1 hi 0 hi 0 y1 yn1 vdd 0 deser_mux
xm2 0 hi hi 0 y2 yn2 vdd 0 deser_mux
xm3 hi 0 0 hi y3 yn3 vdd 0 deser_mux
xm4 0 hi 0 hi y4 yn4 vdd 0 deser_mux
* deser_muxs, the same four
xs1 hi 0 hi 0 y5 yn5 vdd 0 deser_muxs
xs2 0 hi hi 0 y6 yn6 vdd 0 deser_muxs
xs3 hi 0 0 hi y7 yn7 vdd 0 deser_muxs
xs4 0 hi 0 hi y8 yn8 vdd 0 deser_muxs
.control
op
* expected y over vdd, in the order of the instances
let want = vector(8)
let want[0] = 1
let want[1] = 0
let want[2] = 0
let want[3] = 1
let want[4] = 1
let want[5] = 0
let want[6] = 0
let want[7] = 1
let vh = v(vdd)
let y = vector(8)
let y[0] = v(y1)
let y[1] = v(y2)
let y[2] = v(y3)
let y[3] = v(y4)
let y[4] = v(y5)
let y[5] = v(y6)
let y[6] = v(y7)
let y[7] = v(y8)
let yn = vector(8)
let yn[0] = v(yn1)
let yn[1] = v(yn2)
let yn[2] = v(yn3)
let yn[3] = v(yn4)
let yn[4] = v(yn5)
let yn[5] = v(yn6)
let yn[6] = v(yn7)
let yn[7] = v(yn8)
let bad_y = abs(y/vh - want) gt 0.1
let bad_yn = abs(yn/vh - (1 - want)) gt 0.1
let errs = length(want)*(mean(bad_y) + mean(bad_yn))
let nchk = 2*length(want)
echo "deser_mux_errors = $&errs"
echo "deser_mux_checked = $&nchk"
.endc
.end
