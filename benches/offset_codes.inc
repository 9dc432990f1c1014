* offset_codes: puts the five codes of_codes (signed, order A_E B_E A_O B_O E) on the DACs'
* code-bit sources (vcae0..7, vcbe0..7, vcao0..7, vcbo0..7, vce0..7) as the logic's bit patterns:
* u = code mod 256, bit i of u at vdd_dac's value or 0 (bit 7 is the sign)
let of_u = of_codes + 256*(of_codes lt 0)
let of_vb = @vdd_dac[dc]
let of_bi = 0
while of_bi lt 8
  let of_bit = of_vb*(floor(of_u/2^of_bi) - 2*floor(of_u/2^(of_bi + 1)))
  let of_b0 = of_bit[0]
  let of_b1 = of_bit[1]
  let of_b2 = of_bit[2]
  let of_b3 = of_bit[3]
  let of_b4 = of_bit[4]
  alter vcae$&of_bi dc = $&of_b0
  alter vcbe$&of_bi dc = $&of_b1
  alter vcao$&of_bi dc = $&of_b2
  alter vcbo$&of_bi dc = $&of_b3
  alter vce$&of_bi dc = $&of_b4
  let of_bi = of_bi + 1
end
