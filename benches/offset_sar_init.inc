* offset_sar_init: successive approximation of thresholds, sar_ns of them side by side. Included
* inside a .control block, in the const plot; the caller sets sar_lo and sar_hi (the range of
* each, V) and sar_nstep (the decisions of each search: one number for all, or one a search;
* 0 for a search that is only carried along, its input held at its range's middle), then repeats:
* apply sar_y, put each slicer's decision into sar_dec (1 when it decided that its input was above
* its threshold), include offset_sar_step.inc, until sar_i = sar_n (the largest sar_nstep). Each
* decision of a search halves its interval (above: the threshold is below sar_y, which becomes the
* top); a search whose own decisions are done holds its input at its final interval's middle and
* ignores its later decisions. The threshold, sar_thr, is the final interval's middle, within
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
let sar_ns = length(sar_lo)
if (length(sar_nstep) ne 1) and (length(sar_nstep) ne sar_ns)
  echo "error: offset_sar_init: sar_nstep must be one number or one a search"
  quit 1
end
let sar_nsv = sar_nstep + 0*vector(sar_ns)
if (vecmin(sar_nsv) lt 0) or (vecmax(sar_nsv) lt 1) or (vecmax(abs(sar_nsv - floor(sar_nsv))) gt 0)
  echo "error: offset_sar_init: sar_nstep must be whole, none below 0 and one at least 1"
  quit 1
end
let sar_n = vecmax(sar_nsv)
let sar_lo0 = sar_lo
let sar_hi0 = sar_hi
let sar_y = (sar_lo + sar_hi)/2
let sar_dec = -1 + 0*vector(sar_ns)
let sar_thr = 0*vector(sar_ns)
let sar_out = 0*vector(sar_ns)
let sar_i = 0
