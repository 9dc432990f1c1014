* offset_trim_step: one count of every slicer still searching (tr_ones at codes tr_c) acted on
* as rtl/offset_cal.sv's S_EVAL and S_DECIDE do (see offset_trim_init.inc). A count outside
* 0..2*tr_half, not whole, or one missing voids the run.
if length(tr_ones) ne tr_ns
  echo "error: offset_trim_step: tr_ones must hold one count a slicer"
  quit 1
end
let tr_i = 0
while tr_i lt tr_ns
  if tr_done[tr_i] eq 0
    let tr_o = tr_ones[tr_i]
    if (tr_o lt 0) or (tr_o gt 2*tr_half) or (tr_o ne floor(tr_o))
      echo "error: offset_trim_step: count $&tr_o of slicer $&tr_i is not a count of 0..2*tr_half"
      quit 1
    end
    let tr_a = tr_o gt tr_half
    let tr_d = abs(tr_o - tr_half)
    let tr_kk = tr_k[tr_i]
    let tr_cc = tr_c[tr_i]
    if tr_kk lt 7
      * halving k: step 64 >> k, up when the count is above N/2
      let tr_st = floor(64/2^tr_kk)
      if tr_a
        let tr_cc = tr_cc + tr_st
      else
        let tr_cc = tr_cc - tr_st
      end
      let tr_k[tr_i] = tr_kk + 1
    else
      if tr_kk eq 7
        * the last step: keep this code and its count as the end test's neighbour
        let tr_pc[tr_i] = tr_cc
        let tr_pa[tr_i] = tr_a
        let tr_pd[tr_i] = tr_d
        if tr_a
          let tr_cc = tr_cc + 1
        else
          let tr_cc = tr_cc - 1
        end
        let tr_k[tr_i] = 8
      else
        if tr_a ne tr_pa[tr_i]
          * bracketed: the code whose count is nearer N/2, the later one on a tie
          if tr_d le tr_pd[tr_i]
            let tr_trim[tr_i] = tr_cc
            let tr_ta[tr_i] = tr_a
            let tr_nb[tr_i] = tr_pc[tr_i]
          else
            let tr_trim[tr_i] = tr_pc[tr_i]
            let tr_ta[tr_i] = tr_pa[tr_i]
            let tr_nb[tr_i] = tr_cc
          end
          let tr_done[tr_i] = 1
        else
          if (tr_a and (tr_cc eq 127)) or ((not tr_a) and (tr_cc eq -128))
            * one-sided at an end of the range: trim range failure
            let tr_trim[tr_i] = tr_cc
            let tr_fail[tr_i] = 1
            let tr_done[tr_i] = 1
          else
            * not bracketed yet: walk one code further the way the count points
            let tr_pc[tr_i] = tr_cc
            let tr_pd[tr_i] = tr_d
            if tr_a
              let tr_cc = tr_cc + 1
            else
              let tr_cc = tr_cc - 1
            end
          end
        end
      end
    end
    * the logic's sat8
    if tr_cc gt 127
      let tr_cc = 127
    end
    if tr_cc lt -128
      let tr_cc = -128
    end
    let tr_c[tr_i] = tr_cc
  end
  let tr_i = tr_i + 1
end
let tr_ones = -1 + 0*vector(tr_ns)
let tr_steps = tr_steps + 1
let tr_all = 0
if vecmin(tr_done) gt 0.5
  let tr_all = 1
end
if (tr_all eq 0) and (tr_steps ge 300)
  echo "error: offset_trim_step: a search did not end in 300 counts"
  quit 1
end
