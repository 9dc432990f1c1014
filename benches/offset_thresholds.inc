* offset_thresholds: the thresholds of the slicers with of_need = 1, all five slicers at codes
* of_base: the input differential at which each flips, by successive approximation
* (offset_sar_*.inc) over of_ctr +- of_half (V) in of_nstep decisions (each a vector of five, so
* each slicer has its own range and decisions). y is shared as in the lane, so one slicer of each
* phase is followed at a time: the even phase's (A_E, B_E, E) at the first decision of a
* transient, the odd phase's (A_O, B_O) at the second, on its own y (rounds: A_E with A_O, B_E
* with B_O, E alone); the other slicers decide too, with their kickback on y. A round takes the
* larger of its two searches' decisions; the one with fewer holds its y at its result. A round
* that follows an odd slicer runs the whole 1.9 ns transient throughout, one with none stops
* after the even phase. A search that ends at an edge of its range is run again alone (the other
* slicer of its round carried along at its result) over four times the range with two decisions
* more, at most twice; if it ends at an edge again, the run stops. Ranges whose ends lie on one
* lattice of the bin (the range over 2^of_nstep) give the bin that holds the transition whatever
* the range, so a narrower range around a prediction finds the same threshold. Out: of_thr (V).
let of_codes = of_base
let of_r = 0
while of_r lt 3
  let of_ev = of_sched_e[of_r]
  let of_od = of_sched_o[of_r]
  * pending searches of the round: 1 while not found; widenings of each (times 4 a widening)
  let of_pend = vector(2)
  let of_pend[0] = of_need[of_ev]
  let of_pend[1] = 0
  if of_od ge 0
    let of_pend[1] = of_need[of_od]
  end
  let of_wk = 0*vector(2)
  let of_odd = of_pend[1]
  let of_rthr = 0*vector(2)
  let of_rthr[0] = of_ctr[of_ev]
  if of_od ge 0
    let of_rthr[1] = of_ctr[of_od]
  end
  while vecmax(of_pend) gt 0
    let sar_lo = vector(2)
    let sar_hi = vector(2)
    let sar_nstep = 0*vector(2)
    let of_h = of_half[of_ev]*4^of_wk[0]
    let sar_lo[0] = of_ctr[of_ev] - of_h
    let sar_hi[0] = of_ctr[of_ev] + of_h
    if of_pend[0]
      let sar_nstep[0] = of_nstep[of_ev] + 2*of_wk[0]
    else
      * found (or not needed): carried along at its result
      let sar_lo[0] = of_rthr[0] - of_h
      let sar_hi[0] = of_rthr[0] + of_h
    end
    if of_od ge 0
      let of_h = of_half[of_od]*4^of_wk[1]
      let sar_lo[1] = of_ctr[of_od] - of_h
      let sar_hi[1] = of_ctr[of_od] + of_h
      if of_pend[1]
        let sar_nstep[1] = of_nstep[of_od] + 2*of_wk[1]
      else
        let sar_lo[1] = of_rthr[1] - of_h
        let sar_hi[1] = of_rthr[1] + of_h
      end
    else
      * no odd slicer to follow: the transients stop after the even phase (of_odd = 0)
      let sar_lo[1] = -0.008
      let sar_hi[1] = 0.008
    end
    .include benches/offset_sar_init.inc
    while sar_i lt sar_n
      let of_ye = sar_y[0]
      let of_yo = sar_y[1]
      .include benches/offset_decide.inc
      let sar_dec[0] = of_dec[of_ev]
      if of_od ge 0
        let sar_dec[1] = of_dec[of_od]
      else
        let sar_dec[1] = of_dec[2]
      end
      .include benches/offset_sar_step.inc
    end
    let of_k = 0
    while of_k lt 2
      if of_pend[of_k]
        if sar_out[of_k]
          let of_wk[of_k] = of_wk[of_k] + 1
          echo "note: a threshold search of round $&of_r ended at an edge of its range: run again over 4 times the range"
          if of_wk[of_k] gt 2
            echo "error: offset_thresholds: a threshold lies outside 16 times its search range (round $&of_r)"
            quit 1
          end
        else
          let of_rthr[of_k] = sar_thr[of_k]
          let of_pend[of_k] = 0
          if of_k eq 0
            let of_thr[of_ev] = sar_thr[0]
          else
            let of_thr[of_od] = sar_thr[1]
          end
        end
      end
      let of_k = of_k + 1
    end
  end
  let of_r = of_r + 1
end
