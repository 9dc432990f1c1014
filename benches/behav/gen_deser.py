#!/usr/bin/env python3
"""Write benches/behav/deser.sp: a behavioural (XSPICE digital) stand-in of deser with its real ports.

Bench aid only. Same interface as the transistor deser: rank 1 captures qa_e qb_e qa_o qb_o e on the
rising edge of ck_d (one even bit k and the odd bit k+1 after it); four-deep shift registers at 1 GHz;
a parallel load of the 16 speculative bits every fourth edge (250 MHz); the decision-mux chain
d(k) = d(k-1) ? qa(k) : qb(k) from the previous word's q7; an output register on the 250 MHz rising
edge; clk125 toggling on the 250 MHz falling edge. q0 is the earliest bit, even bits on q0 q2 q4 q6,
err_s belongs to q2.  Usage: python3 benches/behav/gen_deser.py > benches/behav/deser.sp
"""

IN = ["qa_e", "qb_e", "qa_o", "qb_o", "e"]
OUT = [f"q{i}" for i in range(8)] + ["err_s", "clk125"]


def dff(name, d, clk, q, qb="nc_" + "x"):
    return f"a{name} {d} {clk} nul nul {q} {qb} dh_ff"


def main():
    ln = ["* deser: behavioural stand-in, written by benches/behav/gen_deser.py (bench aid only)",
          ".subckt deser " + " ".join(IN) + " ck_d " + " ".join(OUT) + " vdd_des vss",
          "aad [" + " ".join(IN + ["ck_d"]) + "] [" + " ".join(f"{n}_d" for n in IN + ["ck_d"]) + "] dh_adc",
          "anul nul dh_zero"]
    # rank 1
    for n in IN:
        ln.append(dff(f"r1_{n}", f"{n}_d", "ck_d_d", f"r1_{n}", f"r1b_{n}"))
    # shift registers: s1 newest .. s4 oldest
    for n in IN:
        prev = f"r1_{n}"
        for k in range(1, 5):
            ln.append(dff(f"s{k}_{n}", prev, "ck_d_d", f"s{k}_{n}", f"sb{k}_{n}"))
            prev = f"s{k}_{n}"
    # dividers 1 GHz -> 500 -> 250 MHz, and 125 MHz on the 250 MHz falling edge
    ln += [dff("dv1", "d1b", "ck_d_d", "d1", "d1b"),
           dff("dv2", "d2b", "d1", "d2", "d2b"),
           "ainv2 d2 d2n dh_inv",
           dff("dv3", "d3b", "d2n", "d3", "d3b")]
    # parallel load on the 250 MHz rising edge (d2): pairs s4 -> (q0, q1) ... s1 -> (q6, q7)
    for k in range(4):
        s = 4 - k
        for side in ("a", "b"):
            ln.append(dff(f"h{side}{2*k}", f"s{s}_q{side}_e", "d2", f"h{side}{2*k}", f"hb{side}{2*k}"))
            ln.append(dff(f"h{side}{2*k+1}", f"s{s}_q{side}_o", "d2", f"h{side}{2*k+1}", f"hb{side}{2*k+1}"))
    ln.append(dff("he", "s3_e", "d2", "he", "hbe"))
    # decision-mux chain from the previous word's last bit (q7 of the output register)
    prev = "o7"
    for i in range(8):
        ln += [f"aan{i} [{prev} ha{i}] m1_{i} dh_and",
               f"apn{i} {prev} pn{i} dh_inv",
               f"abn{i} [pn{i} hb{i}] m0_{i} dh_and",
               f"aor{i} [m1_{i} m0_{i}] m{i} dh_or"]
        prev = f"m{i}"
    for i in range(8):
        ln.append(dff(f"o{i}", f"m{i}", "d2", f"o{i}", f"ob{i}"))
    ln.append(dff("oe", "he", "d2", "oe", "obe"))
    ln.append("ada [" + " ".join(f"o{i}" for i in range(8)) + " oe d3] [" + " ".join(OUT) + "] dh_dac")
    ln.append("iq vdd_des vss 300u")
    ln += [".model dh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)",
           ".model dh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)",
           ".model dh_ff d_dff(clk_delay=100p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)",
           ".model dh_inv d_inverter(rise_delay=20p fall_delay=20p)",
           ".model dh_and d_and(rise_delay=20p fall_delay=20p)",
           ".model dh_or d_or(rise_delay=20p fall_delay=20p)",
           ".model dh_zero d_pulldown",
           ".ends deser"]
    print("\n".join(ln))


if __name__ == "__main__":
    main()
