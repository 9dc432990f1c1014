* offset_thr_sides: benches/offset_thresholds.inc (with offset_decide.inc and offset_codes.inc) on
* five ideal slicers of known thresholds, at the bench's top point: A and E at +n, B at -n
* (the lane's data codes trim +- code(h1)). Slicer k decides 1 when its phase's y is above
* T_k(c) (its code c, from the code source's 8-bit pattern u): A_E 3.0 mV c + 1.0 mV, B_E 3.2 mV c - 0.5 mV, A_O 2.9 mV c + 0.3 mV,
* B_O 3.1 mV c - 1.2 mV, E 7.0 mV c + 2.0 mV. Codes n = 4, n_E = 2: known thresholds
* A_E(4) = 13.0, B_E(-4) = -13.3, A_O(4) = 11.9, B_O(-4) = -13.6, E(2) = 16.0 mV (B at +4 would
* read 12.3 and 11.2). Searched over +-12 mV (+-24 mV E) around +-12 mV in 8 (9) decisions:
* within 0.0469 mV. Rounds: A_E with A_O, B_E with B_O (8 transients each), E alone (9): 25.
* A second call with B not needed must leave B's values as they were (-99).
vdd_slc vdd_slc 0 1.8
vye ye 0 0
vyo yo 0 0
vu_ae u_ae 0 0
vu_be u_be 0 0
vu_ao u_ao 0 0
vu_bo u_bo 0 0
vu_e u_e 0 0
bae qa_e 0 v = 'v(ye) > 3.0m*(v(u_ae) > 127.5 ? v(u_ae) - 256 : v(u_ae)) + 1.0m ? 1.8 : 0'
bbe qb_e 0 v = 'v(ye) > 3.2m*(v(u_be) > 127.5 ? v(u_be) - 256 : v(u_be)) - 0.5m ? 1.8 : 0'
bao qa_o 0 v = 'v(yo) > 2.9m*(v(u_ao) > 127.5 ? v(u_ao) - 256 : v(u_ao)) + 0.3m ? 1.8 : 0'
bbo qb_o 0 v = 'v(yo) > 3.1m*(v(u_bo) > 127.5 ? v(u_bo) - 256 : v(u_bo)) - 1.2m ? 1.8 : 0'
be e 0 v = 'v(ye) > 7.0m*(v(u_e) > 127.5 ? v(u_e) - 256 : v(u_e)) + 2.0m ? 1.8 : 0'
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
let of_half = 0.012 + 0.012*of_e
let of_nstep = 8 + of_e
let of_n = 4 - 2*of_e
let of_base = of_sgn*of_n
let of_ctr = of_sgn*0.012
let of_need = 1 + 0*vector(5)
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "thr_$&k = $&t"
  let k = k + 1
end
echo "ntran = $&of_ntran"
* B not needed: its values stay
let of_thr = -0.099 + 0*vector(5)
let of_need = 1 - (of_sgn lt 0)
let of_ntran = 0
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "thr2_$&k = $&t"
  let k = k + 1
end
echo "ntran2 = $&of_ntran"
.endc
.end
