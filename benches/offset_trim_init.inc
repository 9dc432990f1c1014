* offset_trim_init: state of the logic's trim search (rtl/offset_cal.sv) for tr_ns slicers
* searched side by side, each on its own DAC. Included inside a .control block, in the const
* plot; the caller sets tr_ns (slicers) and tr_half (N/2 of a count of N decisions) first, then
* repeats: apply tr_c, count each slicer's ones into tr_ones, include offset_trim_step.inc,
* until tr_all = 1. The search of each slicer: seven halvings from code 0 (64 .. 1), the last
* +-1 step, then the end test: the counts at the final code and at its neighbour must lie on
* opposite sides of N/2; while they do not, the search walks one code further the way the
* counts point, and fails only at -128 or +127 with a one-sided count (tr_fail = 1, the trim is
* that end). Of the bracketing pair it keeps the code whose count is nearer N/2, the later code
* on a tie (the logic's dev <= prev_dev). This is the logic's rule as it behaves without noise:
* each count here is one decision of a slicer with no noise source, so the two bracketing counts
* are always 0 and N, a tie, and the search keeps the later code, as the logic does where its
* noise can't tell the two codes apart (where it can, the logic keeps the nearer code: bench
* logic, case trim_nearer). Besides the trim, each bracketed search leaves tr_ta (its
* count at the trim was above N/2: the threshold lies below y there) and tr_nb (the other code of
* the bracketing pair: the threshold crosses y between tr_trim and tr_nb).
if tr_ns lt 1
  echo "error: offset_trim_init: tr_ns must be at least 1"
  quit 1
end
if tr_half le 0
  echo "error: offset_trim_init: tr_half (N/2) must be positive"
  quit 1
end
let tr_c = 0*vector(tr_ns)
let tr_k = 0*vector(tr_ns)
let tr_pc = 0*vector(tr_ns)
let tr_pa = 0*vector(tr_ns)
let tr_pd = 0*vector(tr_ns)
let tr_done = 0*vector(tr_ns)
let tr_fail = 0*vector(tr_ns)
let tr_trim = 0*vector(tr_ns)
let tr_ta = 0*vector(tr_ns)
let tr_nb = 0*vector(tr_ns)
let tr_ones = -1 + 0*vector(tr_ns)
let tr_all = 0
let tr_steps = 0
