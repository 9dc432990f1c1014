* offset_thr_sides: benches/offset_thresholds.inc (with offset_decide.inc and offset_codes.inc) on
* five ideal slicers of known thresholds (tests/cases/offset_ideal_slicers.inc, decision times by
* the law with tau 29 ps), at the bench's top point: A and E at +n, B at -n (the lane's data codes
* trim +- code(h1)). Slicer k decides 1 when its phase's y is above T_k(c) (its code c, read back
* from the code-bit sources): A_E 3.0 mV c + 1.0 mV, B_E 3.2 mV c - 0.5 mV, A_O 2.9 mV c +
* 0.3 mV, B_O 3.1 mV c - 1.2 mV, E 7.0 mV c + 2.0 mV. Codes n = 4, n_E = 2: known thresholds
* A_E(4) = 13.0, B_E(-4) = -13.3, A_O(4) = 11.9, B_O(-4) = -13.6, E(2) = 16.0 mV (B at +4 would
* read 12.3 and 11.2). Ranges +-12 mV (+-24 mV E) around +-12 mV in 8 (9) decisions' bins of
* 0.09375 mV: each threshold within half a bin, 0.0469 mV (a successive approximation took 25
* transients here). A second call with B not needed must leave B's values as they were (-99).
vdd_slc vdd_slc 0 1.8
vdd_dac vdd_dac 0 1.8
* the code-bit sources of benches/offset_codes.inc; u: the code read back from its bits
vcae0 cae0 0 0
vcae1 cae1 0 0
vcae2 cae2 0 0
vcae3 cae3 0 0
vcae4 cae4 0 0
vcae5 cae5 0 0
vcae6 cae6 0 0
vcae7 cae7 0 0
bu_ae u_ae 0 v = '1*v(cae0)/1.8 + 2*v(cae1)/1.8 + 4*v(cae2)/1.8 + 8*v(cae3)/1.8 + 16*v(cae4)/1.8 + 32*v(cae5)/1.8 + 64*v(cae6)/1.8 + 128*v(cae7)/1.8'
ru_ae u_ae 0 1k
vcbe0 cbe0 0 0
vcbe1 cbe1 0 0
vcbe2 cbe2 0 0
vcbe3 cbe3 0 0
vcbe4 cbe4 0 0
vcbe5 cbe5 0 0
vcbe6 cbe6 0 0
vcbe7 cbe7 0 0
bu_be u_be 0 v = '1*v(cbe0)/1.8 + 2*v(cbe1)/1.8 + 4*v(cbe2)/1.8 + 8*v(cbe3)/1.8 + 16*v(cbe4)/1.8 + 32*v(cbe5)/1.8 + 64*v(cbe6)/1.8 + 128*v(cbe7)/1.8'
ru_be u_be 0 1k
vcao0 cao0 0 0
vcao1 cao1 0 0
vcao2 cao2 0 0
vcao3 cao3 0 0
vcao4 cao4 0 0
vcao5 cao5 0 0
vcao6 cao6 0 0
vcao7 cao7 0 0
bu_ao u_ao 0 v = '1*v(cao0)/1.8 + 2*v(cao1)/1.8 + 4*v(cao2)/1.8 + 8*v(cao3)/1.8 + 16*v(cao4)/1.8 + 32*v(cao5)/1.8 + 64*v(cao6)/1.8 + 128*v(cao7)/1.8'
ru_ao u_ao 0 1k
vcbo0 cbo0 0 0
vcbo1 cbo1 0 0
vcbo2 cbo2 0 0
vcbo3 cbo3 0 0
vcbo4 cbo4 0 0
vcbo5 cbo5 0 0
vcbo6 cbo6 0 0
vcbo7 cbo7 0 0
bu_bo u_bo 0 v = '1*v(cbo0)/1.8 + 2*v(cbo1)/1.8 + 4*v(cbo2)/1.8 + 8*v(cbo3)/1.8 + 16*v(cbo4)/1.8 + 32*v(cbo5)/1.8 + 64*v(cbo6)/1.8 + 128*v(cbo7)/1.8'
ru_bo u_bo 0 1k
vce0 ce0 0 0
vce1 ce1 0 0
vce2 ce2 0 0
vce3 ce3 0 0
vce4 ce4 0 0
vce5 ce5 0 0
vce6 ce6 0 0
vce7 ce7 0 0
bu_e u_e 0 v = '1*v(ce0)/1.8 + 2*v(ce1)/1.8 + 4*v(ce2)/1.8 + 8*v(ce3)/1.8 + 16*v(ce4)/1.8 + 32*v(ce5)/1.8 + 64*v(ce6)/1.8 + 128*v(ce7)/1.8'
ru_e u_e 0 1k
vye ye 0 0
vyo yo 0 0
.param ofi_tau=29e-12 ofi_tm=1
.include offset_ideal_slicers.inc
xspe ye u_ae u_be qa_e qb_e ofi_pair ga=3.0m ca=1.0m gb=3.2m cb=-0.5m te=1e-10 tau={ofi_tau} tm={ofi_tm}
xspo yo u_ao u_bo qa_o qb_o ofi_pair ga=2.9m ca=0.3m gb=3.1m cb=-1.2m te=1.1e-9 tau={ofi_tau} tm={ofi_tm}
xse ye u_e e ofi_err g=7.0m c=2.0m te=1e-10 tau={ofi_tau} tm={ofi_tm}
.control
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
let of_td = -1 + 0*vector(5)
let of_timed = 0
let of_nonmono = 0
let of_dec = 0*vector(5)
let of_thr = 0*vector(5)
let of_unres = 0
let of_ntran = 0
let of_ye = 0
let of_yo = 0
let of_odd = 1
let of_e = vector(5) eq 4
let of_sgn = 1 - 2*((vector(5) eq 1) + (vector(5) eq 3))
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
