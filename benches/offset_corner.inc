* offset_corner: the run's corner as benches/offset_nominal.inc knows it, by its supply and
* temperature: of_run_vdd (V), the value of the supply source vdd_slc ({vdd}), and of_run_temp
* (C), the temperature of the bench's resistor rmc, which is the circuit's once an analysis has
* run (include it after an operating point). The nominal pass's values are then cleared to
* unread (codes 0, values 1e30, the pass's unresolved decisions -1) and of_nom_found to 0, so
* that benches/offset_nominal_check.inc can tell a block that was read whole from one that was not.
let of_run_vdd = @vdd_slc[dc]
let of_run_temp = @rmc[temp]
if of_run_temp lt -273
  echo "error: offset_corner: no analysis has run, so the circuit's temperature is not set"
  quit 1
end
let of_nom_found = 0
let of_n = 0*vector(5)
let of_tn0 = 1e30 + 0*vector(5)
let of_tnt = 1e30 + 0*vector(5)
let of_gn = 1e30 + 0*vector(5)
let of_vd_nom = 1e30 + 0*vector(5)
let of_pn0 = 1e30 + 0*vector(5)
let of_pnt = 1e30 + 0*vector(5)
let of_nom_unres = -1
