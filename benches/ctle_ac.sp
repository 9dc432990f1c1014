ctle_ac: ctle at code 7 into its five slicers, differential .ac and operating point
* Feeds: vdd_ctle and the slicers' supply from {vdd}; ibias sinks 100 uA from vdd into the
* ctle's diode; code[2:0] held high (code 7, most peaking), cal_en low.
* Input: 1 V differential AC behind the termination's 2 x 50 ohm, at the input common mode
* 25/36 vdd (1.25 V at 1.8 V) that rx_term's divider provides.
* Load: two slicer_pair (even, odd) and one slicer_err held in evaluation (clock high through
* 50 ohm, latches resolved: the data pairs in triode, their largest input capacitance, 7.4..7.7
* fF a side against 3.1..3.2 in precharge), thresholds at the DAC's output common mode
* 0.78 vdd, and 100 um of wire to them.
* Prints: dc_gain_db, peaking_db (gain at 1 GHz minus DC gain), bw_ghz (last -3 dB point
* below the peak of the response), fpk_ghz, ocm_v, ictle_ma (vdd_ctle's current, ibias not
* included), ibias_v.
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 100u
Vcode code vss {vdd}
Vcal cal vss 0
Vcm vcm vss {vdd*25/36}
Vip sp vcm dc 0 ac 0.5
Vin sn vcm dc 0 ac 0.5 180
Rtp sp inp 50
Rtn sn inn 50
Xdut inp inn outp outn code code code cal ibias vddc vss ctle
Vth th vss {0.78*vdd}
Vck cks vss {vdd}
Rck cks ck 50
Xse outp outn th th th th ck qa_e qb_e vdd vss slicer_pair
Xso outp outn th th th th ck qa_o qb_o vdd vss slicer_pair
Xer outp outn th th ck e vdd vss slicer_err
cw_outp outp vss 20f ; wire, 100 um (ctle to the five slicers)
cw_outn outn vss 20f ; wire, 100 um
.save v(outp) v(outn) v(inp) v(inn) v(ibias) i(Vddc)
.control
op
let ocm = (v(outp)+v(outn))/2
let ictle = -1000*i(Vddc)
echo "ocm_v = $&ocm"
echo "ictle_ma = $&ictle"
echo "ibias_v = $&v(ibias)"
ac dec 100 1e5 40e9
* differential gain, output over input at the ctle's pins, in dB
let gd = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
meas ac dc_gain_db find gd at=1e5
meas ac g1g find gd at=1e9
let peaking = g1g - dc_gain_db
echo "peaking_db = $&peaking"
meas ac gpk max gd
let gpk1 = gpk - 0.01
meas ac fpk when gd=$&gpk1 rise=1
let g3 = gpk - 3
meas ac bw when gd=$&g3 fall=last
let bw_g = bw/1e9
let fpk_g = fpk/1e9
echo "bw_ghz = $&bw_g"
echo "fpk_ghz = $&fpk_g"
.endc
.end
