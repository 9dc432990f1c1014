* offset_decide: one decision of each of the five slicers at codes of_codes, the even phase's
* (A_E B_E E) at the input differential of_ye and the odd phase's (A_O B_O) at of_yo (V):
* a transient from a fresh operating point (the DACs settle in the .op, so no settling time is
* simulated), read at its end from each q (1 above vdd/2: the slicer decided that y is above its
* threshold). Out: of_dec (0/1 each) and, where of_timed = 1, of_td (each slicer's decision time,
* s); of_unres counts the q that were still between 10 and 90 %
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
* the decision times (offset_thresholds.inc): where of_timed = 1, each followed slicer's time from
* t = 0 at which its StrongARM's outputs first stand 0.9 V apart in its phase's evaluation before
* its clock falls (even 0.10..0.60 ns, odd 1.10..1.60 ns), interpolated between the two time
* points about it: the points of the phase below 0.9 V are counted, and the one after them must
* be the first above (else no time); -1 where there is none, and for every slicer in a call with
* of_timed = 0
let const.of_td[0] = -1
let const.of_td[1] = -1
let const.of_td[2] = -1
let const.of_td[3] = -1
let const.of_td[4] = -1
if const.of_timed eq 1
  let of_npt = length(time)
  let of_dv = abs(v(xspe.oap) - v(xspe.oan))
  let of_nb = mean((of_dv lt 0.9)*(time ge 1e-10)*(time le 6e-10))*of_npt
  let of_i0 = mean(time lt 1e-10)*of_npt
  let of_ix = floor(of_i0 + of_nb + 0.5)
  let of_ta = -1
  if (of_ix gt of_i0 + 0.5) and (of_ix lt of_npt - 0.5)
    let of_iy = of_ix - 1
    if (time[of_ix] le 6e-10) and (of_dv[of_ix] ge 0.9) and (of_dv[of_iy] lt 0.9)
      let of_ta = time[of_iy] + (0.9 - of_dv[of_iy])*(time[of_ix] - time[of_iy])/(of_dv[of_ix] - of_dv[of_iy])
    end
  end
  let const.of_td[0] = of_ta
  let of_dv = abs(v(xspe.obp) - v(xspe.obn))
  let of_nb = mean((of_dv lt 0.9)*(time ge 1e-10)*(time le 6e-10))*of_npt
  let of_i0 = mean(time lt 1e-10)*of_npt
  let of_ix = floor(of_i0 + of_nb + 0.5)
  let of_ta = -1
  if (of_ix gt of_i0 + 0.5) and (of_ix lt of_npt - 0.5)
    let of_iy = of_ix - 1
    if (time[of_ix] le 6e-10) and (of_dv[of_ix] ge 0.9) and (of_dv[of_iy] lt 0.9)
      let of_ta = time[of_iy] + (0.9 - of_dv[of_iy])*(time[of_ix] - time[of_iy])/(of_dv[of_ix] - of_dv[of_iy])
    end
  end
  let const.of_td[1] = of_ta
  let of_dv = abs(v(xse.op) - v(xse.on))
  let of_nb = mean((of_dv lt 0.9)*(time ge 1e-10)*(time le 6e-10))*of_npt
  let of_i0 = mean(time lt 1e-10)*of_npt
  let of_ix = floor(of_i0 + of_nb + 0.5)
  let of_ta = -1
  if (of_ix gt of_i0 + 0.5) and (of_ix lt of_npt - 0.5)
    let of_iy = of_ix - 1
    if (time[of_ix] le 6e-10) and (of_dv[of_ix] ge 0.9) and (of_dv[of_iy] lt 0.9)
      let of_ta = time[of_iy] + (0.9 - of_dv[of_iy])*(time[of_ix] - time[of_iy])/(of_dv[of_ix] - of_dv[of_iy])
    end
  end
  let const.of_td[4] = of_ta
  if const.of_odd eq 1
    let of_dv = abs(v(xspo.oap) - v(xspo.oan))
    let of_nb = mean((of_dv lt 0.9)*(time ge 1.1e-9)*(time le 1.6e-9))*of_npt
    let of_i0 = mean(time lt 1.1e-9)*of_npt
    let of_ix = floor(of_i0 + of_nb + 0.5)
    let of_ta = -1
    if (of_ix gt of_i0 + 0.5) and (of_ix lt of_npt - 0.5)
      let of_iy = of_ix - 1
      if (time[of_ix] le 1.6e-9) and (of_dv[of_ix] ge 0.9) and (of_dv[of_iy] lt 0.9)
        let of_ta = time[of_iy] + (0.9 - of_dv[of_iy])*(time[of_ix] - time[of_iy])/(of_dv[of_ix] - of_dv[of_iy])
      end
    end
    let const.of_td[2] = of_ta
    let of_dv = abs(v(xspo.obp) - v(xspo.obn))
    let of_nb = mean((of_dv lt 0.9)*(time ge 1.1e-9)*(time le 1.6e-9))*of_npt
    let of_i0 = mean(time lt 1.1e-9)*of_npt
    let of_ix = floor(of_i0 + of_nb + 0.5)
    let of_ta = -1
    if (of_ix gt of_i0 + 0.5) and (of_ix lt of_npt - 0.5)
      let of_iy = of_ix - 1
      if (time[of_ix] le 1.6e-9) and (of_dv[of_ix] ge 0.9) and (of_dv[of_iy] lt 0.9)
        let of_ta = time[of_iy] + (0.9 - of_dv[of_iy])*(time[of_ix] - time[of_iy])/(of_dv[of_ix] - of_dv[of_iy])
      end
    end
    let const.of_td[3] = of_ta
  end
end
let const.of_ntran = const.of_ntran + 1
setplot const
destroy all
