* offset_decide: one decision of each of the five slicers at codes of_codes, the even phase's
* (A_E B_E E) at the input differential of_ye and the odd phase's (A_O B_O) at of_yo (V):
* a transient from a fresh operating point (the DACs settle in the .op, so no settling time is
* simulated), read at its end from each q (1 above vdd/2: the slicer decided that y is above its
* threshold). Out: of_dec (0/1 each); of_unres counts the q that were still between 10 and 90 %
* of vdd at the read (a decision closer to its threshold than the search resolves).
.include benches/offset_codes.inc
alter vye dc = $&of_ye
alter vyo dc = $&of_yo
* of_odd = 0: no odd slicer is followed; the transient ends after the even phase's decision
* (0.77 ns after ck_e's edge; the odd pair's q are then not decisions)
if of_odd eq 0
  tran 50p 0.9n
else
  tran 50p 1.9n
end
let of_nt = length(time) - 1
let of_vh = v(vdd_slc)[of_nt]/2
let const.of_dec[0] = v(qa_e)[of_nt] gt of_vh
let const.of_dec[1] = v(qb_e)[of_nt] gt of_vh
let const.of_dec[2] = v(qa_o)[of_nt] gt of_vh
let const.of_dec[3] = v(qb_o)[of_nt] gt of_vh
let const.of_dec[4] = v(e)[of_nt] gt of_vh
let of_mid = (abs(v(qa_e)[of_nt] - of_vh) lt 0.8*of_vh) + (abs(v(qb_e)[of_nt] - of_vh) lt 0.8*of_vh)
let of_mid = of_mid + const.of_odd*((abs(v(qa_o)[of_nt] - of_vh) lt 0.8*of_vh) + (abs(v(qb_o)[of_nt] - of_vh) lt 0.8*of_vh))
let of_mid = of_mid + (abs(v(e)[of_nt] - of_vh) lt 0.8*of_vh)
let const.of_unres = const.of_unres + of_mid
let const.of_ntran = const.of_ntran + 1
setplot const
destroy all
