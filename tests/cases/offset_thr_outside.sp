* offset_thr_outside: benches/offset_thresholds.inc with a threshold outside 16 times its range:
* the slicers of offset_thr_ranges.sp; B_O (-13.6 mV) searched over -40..-38 mV, then -43..-35 and
* -55..-23 mV: the run must stop with an error, and print no threshold.
vdd_slc vdd_slc 0 1.8
vye ye 0 0
vyo yo 0 0
vu_ae u_ae 0 0
vu_be u_be 0 0
vu_ao u_ao 0 0
vu_bo u_bo 0 0
vu_e u_e 0 0
bae qa_e 0 v = 'v(ye) > 3.0m*(v(u_ae) > 127.5 ? v(u_ae) - 256 : v(u_ae)) + 1.03m ? 1.8 : 0'
bbe qb_e 0 v = 'v(ye) > 3.2m*(v(u_be) > 127.5 ? v(u_be) - 256 : v(u_be)) - 0.5m ? 1.8 : 0'
bao qa_o 0 v = 'v(yo) > 2.9m*(v(u_ao) > 127.5 ? v(u_ao) - 256 : v(u_ao)) + 0.3m ? 1.8 : 0'
bbo qb_o 0 v = 'v(yo) > 3.1m*(v(u_bo) > 127.5 ? v(u_bo) - 256 : v(u_bo)) - 1.2m ? 1.8 : 0'
be e 0 v = 'v(ye) > 7.0m*(v(u_e) > 127.5 ? v(u_e) - 256 : v(u_e)) + 2.07m ? 1.8 : 0'
rl1 qa_e 0 1k
rl2 qb_e 0 1k
rl3 qa_o 0 1k
rl4 qb_o 0 1k
rl5 e 0 1k
.control
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc)
let of_dec = 0*vector(5)
let of_thr = 0*vector(5)
let of_unres = 0
let of_ntran = 0
let of_ye = 0
let of_yo = 0
let of_odd = 1
let of_e = vector(5) eq 4
let of_sgn = 1 - 2*((vector(5) eq 1) + (vector(5) eq 3))
let of_sched_e = vector(3)
let of_sched_e[0] = 0
let of_sched_e[1] = 1
let of_sched_e[2] = 4
let of_sched_o = vector(3)
let of_sched_o[0] = 2
let of_sched_o[1] = 3
let of_sched_o[2] = -1
let of_n = 4 - 2*of_e
let of_base = of_sgn*of_n
let of_need = 1 + 0*vector(5)
let of_ctr = vector(5)
let of_half = vector(5)
let of_nstep = vector(5)
let of_ctr[0] = 0.012
let of_ctr[1] = -0.012
let of_ctr[2] = 0.012
let of_ctr[3] = -0.039
let of_ctr[4] = 0.016
let of_half[0] = 0.016
let of_half[1] = 0.016
let of_half[2] = 0.016
let of_half[3] = 0.001
let of_half[4] = 0.032
let of_nstep[0] = 8
let of_nstep[1] = 8
let of_nstep[2] = 8
let of_nstep[3] = 4
let of_nstep[4] = 9
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "thr_$&k = $&t"
  let k = k + 1
end
echo "nthr = $&of_ntran"
let of_ntran = 0
.endc
.end
