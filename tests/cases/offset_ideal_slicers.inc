* offset_ideal_slicers: ideal slicers for the threshold search's test decks, in bench offset's
* arrangement (xspe, xspo: slicer pairs A and B on the even and odd y; xse: the error slicer on
* the even y), with the internal outputs that benches/offset_decide.inc times. Slicer X decides 1
* (q = 1.8 V) when its phase's y is above T = g c + c0 (c: its code, from the code source's 8-bit
* pattern u). Its outputs stand 0.9 V apart at te + tau ln(0.1 V/|y - T|) (te: its phase's
* clock edge, 0.1 or 1.1 ns): the exponential regeneration's law that the search assumes, drawn as
* a ramp from te so that a measure interpolating between time points finds that time exactly
* (each te is a breakpoint of vtebp). tm = 0: the outputs never part (no decision time).
.subckt ofi_pair y ua ub qa qb params: ga=0 ca=0 gb=0 cb=0 te=1e-10 tau=29e-12 tm=1
bqa qa 0 v = 'v(y) > ga*(v(ua) > 127.5 ? v(ua) - 256 : v(ua)) + ca ? 1.8 : 0'
bqb qb 0 v = 'v(y) > gb*(v(ub) > 127.5 ? v(ub) - 256 : v(ub)) + cb ? 1.8 : 0'
boap oap 0 v = 'tm*(time > te ? min(1.8, 0.9*(time - te)/max(tau*ln(0.1/max(abs(v(y) - ga*(v(ua) > 127.5 ? v(ua) - 256 : v(ua)) - ca), 1e-12)), 1e-13)) : 0)'
bobp obp 0 v = 'tm*(time > te ? min(1.8, 0.9*(time - te)/max(tau*ln(0.1/max(abs(v(y) - gb*(v(ub) > 127.5 ? v(ub) - 256 : v(ub)) - cb), 1e-12)), 1e-13)) : 0)'
rqa qa 0 1k
rqb qb 0 1k
roap oap 0 1k
roan oan 0 1k
robp obp 0 1k
robn obn 0 1k
.ends ofi_pair
.subckt ofi_err y u e params: g=0 c=0 te=1e-10 tau=29e-12 tm=1
bq e 0 v = 'v(y) > g*(v(u) > 127.5 ? v(u) - 256 : v(u)) + c ? 1.8 : 0'
bop op 0 v = 'tm*(time > te ? min(1.8, 0.9*(time - te)/max(tau*ln(0.1/max(abs(v(y) - g*(v(u) > 127.5 ? v(u) - 256 : v(u)) - c), 1e-12)), 1e-13)) : 0)'
rq e 0 1k
rop op 0 1k
ron on 0 1k
.ends ofi_err
vtebp tebp 0 pwl(0 0 0.1n 0 0.2n 1 1.1n 1 1.2n 0)
rtebp tebp 0 1k
