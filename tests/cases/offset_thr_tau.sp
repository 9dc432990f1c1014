* offset_thr_tau: benches/offset_thresholds.inc on the ideal slicers of offset_thr_ranges.sp (A_E
* 13.03, B_E -13.3, A_O 11.9, B_O -13.6, E 16.07 mV at the top point) whose decision times follow
* another tau than the search assumes (29 ps): 10 ps, then 90 ps, then none at all (tm = 0, every
* time -1). The decision time only orders the probes: every run must find the bins of the wide
* search, 13.0625, -13.3125, 11.9375, -13.5625, 16.0625 mV, in at most the successive
* approximation's 25 transients.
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
xspe ye u_ae u_be qa_e qb_e ofi_pair ga=3.0m ca=1.03m gb=3.2m cb=-0.5m te=1e-10 tau={ofi_tau} tm={ofi_tm}
xspo yo u_ao u_bo qa_o qb_o ofi_pair ga=2.9m ca=0.3m gb=3.1m cb=-1.2m te=1.1e-9 tau={ofi_tau} tm={ofi_tm}
xse ye u_e e ofi_err g=7.0m c=2.07m te=1e-10 tau={ofi_tau} tm={ofi_tm}
.control
alterparam ofi_tau=10e-12
reset
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
let of_dec = 0*vector(5)
let of_thr = 0*vector(5)
let of_td = -1 + 0*vector(5)
let of_timed = 0
let of_nonmono = 0
let of_unres = 0
let of_ntran = 0
let of_ye = 0
let of_yo = 0
let of_odd = 1
let of_e = vector(5) eq 4
let of_sgn = 1 - 2*((vector(5) eq 1) + (vector(5) eq 3))
let of_n = 4 - 2*of_e
let of_base = of_sgn*of_n
let of_need = 1 + 0*vector(5)
let of_ctr = of_sgn*0.012
let of_half = 0.016 + 0.016*of_e
let of_nstep = 8 + of_e
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "tau10_$&k = $&t"
  let k = k + 1
end
echo "ntau10 = $&of_ntran"
alterparam ofi_tau=90e-12
reset
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
let of_dec = 0*vector(5)
let of_thr = 0*vector(5)
let of_td = -1 + 0*vector(5)
let of_timed = 0
let of_nonmono = 0
let of_unres = 0
let of_ntran = 0
let of_ye = 0
let of_yo = 0
let of_odd = 1
let of_e = vector(5) eq 4
let of_sgn = 1 - 2*((vector(5) eq 1) + (vector(5) eq 3))
let of_n = 4 - 2*of_e
let of_base = of_sgn*of_n
let of_need = 1 + 0*vector(5)
let of_ctr = of_sgn*0.012
let of_half = 0.016 + 0.016*of_e
let of_nstep = 8 + of_e
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "tau90_$&k = $&t"
  let k = k + 1
end
echo "ntau90 = $&of_ntran"
alterparam ofi_tm=0
reset
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
let of_dec = 0*vector(5)
let of_thr = 0*vector(5)
let of_td = -1 + 0*vector(5)
let of_timed = 0
let of_nonmono = 0
let of_unres = 0
let of_ntran = 0
let of_ye = 0
let of_yo = 0
let of_odd = 1
let of_e = vector(5) eq 4
let of_sgn = 1 - 2*((vector(5) eq 1) + (vector(5) eq 3))
let of_n = 4 - 2*of_e
let of_base = of_sgn*of_n
let of_need = 1 + 0*vector(5)
let of_ctr = of_sgn*0.012
let of_half = 0.016 + 0.016*of_e
let of_nstep = 8 + of_e
.include benches/offset_thresholds.inc
let k = 0
while k lt 5
  let t = 1000*of_thr[k]
  echo "none_$&k = $&t"
  let k = k + 1
end
echo "nnone = $&of_ntran"
.endc
.end
