* offset_thresholds: the thresholds of the slicers with of_need = 1, all five slicers at codes
* of_base: the input differential at which each flips, by successive approximation
* (offset_sar_*.inc) over of_ctr +- of_half (V) in of_nstep decisions (each a vector of five). y is shared as in the lane,
* so one slicer of each phase is followed at a time: the even phase's (A_E, B_E, E) at the first
* decision of a transient, the odd phase's (A_O, B_O) at the second, on its own y (rounds: A_E
* with A_O, B_E with B_O, E alone); the other slicers decide too, with their kickback on y.
* A search that ends at an edge of its range is run again over four times the range with two
* decisions more; if it ends at an edge again, the run stops. Out: of_thr (V).
let of_codes = of_base
let of_r = 0
while of_r lt 3
  let of_ev = of_sched_e[of_r]
  let of_od = of_sched_o[of_r]
  let of_nev = of_need[of_ev]
  let of_nod = 0
  if of_od ge 0
    let of_nod = of_need[of_od]
  end
  let of_widen = 1
  let of_try = 0
  while (of_try lt 2) and ((of_nev + of_nod) gt 0)
    let sar_lo = vector(2)
    let sar_hi = vector(2)
    let sar_lo[0] = of_ctr[of_ev] - of_widen*of_half[of_ev]
    let sar_hi[0] = of_ctr[of_ev] + of_widen*of_half[of_ev]
    if of_od ge 0
      let sar_lo[1] = of_ctr[of_od] - of_widen*of_half[of_od]
      let sar_hi[1] = of_ctr[of_od] + of_widen*of_half[of_od]
    else
      * no odd slicer to follow: the transients stop after the even phase (of_odd = 0)
      let sar_lo[1] = -0.008
      let sar_hi[1] = 0.008
    end
    * the round's decisions: the larger of its followed slicers' of_nstep
    let of_ns = 0
    if of_nev
      let of_ns = of_nstep[of_ev]
    end
    if of_nod
      if of_nstep[of_od] gt of_ns
        let of_ns = of_nstep[of_od]
      end
    end
    let sar_nstep = of_ns + 2*of_try
    let of_odd = of_nod
    .include benches/offset_sar_init.inc
    while sar_i lt sar_nstep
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
    let of_redo = 0
    if of_nev and sar_out[0]
      let of_redo = 1
    end
    if of_nod and sar_out[1]
      let of_redo = 1
    end
    if of_redo
      let of_try = of_try + 1
      let of_widen = 4
      echo "note: a threshold search of round $&of_r ended at an edge of its range: run again over 4 times the range"
    else
      let of_try = 2
      if of_nev
        let of_thr[of_ev] = sar_thr[0]
      end
      if of_nod
        let of_thr[of_od] = sar_thr[1]
      end
      let of_nev = 0
      let of_nod = 0
    end
  end
  if (of_nev + of_nod) gt 0
    echo "error: offset_thresholds: a threshold lies outside four times its search range (round $&of_r)"
    quit 1
  end
  let of_r = of_r + 1
end
