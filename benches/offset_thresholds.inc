* offset_thresholds: the thresholds of the slicers with of_need = 1, all five slicers at codes
* of_base: the input differential at which each flips, as the middle of the bin of a lattice that
* holds its transition. Slicer k's lattice has bins of 2*of_half/2^of_nstep (0.125 mV in every
* stage of the bench) with an edge at of_ctr - of_half, so any range holding the transition gives
* the same bin; the search ends when a decision of 0 (y below the threshold) and a decision of 1
* stand on the two edges of one bin. The threshold may lie anywhere within 16 times its range
* (of_ctr +- 16 of_half); beyond that the run stops.
*
* y is shared as in the lane: each transient decides the even phase's three slicers (A_E, B_E, E)
* at one y and the odd pair (A_O, B_O) at another, and every decision of every slicer is kept as
* an observation of its own threshold. The probe of each phase is chosen for the first slicer of
* that phase still searching (the leader); the others of the phase learn from the same
* decisions. A transient runs 1.9 ns while an odd search is open, else it stops after the even
* phase (0.9 ns).
*
* The probe. Each decision also gives the slicer's decision time t (offset_decide.inc: its
* StrongARM's outputs 0.9 V apart). A StrongARM regenerates exponentially from the imbalance the
* input leaves, so near its threshold T the time follows |y - T| = K exp(-t/tau) (tau 29 ps at
* tt, measured from 16 mV down to 0.06 mV at the top point; doc/failures.rst O26). With the
* nearest decision below T (y_l, t_l) and above (y_h, t_h), T is estimated as
*   T = y_l + (y_h - y_l) / (1 + exp((t_l - t_h)/tau));
* with decisions on one side only, by the same law from two of them (once, at most eight times
* their distance further), or from one by the law's constant learned from the searches of the
* stage that have ended (data slicers and the error slicer apart), or else by a step towards the
* other side of of_half/2, then of twice the distance from the decision before. The probe is the
* lattice edge next to the estimate, always strictly inside the interval the decisions so far
* leave (else that interval's middle, as for every probe of a search after its first four once
* bracketed), so the estimate only orders the decisions: the bin found is the one that holds the
* transition, the same bin as a successive approximation over any range, whatever tau (sk_tau)
* or the estimate. A decision that contradicts an earlier one (a 0 above a 1) is not taken and is
* counted in of_nonmono. Out: of_thr (V).
if (length(of_need) ne 5) or (length(of_ctr) ne 5) or (length(of_half) ne 5) or (length(of_nstep) ne 5) or (length(of_base) ne 5)
  echo "error: offset_thresholds: of_need, of_ctr, of_half, of_nstep and of_base must hold one value a slicer"
  quit 1
end
if (vecmin(of_half) le 0) or (vecmin(of_nstep) lt 1) or (vecmax(abs(of_nstep - floor(of_nstep))) gt 0)
  echo "error: offset_thresholds: every range needs of_half above 0 and a whole of_nstep of 1 or more"
  quit 1
end
let of_codes = of_base
let sk_tau = 29e-12
let sk_bin = 2*of_half/2^of_nstep
let sk_org = of_ctr - of_half
let sk_dlo = of_ctr - 16*of_half
let sk_dhi = of_ctr + 16*of_half
* per slicer: the highest y decided 0 (l) and the one before it (l2), the lowest y decided 1 (h)
* and the one before it (h2), each with its decision time (-1: not measured) and a flag
let sk_l = 0*vector(5)
let sk_tl = -1 + 0*vector(5)
let sk_hl = 0*vector(5)
let sk_l2 = 0*vector(5)
let sk_tl2 = -1 + 0*vector(5)
let sk_hl2 = 0*vector(5)
let sk_h = 0*vector(5)
let sk_th = -1 + 0*vector(5)
let sk_hh = 0*vector(5)
let sk_h2 = 0*vector(5)
let sk_th2 = -1 + 0*vector(5)
let sk_hh2 = 0*vector(5)
let sk_done = (of_need eq 0)
let sk_x1 = 0*vector(5)
let sk_m = 0*vector(5)
let sk_own = 0*vector(5)
* the law's constant t0 (|y - T| = exp((t0 - t)/tau), t from the phase's clock edge, T in V),
* learned from each finished search: pool 0 the data slicers, pool 1 the error slicer (-1: none)
let sk_t0 = -1 + 0*vector(2)
let sk_te = 1e-10 + 1e-9*((vector(5) eq 2) + (vector(5) eq 3))
let sk_pool = (vector(5) eq 4)
let sk_y = 0*vector(5)
let sk_ntr = 0
* the phases' slicers in leader order
let sk_ph = vector(5)
let sk_ph[0] = 0
let sk_ph[1] = 1
let sk_ph[2] = 4
let sk_ph[3] = 2
let sk_ph[4] = 3
let of_timed = 1
while vecmin(sk_done) lt 0.5
  * ---- the leaders' probes: even (sk_ph 0..2), odd (sk_ph 3..4)
  let sk_lead = -1 + 0*vector(2)
  let sk_p = 0
  while sk_p lt 5
    let sk_k = sk_ph[sk_p]
    let sk_g = (sk_p gt 2)
    if (sk_done[sk_k] lt 0.5) and (sk_lead[sk_g] lt 0)
      let sk_lead[sk_g] = sk_k
    end
    let sk_p = sk_p + 1
  end
  let sk_g = 0
  while sk_g lt 2
    let sk_k = sk_lead[sk_g]
    if sk_k ge 0
      let sk_b = sk_bin[sk_k]
      let sk_o = sk_org[sk_k]
      let sk_lo = sk_l[sk_k]
      let sk_hi = sk_h[sk_k]
      * the estimate sk_est and the side it must be probed from (sk_up: 1 the edge at or above it)
      let sk_est = of_ctr[sk_k]
      let sk_up = -1
      if sk_hl[sk_k] and sk_hh[sk_k]
        * safeguard: four probes by the law once the threshold is bracketed, then the middle
        * (at most four probes more than a bisection of the bracket)
        let sk_m[sk_k] = sk_m[sk_k] + 1
        let sk_est = (sk_lo + sk_hi)/2
        if (sk_tl[sk_k] ge 0) and (sk_th[sk_k] ge 0) and (sk_m[sk_k] le 4)
          let sk_x = (sk_tl[sk_k] - sk_th[sk_k])/sk_tau
          if sk_x gt 30
            let sk_x = 30
          end
          if sk_x lt -30
            let sk_x = -30
          end
          let sk_est = sk_lo + (sk_hi - sk_lo)/(1 + exp(sk_x))
        end
      end
      if sk_hl[sk_k] and (sk_hh[sk_k] eq 0)
        let sk_up = 1
        let sk_est = sk_lo + of_half[sk_k]/2
        if sk_hl2[sk_k]
          let sk_est = sk_lo + 2*(sk_lo - sk_l2[sk_k])
        end
        let sk_pi = sk_pool[sk_k]
        let sk_q = sk_t0[sk_pi]
        if (sk_q ge 0) and (sk_tl[sk_k] ge 0)
          let sk_d = exp((sk_q - (sk_tl[sk_k] - sk_te[sk_k]))/sk_tau)
          if sk_d gt 4*of_half[sk_k]
            let sk_d = 4*of_half[sk_k]
          end
          let sk_est = sk_lo + sk_d
        end
        if sk_hl2[sk_k] and (sk_tl2[sk_k] ge 0) and (sk_tl[sk_k] gt sk_tl2[sk_k]) and (sk_x1[sk_k] eq 0)
          let sk_x1[sk_k] = 1
          let sk_r = exp(-(sk_tl[sk_k] - sk_tl2[sk_k])/sk_tau)
          let sk_est = (sk_lo - sk_r*sk_l2[sk_k])/(1 - sk_r)
          let sk_x = sk_lo + 8*(sk_lo - sk_l2[sk_k])
          if sk_est gt sk_x
            let sk_est = sk_x
          end
        end
      end
      if sk_hh[sk_k] and (sk_hl[sk_k] eq 0)
        let sk_up = 0
        let sk_est = sk_hi - of_half[sk_k]/2
        if sk_hh2[sk_k]
          let sk_est = sk_hi - 2*(sk_h2[sk_k] - sk_hi)
        end
        let sk_pi = sk_pool[sk_k]
        let sk_q = sk_t0[sk_pi]
        if (sk_q ge 0) and (sk_th[sk_k] ge 0)
          let sk_d = exp((sk_q - (sk_th[sk_k] - sk_te[sk_k]))/sk_tau)
          if sk_d gt 4*of_half[sk_k]
            let sk_d = 4*of_half[sk_k]
          end
          let sk_est = sk_hi - sk_d
        end
        if sk_hh2[sk_k] and (sk_th2[sk_k] ge 0) and (sk_th[sk_k] gt sk_th2[sk_k]) and (sk_x1[sk_k] eq 0)
          let sk_x1[sk_k] = 1
          let sk_r = exp(-(sk_th[sk_k] - sk_th2[sk_k])/sk_tau)
          let sk_est = (sk_hi - sk_r*sk_h2[sk_k])/(1 - sk_r)
          let sk_x = sk_hi - 8*(sk_h2[sk_k] - sk_hi)
          if sk_est lt sk_x
            let sk_est = sk_x
          end
        end
      end
      * the lattice edge next to the estimate (below: ej, above: ej + 1)
      let sk_j = floor((sk_est - sk_o)/sk_b)
      let sk_elo = sk_o + sk_j*sk_b
      let sk_ehi = sk_elo + sk_b
      if sk_up eq 1
        let sk_yp = sk_ehi
      else
        if sk_up eq 0
          let sk_yp = sk_elo
        else
          if (sk_est - sk_elo) lt (sk_ehi - sk_est)
            let sk_yp = sk_elo
          else
            let sk_yp = sk_ehi
          end
        end
      end
      * a search's first probe of its own is its prediction, of_ctr, wherever the decisions of the
      * other searches leave it possible (theirs may lie far from this threshold, where the law's
      * time no longer tells the distance)
      if sk_own[sk_k] eq 0
        let sk_yc = sk_o + sk_b*floor((of_ctr[sk_k] - sk_o)/sk_b + 0.5)
        let sk_in = 1
        if sk_hl[sk_k] and (sk_yc lt sk_lo + sk_b/4)
          let sk_in = 0
        end
        if sk_hh[sk_k] and (sk_yc gt sk_hi - sk_b/4)
          let sk_in = 0
        end
        if sk_in
          let sk_yp = sk_yc
        end
      end
      let sk_own[sk_k] = sk_own[sk_k] + 1
      * strictly inside what the decisions so far leave, and inside 16 times the range
      let sk_in = 1
      if sk_hl[sk_k] and (sk_yp lt sk_lo + sk_b/4)
        let sk_in = 0
      end
      if sk_hh[sk_k] and (sk_yp gt sk_hi - sk_b/4)
        let sk_in = 0
      end
      if (sk_in eq 0) and sk_hl[sk_k] and sk_hh[sk_k]
        * the other edge of the estimate's bin, or the interval's middle
        if abs(sk_yp - sk_elo) lt sk_b/4
          let sk_yp = sk_ehi
        else
          let sk_yp = sk_elo
        end
        if (sk_yp lt sk_lo + sk_b/4) or (sk_yp gt sk_hi - sk_b/4)
          let sk_yp = sk_o + sk_b*floor(((sk_lo + sk_hi)/2 - sk_o)/sk_b + 0.5)
        end
      end
      if (sk_in eq 0) and (sk_hl[sk_k] + sk_hh[sk_k] lt 1.5)
        * one side known: one edge beyond it
        if sk_hl[sk_k]
          let sk_yp = sk_lo + sk_b
        else
          let sk_yp = sk_hi - sk_b
        end
      end
      if sk_yp gt sk_dhi[sk_k]
        let sk_yp = sk_o + sk_b*floor((sk_dhi[sk_k] - sk_o)/sk_b + 1e-6)
      end
      if sk_yp lt sk_dlo[sk_k]
        let sk_yp = sk_o + sk_b*ceil((sk_dlo[sk_k] - sk_o)/sk_b - 1e-6)
      end
      if (sk_hl[sk_k] and (sk_yp lt sk_lo + sk_b/4)) or (sk_hh[sk_k] and (sk_yp gt sk_hi - sk_b/4))
        echo "error: offset_thresholds: a threshold lies outside 16 times its search range (slicer $&sk_k)"
        quit 1
      end
      let sk_y[sk_g] = sk_yp
    end
    let sk_g = sk_g + 1
  end
  * ---- one transient: the even phase at ye, the odd pair at yo while an odd search is open
  let of_ye = 0
  let of_yo = 0
  if sk_lead[0] ge 0
    let of_ye = sk_y[0]
  end
  let of_odd = 0
  if sk_lead[1] ge 0
    let of_yo = sk_y[1]
    let of_odd = 1
  end
  .include benches/offset_decide.inc
  let sk_ntr = sk_ntr + 1
  if sk_ntr gt 60
    echo "error: offset_thresholds: the searches did not end in 60 transients"
    quit 1
  end
  * ---- every open search of a phase that decided takes its slicer's decision
  let sk_p = 0
  while sk_p lt 5
    let sk_k = sk_ph[sk_p]
    let sk_g = (sk_p gt 2)
    let sk_take = (sk_done[sk_k] lt 0.5)
    if sk_g
      let sk_take = sk_take and of_odd
      let sk_yd = of_yo
    else
      let sk_yd = of_ye
    end
    if sk_take
      let sk_d = of_dec[sk_k]
      let sk_t = of_td[sk_k]
      if sk_d eq 1
        if sk_hl[sk_k] and (sk_yd le sk_l[sk_k])
          let of_nonmono = of_nonmono + 1
        else
          if (sk_hh[sk_k] eq 0) or (sk_yd lt sk_h[sk_k])
            let sk_h2[sk_k] = sk_h[sk_k]
            let sk_th2[sk_k] = sk_th[sk_k]
            let sk_hh2[sk_k] = sk_hh[sk_k]
            let sk_h[sk_k] = sk_yd
            let sk_th[sk_k] = sk_t
            let sk_hh[sk_k] = 1
          end
        end
      else
        if sk_hh[sk_k] and (sk_yd ge sk_h[sk_k])
          let of_nonmono = of_nonmono + 1
        else
          if (sk_hl[sk_k] eq 0) or (sk_yd gt sk_l[sk_k])
            let sk_l2[sk_k] = sk_l[sk_k]
            let sk_tl2[sk_k] = sk_tl[sk_k]
            let sk_hl2[sk_k] = sk_hl[sk_k]
            let sk_l[sk_k] = sk_yd
            let sk_tl[sk_k] = sk_t
            let sk_hl[sk_k] = 1
          end
        end
      end
      if sk_hl[sk_k] and sk_hh[sk_k]
        if (sk_h[sk_k] - sk_l[sk_k]) lt 1.5*sk_bin[sk_k]
          let of_thr[sk_k] = (sk_l[sk_k] + sk_h[sk_k])/2
          let sk_done[sk_k] = 1
          * the law's t0 from this search's timed decisions 0.2..20 mV from its threshold
          let sk_n0 = 0
          let sk_s0 = 0
          let sk_ov = vector(4)
          let sk_ov[0] = sk_l[sk_k]
          let sk_ov[1] = sk_l2[sk_k]
          let sk_ov[2] = sk_h[sk_k]
          let sk_ov[3] = sk_h2[sk_k]
          let sk_ot = vector(4)
          let sk_ot[0] = sk_tl[sk_k]
          let sk_ot[1] = sk_tl2[sk_k]*sk_hl2[sk_k] - (1 - sk_hl2[sk_k])
          let sk_ot[2] = sk_th[sk_k]
          let sk_ot[3] = sk_th2[sk_k]*sk_hh2[sk_k] - (1 - sk_hh2[sk_k])
          let sk_i = 0
          while sk_i lt 4
            let sk_d = abs(sk_ov[sk_i] - of_thr[sk_k])
            if (sk_ot[sk_i] ge 0) and (sk_d ge 2e-4) and (sk_d le 0.02)
              let sk_s0 = sk_s0 + (sk_ot[sk_i] - sk_te[sk_k]) + sk_tau*log(sk_d)
              let sk_n0 = sk_n0 + 1
            end
            let sk_i = sk_i + 1
          end
          if sk_n0 gt 0
            let sk_pi = sk_pool[sk_k]
            let sk_t0[sk_pi] = sk_s0/sk_n0
          end
        end
      end
    end
    let sk_p = sk_p + 1
  end
end
let of_timed = 0
