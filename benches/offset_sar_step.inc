* offset_sar_step: one decision of each search (sar_dec at sar_y) taken (see offset_sar_init.inc);
* a search that has had its sar_nstep decisions ignores its own. A decision that is not 0 or 1,
* or one missing, voids the run.
if length(sar_dec) ne sar_ns
  echo "error: offset_sar_step: sar_dec must hold one decision a search"
  quit 1
end
let sar_j = 0
while sar_j lt sar_ns
  let sar_d = sar_dec[sar_j]
  if (sar_d ne 0) and (sar_d ne 1)
    echo "error: offset_sar_step: decision $&sar_d of search $&sar_j is not 0 or 1"
    quit 1
  end
  if sar_i lt sar_nsv[sar_j]
    if sar_d eq 1
      let sar_hi[sar_j] = sar_y[sar_j]
    else
      let sar_lo[sar_j] = sar_y[sar_j]
    end
  end
  let sar_j = sar_j + 1
end
let sar_dec = -1 + 0*vector(sar_ns)
let sar_i = sar_i + 1
let sar_y = (sar_lo + sar_hi)/2
if sar_i ge sar_n
  let sar_thr = sar_y
  let sar_j = 0
  while sar_j lt sar_ns
    if (sar_lo[sar_j] eq sar_lo0[sar_j]) or (sar_hi[sar_j] eq sar_hi0[sar_j])
      let sar_out[sar_j] = 1
    end
    let sar_j = sar_j + 1
  end
end
