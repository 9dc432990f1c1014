* offset_thr_ranges: benches/offset_thresholds.inc on five ideal slicers of known thresholds at
* the bench's top point (A and E at +n, B at -n), each with its own range. Slicer k decides 1 when
* its phase's y is above T_k(c): A_E 3.0 mV c + 1.03 mV, B_E 3.2 mV c - 0.5 mV, A_O 2.9 mV c +
* 0.3 mV, B_O 3.1 mV c - 1.2 mV, E 7.0 mV c + 2.07 mV; n = 4, n_E = 2: A_E(4) = 13.03,
* B_E(-4) = -13.3, A_O(4) = 11.9, B_O(-4) = -13.6, E(2) = 16.07 mV.
* wide: every range on one lattice of 0.125 mV bins: +-16 mV (+-32 mV E) around +-12 mV in 8 (9)
*   decisions; rounds 8, 8, 9: 25 transients.
* narrow: ranges on the same lattice, 2^k bins in k decisions: A_E 12.5..14.5 (4), A_O 10..14 (5):
*   5 transients; B_E -13..-11 (4) misses -13.3: run again alone over -16..-8 (6), B_O carried
*   along at its result; B_O -18..-10 (6): 6 + 6 transients; E 15.5..16.5 (3): 3; 20 in all.
*   Every threshold the same bin's middle as the wide search's (equal values).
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
let of_ctr = of_sgn*0.012
let of_half = 0.016 + 0.016*of_e
let of_nstep = 8 + of_e
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "wide_$&k = $&t"
  let k = k + 1
end
echo "nwide = $&of_ntran"
let of_ntran = 0
let of_thr = 0*vector(5)
let of_ctr = vector(5)
let of_half = vector(5)
let of_nstep = vector(5)
let of_ctr[0] = 0.0135
let of_ctr[1] = -0.012
let of_ctr[2] = 0.012
let of_ctr[3] = -0.014
let of_ctr[4] = 0.016
let of_half[0] = 0.001
let of_half[1] = 0.001
let of_half[2] = 0.002
let of_half[3] = 0.004
let of_half[4] = 0.0005
let of_nstep[0] = 4
let of_nstep[1] = 4
let of_nstep[2] = 5
let of_nstep[3] = 6
let of_nstep[4] = 3
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "narrow_$&k = $&t"
  let k = k + 1
end
echo "nnarrow = $&of_ntran"
let of_ntran = 0
.endc
.end
