* offset_nominal_check: after benches/offset_nominal.inc (and benches/offset_corner.inc before
* it), the nominal pass of the run's corner must have been read whole: one block exactly matched
* the run's supply and temperature, every code n is a code of 1..127, every value was set (the
* pass's count of unresolved decisions a whole number of 0 or more), each nominal gain is
* positive, and each threshold rises from T_nom(0) to the top point on the side the lane uses
* the slicer (A and E at +n: above; B at -n: below). Else the run stops, naming the target that
* writes the file.
if of_nom_found eq 0
  echo "error: offset: benches/offset_nominal.inc holds no nominal pass for this run's corner ($&of_run_vdd V, $&of_run_temp C): run make offset-nominal"
  quit 1
end
if of_nom_found gt 1
  echo "error: offset: benches/offset_nominal.inc holds $&of_nom_found blocks for this run's corner ($&of_run_vdd V, $&of_run_temp C): run make offset-nominal"
  quit 1
end
let of_nom_bad = (vecmin(of_n) lt 1) or (vecmax(of_n) gt 127) or (vecmax(abs(of_n - floor(of_n))) gt 0)
let of_nom_bad = of_nom_bad or (vecmax(abs(of_tn0)) ge 1e29) or (vecmax(abs(of_tnt)) ge 1e29)
let of_nom_bad = of_nom_bad or (vecmax(abs(of_gn)) ge 1e29) or (vecmax(abs(of_vd_nom)) ge 1e29)
let of_nom_bad = of_nom_bad or (vecmax(abs(of_pn0)) ge 1e29) or (vecmax(abs(of_pnt)) ge 1e29)
let of_nom_bad = of_nom_bad or (vecmin(of_gn) le 0) or (vecmin(of_sgn*(of_tnt - of_tn0)) le 0)
let of_nom_bad = of_nom_bad or (of_nom_unres lt 0) or (of_nom_unres ne floor(of_nom_unres))
if of_nom_bad
  echo "error: offset: the nominal pass of corner $of_nom_corner in benches/offset_nominal.inc is incomplete or garbled: run make offset-nominal"
  quit 1
end
