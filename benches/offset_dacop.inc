* offset_dacop: the five DACs' differential outputs at codes of_codes, from an operating point
* (clocks low: the slicers in precharge), into of_vd (mV); of_mc is the mismatch switch in force
.include benches/offset_codes.inc
op
let const.of_vd[0] = 1000*(v(tap_e) - v(tan_e))
let const.of_vd[1] = 1000*(v(tbp_e) - v(tbn_e))
let const.of_vd[2] = 1000*(v(tap_o) - v(tan_o))
let const.of_vd[3] = 1000*(v(tbp_o) - v(tbn_o))
let const.of_vd[4] = 1000*(v(tp_e) - v(tn_e))
let const.of_mc = v(mcsw)
setplot const
destroy all
