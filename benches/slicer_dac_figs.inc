* slicer_dac_figs.inc: the figures of bench slicer_dac from its vectors vd (differential
* output, V), cm (common mode, V) and idd (supply current, A), 256 entries each, codes -128..127
* in order. Included inside the bench's .control block (and by the tests' case decks).
* DNL: each adjacent-code step against the mean step over the full scale, the worst of the
* largest and the smallest step, in LSB (the mean step); a DAC bit of the wrong weight shows as a
* step far from 1 LSB at the codes where that bit sets or clears.
* a transfer of another length, a full scale that does not rise, or a figure that is not a
* number stops the run (non-zero exit): never a figure
let dac_n = length(vd)
if dac_n ne 256
  echo "error: slicer_dac_figs: vd holds $&dac_n codes, not 256"
  quit 1
end
if vd[255] le vd[0]
  echo "error: slicer_dac_figs: the full scale does not rise"
  quit 1
end
let st = vd[1,255] - vd[0,254]
let dac_step_mv = 1000*(vd[255]-vd[0])/255
let dac_step_min_mv = 1000*vecmin(st)
let dac_step_max_mv = 1000*vecmax(st)
let dac_dnl_hi = vecmax(st)/((vd[255]-vd[0])/255) - 1
let dac_dnl_lo = 1 - vecmin(st)/((vd[255]-vd[0])/255)
let dac_dnl_lsb = dac_dnl_hi
if dac_dnl_lo gt dac_dnl_hi
  let dac_dnl_lsb = dac_dnl_lo
end
let dac_ok = dac_dnl_lsb ge 0
if dac_ok eq 0
  echo "error: slicer_dac_figs: the DNL is not a number"
  quit 1
end
let dac_fs_lo_mv = 1000*vd[0]
let dac_fs_hi_mv = 1000*vd[255]
let dac_code0_mv = 1000*vd[128]
let dac_cm_min_v = vecmin(cm)
let dac_cm_max_v = vecmax(cm)
let dac_idd_max_ua = 1e6*vecmax(idd)
echo "dac_step_mv = $&dac_step_mv"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "dac_step_max_mv = $&dac_step_max_mv"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_fs_lo_mv = $&dac_fs_lo_mv"
echo "dac_fs_hi_mv = $&dac_fs_hi_mv"
echo "dac_code0_mv = $&dac_code0_mv"
echo "dac_cm_min_v = $&dac_cm_min_v"
echo "dac_cm_max_v = $&dac_cm_max_v"
echo "dac_idd_max_ua = $&dac_idd_max_ua"
