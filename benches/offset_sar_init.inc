* offset_sar_init: successive approximation of thresholds, sar_ns of them side by side. Included
* inside a .control block, in the const plot; the caller sets sar_lo and sar_hi (the range of
* each, V) and sar_nstep, then repeats: apply sar_y, put each slicer's decision into sar_dec
* (1 when it decided that its input was above its threshold), include offset_sar_step.inc,
* until sar_i = sar_nstep. Each decision halves the interval (above: the threshold is below
* sar_y, which becomes the top). The threshold, sar_thr, is the final interval's middle, within
* (sar_hi - sar_lo)/2^(sar_nstep+1) of the transition; sar_out = 1 where a search never moved
* one end of its range (the threshold may lie outside it): the caller must not take that value.
if length(sar_lo) ne length(sar_hi)
  echo "error: offset_sar_init: sar_lo and sar_hi differ in length"
  quit 1
end
if vecmin(sar_hi - sar_lo) le 0
  echo "error: offset_sar_init: every range needs sar_hi above sar_lo"
  quit 1
end
if sar_nstep lt 1
  echo "error: offset_sar_init: sar_nstep must be at least 1"
  quit 1
end
let sar_ns = length(sar_lo)
let sar_lo0 = sar_lo
let sar_hi0 = sar_hi
let sar_y = (sar_lo + sar_hi)/2
let sar_dec = -1 + 0*vector(sar_ns)
let sar_thr = 0*vector(sar_ns)
let sar_out = 0*vector(sar_ns)
let sar_i = 0
