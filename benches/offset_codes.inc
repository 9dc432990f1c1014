* offset_codes: puts the five codes of_codes (signed, order A_E B_E A_O B_O E) on the DACs'
* code sources as the logic's bit patterns (u = code mod 256; bit 7 is the sign)
let of_u = of_codes + 256*(of_codes lt 0)
let of_u0 = of_u[0]
let of_u1 = of_u[1]
let of_u2 = of_u[2]
let of_u3 = of_u[3]
let of_u4 = of_u[4]
alter vu_ae dc = $&of_u0
alter vu_be dc = $&of_u1
alter vu_ao dc = $&of_u2
alter vu_bo dc = $&of_u3
alter vu_e dc = $&of_u4
