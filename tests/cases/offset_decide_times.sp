* offset_decide_times: benches/offset_decide.inc's decision times on the ideal slicers of
* offset_ideal_slicers.inc, codes 0: thresholds A_E 1.0, B_E -0.5, A_O 0.3, B_O -1.2 mV, E 2.0 mV
* (tm = 0: E's outputs never part). Even y 2.0 mV, odd y -0.7 mV: |y - T| of 1.0, 2.5, 1.0 and
* 0.5 mV give te + 29 ps ln(0.1 V/|y - T|): A_E 233.550 ps, B_E 206.978 ps (from 0.1 ns),
* A_O 1233.550 ps, B_O 1253.652 ps (from 1.1 ns), E -1. Then the even phase alone (of_odd = 0):
* the odd pair's times are -1, as they are in a call with of_timed = 0 (every time -1).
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
.include offset_ideal_slicers.inc
xspe ye u_ae u_be qa_e qb_e ofi_pair ga=3.0m ca=1.0m gb=3.2m cb=-0.5m te=1e-10
xspo yo u_ao u_bo qa_o qb_o ofi_pair ga=2.9m ca=0.3m gb=3.1m cb=-1.2m te=1.1e-9
xse ye u_e e ofi_err g=7.0m c=2.0m te=1e-10 tm=0
.control
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
let of_dec = 0*vector(5)
let of_td = -1 + 0*vector(5)
let of_timed = 1
let of_unres = 0
let of_ntran = 0
let of_codes = 0*vector(5)
let of_ye = 0.002
let of_yo = -0.0007
let of_odd = 1
.include benches/offset_decide.inc
let k = 0
while k lt 5
  let t = 1e12*of_td[k]
  let d = of_dec[k]
  echo "td_$&k = $&t"
  echo "dec_$&k = $&d"
  let k = k + 1
end
let of_odd = 0
.include benches/offset_decide.inc
let k = 0
while k lt 5
  let t = 1e12*of_td[k]
  echo "tdeven_$&k = $&t"
  let k = k + 1
end
let of_odd = 1
let of_timed = 0
.include benches/offset_decide.inc
let k = 0
while k lt 5
  let t = 1e12*of_td[k]
  echo "tdoff_$&k = $&t"
  let k = k + 1
end
.endc
.end
