* Behavioural stand-ins (bench aid only; never part of the IP): ctle, thdac, slicer_pair,
* slicer_err and clkbuf with the real ports. XSPICE digital for the clocked parts.

.model bh_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model bh_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)

* ctle: a shelf of -9 dB at DC rising to 0 dB (zero 350 MHz, pole 1 GHz), a gain of 2, and an
* output pole at 4 GHz; 2 mA from vdd_ctle; cal_en shorts the input.
.subckt ctle inp inn outp outn code0 code1 code2 cal_en ibias vdd_ctle vss
bvi ni vss v = v(inp,inn) * (1 - u(v(cal_en,vss) - 0.9))
r1 ni nz 1.8k
c1 ni nz 0.25p
r2 nz vss 1k
bg ng vss v = 2 * v(nz)
rp ng np 1k
cp np vss 40f
bop outp vss v = 1.3 + 0.3 * tanh(v(np) / 0.6)
bon outn vss v = 1.3 - 0.3 * tanh(v(np) / 0.6)
iq vdd_ctle vss 2m
rb ibias vss 7k
.ends ctle

* thdac: two's complement code, 3 mV a step differential, common mode 0.9 V, 60 uA
.subckt thdac code0 code1 code2 code3 code4 code5 code6 code7 outp outn vdd_dac vss
bc c vss v = u(v(code0)-0.9) + 2*u(v(code1)-0.9) + 4*u(v(code2)-0.9) + 8*u(v(code3)-0.9)
+ + 16*u(v(code4)-0.9) + 32*u(v(code5)-0.9) + 64*u(v(code6)-0.9) - 128*u(v(code7)-0.9)
bp outp vss v = 0.9 + 1.5m * (v(c) + 0.5)
bn outn vss v = 0.9 - 1.5m * (v(c) + 0.5)
iq vdd_dac vss 60u
.ends thdac

* one clocked comparator: decides v(inp,inn) > v(tp,tn) at the rising edge of ck, holds for a cycle
.subckt bh_slicer inp inn tp tn ck q vss
bcmp c vss v = 1.8 * u(v(inp,inn) - v(tp,tn))
aad [c ck] [cd ckd] bh_adc
aff cd ckd nul nul qd qbd bh_dff
anul nul bh_zero
ada [qd] [q] bh_dac
.model bh_dff d_dff(clk_delay=180p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model bh_zero d_pulldown
.ends bh_slicer

.subckt slicer_pair inp inn tap tan tbp tbn ck qa qb vdd_slc vss
xa inp inn tap tan ck qa vss bh_slicer
xb inp inn tbp tbn ck qb vss bh_slicer
iq vdd_slc vss 200u
.ends slicer_pair

.subckt slicer_err inp inn tp tn ck e vdd_slc vss
* m = 2: the threshold pair weighs the DAC twice
bt t2 vss v = 2 * v(tp,tn)
xe inp inn t2 vss ck e vss bh_slicer
iq vdd_slc vss 100u
.ends slicer_err

* clkbuf: ck_e 80 ps after ckp, ck_o 80 ps after ckn, ck_d 30 ps after ckp (50 ps ahead of ck_e)
.subckt clkbuf ckp ckn ck_e ck_o ck_d vdd_clk vss
aad [ckp ckn] [dp dn] bh_adc
abe dp de bh_b80
abo dn do bh_b80
abd dp dd bh_b30
ada [de do dd] [ck_e ck_o ck_d] bh_dac
.model bh_b80 d_buffer(rise_delay=80p fall_delay=80p)
.model bh_b30 d_buffer(rise_delay=30p fall_delay=30p)
iq vdd_clk vss 1m
.ends clkbuf
