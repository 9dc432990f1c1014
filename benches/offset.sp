* offset: residual slicer offset after the logic's trim search, and the threshold DAC's step over
* the trimmed range; one mismatch sample a run (the tool sets the seed), everything on the
* transistors of this sample.
*
* Circuit: the lane's five slicers (rx_lane.sp: slicer_pair A_E/B_E on ck_e, slicer_pair A_O/B_O
* on ck_o, slicer_err E on ck_e), each threshold pair on its own thdac, so the DACs' resistor and
* driver mismatch counts. The CTLE's input is shorted as in calibration: y sits at the CTLE's
* output common mode (14/19 vdd) behind its output resistance (400 ohm a side), with the rest of
* node y (wire and the CTLE's drains). Clocks through 50 ohm, 40 ps 20-80 % edges; each q loaded
* as in the lane. The DAC codes are the logic's static CMOS levels.
*
* A decision is a transient of 1.9 ns (0.9 ns where no odd slicer is followed) from a fresh
* operating point: ck_e rises at 0.133 ns (the
* even slicers decide at y = ye), y moves to yo while ck_e is low, ck_o rises at 1.133 ns (the odd
* pair decides at y = yo), and each q is read at the end. The DACs settle in the operating point,
* so no settling time is simulated. With no noise in a transient, the logic's count of N samples
* reduces to the sign of one decision (N = 1: the count is 0 or 1); so the end test's two counts
* are always equally far from N/2, and the logic's tie rule (dev <= prev_dev) keeps the later code.
*
* The run of a mismatch sample (the tool loads it with mismatch on, MC_MM_SWITCH = 1):
*  1. the nominal pass of its corner, read from the generated benches/offset_nominal.inc (make
*     offset-nominal): n = each slicer's code of 0.85 h0max (h0max = 335 mV: 284.75 mV), found
*     by the logic's search with y at 284.75 mV; the thresholds T_nom(0) and T_nom(n) of A and E,
*     T_nom(-n) of B; the nominal gains (threshold over DAC output) and the DACs' nominal outputs.
*     The file holds one block a corner, chosen by the run's supply and temperature (read after the
*     first operating point, benches/offset_corner.inc); a run whose corner has no block stops
*     (benches/offset_nominal_check.inc). Each block carries the digests of the slicer cells it
*     was run on, which the run prints and the post (nattap.offset_bench) compares with the cells
*     the run included, and with the file: any difference fails the run, naming make
*     offset-nominal.
*  2. the sample, as loaded (no alterparam or reset: its figures are those of the run that
*     switched mismatch off and on again around the pass, to the last printed digit): the trim
*     (the logic's search on all five slicers side by side, each on its own DAC, at y = 0; for a
*     data slicer the other slicer of its pair decides on its own DAC and does not enter its
*     decision, so none is forced as the logic forces them in the lane); thresholds at the trim
*     (h1 = 0), bracketed by the trim's end test between 0 and one step to the side of
*     its last count, and where the lane uses each slicer (the data codes are trim +- code(h1)):
*     A at trim + n and B at trim - n side by side, E at trim + n_E, each searched around its
*     prediction from its threshold at the trim, its own DAC's outputs (operating points at the
*     trim and the top code) and the nominal gain; the data DACs' outputs (operating points) at
*     every code of the range each uses: A from the trim to trim + n, B from trim - n to the trim.
*  3. figures (nattap.offset_bench, the bench's post): residual at the trim = the threshold itself,
*     at the top point = the threshold less the nominal's T_nom(+-n) - T_nom(0); offset.residual_mv
*     the worst magnitude; the data slicers' largest step over the range each uses: the sample's
*     threshold gain there (its two thresholds against its DAC's differential output) times the
*     DAC's own step at each code (every code's threshold would cost 85 searches).
* The nominal-only run (the tool loads it with mismatch off: signoff sim ... offset --corner C
* --samples 0, as make offset-nominal runs it) does the nominal pass on the transistors and prints
* its values at full precision for nattap.offset_nominal, which writes them into the file:
* mismatch switched off again with alterparam MC_MM_SWITCH=0 and reset, as the pass ran inside
* each sample before. With mismatch off the two slicers of a pair are one circuit on one y, clock
* and load: at code 0 B's threshold is its phase's A's, so only A_E, A_O and E are searched there.
* T_nom(n) of A and E comes first, T_nom(0) is searched around its prediction from it and the
* DAC's outputs (operating points), the nominal gains follow, and B's T_nom(-n) is searched
* around its prediction from its phase's A's gain and its DAC's output at -n.
* Every threshold is the middle of the 0.125 mV bin that holds its transition (within 0.0625 mV),
* on one lattice of bins whatever its range, so a narrower range finds the same value. The search
* (benches/offset_thresholds.inc) ends on a decision of 0 and one of 1 at the two edges of one
* bin; it picks each probe with the decision times of the decisions so far (a StrongARM's time
* falls with the log of its overdrive, benches/offset_decide.inc times each), keeps every
* decision of every slicer of the probed phase, and finds the bin that a successive approximation
* finds, in fewer decisions (doc/failures.rst O25..O28).
* Cost (the drawn pair's extraction, tt, samples 1..4 side by side with the successive
* approximation's deck of commit 910c547 on one host: doc/failures.rst O28): a sample 28..35
* transients (the trim 9..10, the thresholds at the trim 9..10, at the top point 10..17; the deck
* prints each as of_tran_*) and 103 operating points, 0.70 of that deck's CPU (49..56
* transients); the nominal-only run 26 transients (42 before) and 3 operating points, once a
* corner. ngspice's own solver, device bypass off (bypass moves E's threshold by 0.4 mV).
* Printed: of_* lines (name = value; of_gain_nom_K and of_pred_* are the nominal gains and the
* predictions the searches started from), ofnom lines (the nominal's corner and cell digests) and
* ofdac lines (code offset, the four data DACs' outputs, mV) for nattap.offset_bench; the
* nominal-only run prints of_nom_* lines at 18 digits. The search includes are benches/offset_*.inc.
vdd_slc vdd_slc 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
* the mismatch switch in force, read back by the operating points; rmc's temperature, the
* circuit's, is read with the supply's value to name the run's corner (benches/offset_corner.inc)
vmc mcsw 0 {MC_MM_SWITCH}
rmc mcsw 0 1meg

* clocks: CMOS through 50 ohm, 40 ps 20-80 % (67 ps 0-100 %); both low at the operating point
* (the StrongARMs precharged); ck_e evaluates 0.1..0.6 ns, ck_o 1.1..1.6 ns
vcke cke_s 0 pulse(0 {vdd} 0.1n 66.67p 66.67p 433.3p 2n)
rcke cke_s ck_e 50
vcko cko_s 0 pulse(0 {vdd} 1.1n 66.67p 66.67p 433.3p 2n)
rcko cko_s ck_o 50

* the logic's codes: one DC source a bit (0 or vdd), set by benches/offset_codes.inc from the
* signed code's 8-bit pattern (plain sources: no expression to evaluate at each iteration)
vcae0 cae0 0 0
vcae1 cae1 0 0
vcae2 cae2 0 0
vcae3 cae3 0 0
vcae4 cae4 0 0
vcae5 cae5 0 0
vcae6 cae6 0 0
vcae7 cae7 0 0
vcbe0 cbe0 0 0
vcbe1 cbe1 0 0
vcbe2 cbe2 0 0
vcbe3 cbe3 0 0
vcbe4 cbe4 0 0
vcbe5 cbe5 0 0
vcbe6 cbe6 0 0
vcbe7 cbe7 0 0
vcao0 cao0 0 0
vcao1 cao1 0 0
vcao2 cao2 0 0
vcao3 cao3 0 0
vcao4 cao4 0 0
vcao5 cao5 0 0
vcao6 cao6 0 0
vcao7 cao7 0 0
vcbo0 cbo0 0 0
vcbo1 cbo1 0 0
vcbo2 cbo2 0 0
vcbo3 cbo3 0 0
vcbo4 cbo4 0 0
vcbo5 cbo5 0 0
vcbo6 cbo6 0 0
vcbo7 cbo7 0 0
vce0 ce0 0 0
vce1 ce1 0 0
vce2 ce2 0 0
vce3 ce3 0 0
vce4 ce4 0 0
vce5 ce5 0 0
vce6 ce6 0 0
vce7 ce7 0 0

* the five DACs and slicers as in rx_front (rx_lane.sp)
xdae cae0 cae1 cae2 cae3 cae4 cae5 cae6 cae7 tap_e tan_e vdd_dac 0 thdac
xdbe cbe0 cbe1 cbe2 cbe3 cbe4 cbe5 cbe6 cbe7 tbp_e tbn_e vdd_dac 0 thdac
xdao cao0 cao1 cao2 cao3 cao4 cao5 cao6 cao7 tap_o tan_o vdd_dac 0 thdac
xdbo cbo0 cbo1 cbo2 cbo3 cbo4 cbo5 cbo6 cbo7 tbp_o tbn_o vdd_dac 0 thdac
xde ce0 ce1 ce2 ce3 ce4 ce5 ce6 ce7 tp_e tn_e vdd_dac 0 thdac
xspe yp yn tap_e tan_e tbp_e tbn_e ck_e qa_e qb_e vdd_slc 0 slicer_pair
xspo yp yn tap_o tan_o tbp_o tbn_o ck_o qa_o qb_o vdd_slc 0 slicer_pair
xse yp yn tp_e tn_e ck_e e vdd_slc 0 slicer_err
* each q: 12 fF of wire to deser (rx_lane.sp, 60 um) and a rank-1 flop's input (2 fF)
cqae qa_e 0 14f
cqbe qb_e 0 14f
cqao qa_o 0 14f
cqbo qb_o 0 14f
cqe e 0 14f

* input: y = vcm +- vd/2 behind the CTLE's output resistance; vd = ye until 0.75 ns, then yo
* (ramped over 40 ps while ck_e is low; y settles in about 12 time constants before ck_o rises)
vye ye 0 0
vyo yo 0 0
vsw sw 0 pwl(0 0 0.75n 0 0.79n 1)
bvd vd 0 v = 'v(ye) + (v(yo) - v(ye))*v(sw)'
.param vcm_y = {14/19*vdd}
bsp ysp 0 v = '{vcm_y} + v(vd)/2'
bsn ysn 0 v = '{vcm_y} - v(vd)/2'
rsp ysp yp 400
rsn ysn yn 400
* the rest of node y a side: 20 fF of wire past the slicers (rx_lane.sp, 100 um) and about
* 5 fF of the CTLE's drains (nattap.char.thresholds' 40 fF less the odd pair, a cell here)
cyp yp 0 25f
cyn yn 0 25f

* time-step grid: a breakpoint every 5 ps from 35 ps before to 100 ps after each clock's rising
* midpoint, from just before the clock starts to rise (as nattap.char.thresholds from 60 ps
* before; the decision needs it, and before the clock moves nothing does); elsewhere at most 38 ps
* (tstop/50)
vgrid tgrid 0 pwl(0 0 98.3p 0 103.3p 1 108.3p 0 113.3p 1 118.3p 0 123.3p 1 128.3p 0 133.3p 1
+ 138.3p 0 143.3p 1 148.3p 0 153.3p 1 158.3p 0 163.3p 1 168.3p 0 173.3p 1 178.3p 0 183.3p 1
+ 188.3p 0 193.3p 1 198.3p 0 203.3p 1 208.3p 0 213.3p 1 218.3p 0 223.3p 1 228.3p 0 233.3p 1
+ 1098.3p 0 1103.3p 1 1108.3p 0 1113.3p 1 1118.3p 0 1123.3p 1 1128.3p 0 1133.3p 1 1138.3p 0
+ 1143.3p 1 1148.3p 0 1153.3p 1 1158.3p 0 1163.3p 1 1168.3p 0 1173.3p 1 1178.3p 0 1183.3p 1
+ 1188.3p 0 1193.3p 1 1198.3p 0 1203.3p 1 1208.3p 0 1213.3p 1 1218.3p 0 1223.3p 1 1228.3p 0
+ 1233.3p 1)
rgrid tgrid 0 1meg


.control
* device bypass off, set again after every reset (reset loads the netlist's defaults); ngspice's
* own sparse solver, not KLU: with the drawn pair at ss_cold KLU's first operating point failed
* gmin and source stepping and hung in its transient op (doc/failures.rst O22)
option bypass=0
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(mcsw) v(tap_e) v(tan_e) v(tbp_e) v(tbn_e) v(tap_o) v(tan_o) v(tbp_o) v(tbn_o) v(tp_e) v(tn_e) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
* state shared by the includes (const plot); slicer order A_E B_E A_O B_O E
let of_dec = 0*vector(5)
let of_vd = 0*vector(5)
let of_thr = 0*vector(5)
let of_mc = -1
let of_unres = 0
let of_ntran = 0
let of_ye = 0
let of_yo = 0
let of_odd = 1
let of_e = vector(5) eq 4
* the side of the trim each slicer is used on: A at trim + n, B at trim - n, E at trim + n_E
let of_sgn = 1 - 2*((vector(5) eq 1) + (vector(5) eq 3))
* the decision times of the threshold searches (offset_decide.inc, offset_thresholds.inc) and
* their count of decisions that contradicted an earlier one
let of_td = -1 + 0*vector(5)
let of_timed = 0
let of_nonmono = 0
* search ranges (V). Every range spans 2^k bins of 0.125 mV in k decisions, its ends on one
* lattice of the bin, so the threshold is the middle of the bin that holds the transition, within
* 0.0625 mV, whatever the range (offset_thresholds.inc); a threshold outside its range is
* searched again over 4 and 16 times it, 2 decisions more each time. A and E at n (0.85 h0max):
* +-16 mV (+-32 mV E) around 284.75 mV in 8 (9) decisions. At code 0: +-1 mV around the
* prediction in 4. B at -n and the sample's top points: +-16 mV around the prediction in 8 (the
* sample's slicer gain, which no operating point shows, moves its top point up to 10 mV off the
* prediction at tt). At the sample's trim, which brackets the transition at y = 0: between 0 and
* one step to the side of the trim's last count, the predicted step (the nominal gain times the
* sample's DAC output step between the two codes) rounded up to 2^k bins (the threshold lies
* anywhere in the step, so a step a little larger than predicted seldom puts it outside).
let of_bin = 0.125e-3
let of_half0 = 0.008 + 0.008*of_e
let of_nstep0 = 7 + of_e
let of_h0 = 0.001
let of_n0 = 4
let of_hp = 0.016
let of_np = 8
let of_top_mv = 284.75

* ---- the run as loaded: its DACs at code 0, and its corner
let of_codes = 0*vector(5)
.include benches/offset_dacop.inc
let of_mc_sample = of_mc
let of_vd_sample = of_vd
.include benches/offset_corner.inc
if of_mc_sample eq 0
* ==== the nominal-only run (loaded with mismatch off: signoff sim ... offset --corner C --samples 0,
* as make offset-nominal runs it): the nominal pass on the transistors, as it ran inside each sample
* (mismatch switched off with alterparam and reset, the DACs at code 0 read again), its values
* printed for nattap.offset_nominal
alterparam MC_MM_SWITCH=0
reset
option bypass=0
save v(qa_e) v(qb_e) v(qa_o) v(qb_o) v(e) v(vdd_slc) v(mcsw) v(tap_e) v(tan_e) v(tbp_e) v(tbn_e) v(tap_o) v(tan_o) v(tbp_o) v(tbn_o) v(tp_e) v(tn_e) v(xspe.oap) v(xspe.oan) v(xspe.obp) v(xspe.obn) v(xspo.oap) v(xspo.oan) v(xspo.obp) v(xspo.obn) v(xse.op) v(xse.on)
let of_codes = 0*vector(5)
.include benches/offset_dacop.inc
if of_mc ne 0
  echo "error: offset: the mismatch switch did not turn off"
  quit 1
end
let of_vd_nom = of_vd
* n: the logic's search with y at 0.85 h0max
let of_odd = 1
let tr_ns = 5
let tr_half = 0.5
.include benches/offset_trim_init.inc
while tr_all eq 0
  let of_codes = tr_c
  let of_ye = of_top_mv/1000
  let of_yo = of_top_mv/1000
  .include benches/offset_decide.inc
  let tr_ones = of_dec
  .include benches/offset_trim_step.inc
end
if vecmax(tr_fail) gt 0
  echo "error: offset: the nominal slicers do not reach 0.85 h0max"
  quit 1
end
let of_n = tr_trim
if (of_n[0] ne of_n[1]) or (of_n[2] ne of_n[3])
  echo "error: offset: the nominal pair's two slicers found different codes of 0.85 h0max"
  quit 1
end
* the nominal DACs (mV) at the top codes (A and E at +n, B at -n)
let of_codes = of_sgn*of_n
.include benches/offset_dacop.inc
let of_vd_nt = of_vd
let of_nt_n = of_ntran
* T_nom(n) of A and E, each pair's two slicers side by side as in the lane (B at -n), over twice
* the range around 0.85 h0max in one decision more: the n search does not bracket it, as B sat at
* +n there (with B at -n, A's threshold lies 12..17 mV higher at tt)
let of_base = of_sgn*of_n
let of_need = 1 - (of_sgn lt 0)
let of_ctr = of_top_mv/1000 + 0*vector(5)
let of_half = 2*of_half0
let of_nstep = of_nstep0 + 1
.include benches/offset_thresholds.inc
let of_tnt = of_thr
let of_nt_tnt = of_ntran
* T_nom(0) of A and E (B's is its phase's A's): with mismatch off a slicer's threshold at code 0
* is its DAC's output there times its gain, predicted as T_nom(n) vd(0)/vd(n) and searched +-1 mV
* around it (16 bins, 4 decisions; 0.04..0.33 mV off at tt)
let of_base = 0*vector(5)
let of_p = of_tnt*of_vd_nom/of_vd_nt
let of_ctr = of_bin*floor((of_p - of_h0)/of_bin + 0.5) + of_h0
let of_half = of_h0 + 0*vector(5)
let of_nstep = of_n0 + 0*vector(5)
let of_need = 1 - (of_sgn lt 0)
.include benches/offset_thresholds.inc
let of_tn0 = of_thr
let of_tn0[1] = of_thr[0]
let of_tn0[3] = of_thr[2]
let of_pn0 = of_p
let of_nt_tn0 = of_ntran
* the nominal gains (threshold over DAC output, V/V): A's and E's from T_nom(0) to T_nom(n); B's
* T_nom(-n) predicted with its phase's A's (one circuit with mismatch off) and searched +-16 mV
* around it (256 bins, 8 decisions: the even pair's B lies 7 mV from it at tt)
let of_gn = (of_tnt - of_tn0)/((of_vd_nt - of_vd_nom)/1000)
let of_gn[1] = of_gn[0]
let of_gn[3] = of_gn[2]
let of_base = of_sgn*of_n
let of_p = of_tn0 + of_gn*(of_vd_nt - of_vd_nom)/1000
let of_ctr = of_bin*floor((of_p - of_hp)/of_bin + 0.5) + of_hp
let of_half = of_hp + 0*vector(5)
let of_nstep = of_np + 0*vector(5)
let of_need = of_sgn lt 0
.include benches/offset_thresholds.inc
let of_tnt[1] = of_thr[1]
let of_tnt[3] = of_thr[3]
let of_pnt = of_p
let of_gn = (of_tnt - of_tn0)/((of_vd_nt - of_vd_nom)/1000)
let of_nt_nom = of_ntran

* the pass's values at 18 digits (print at numdgt 17: a double read back exactly), the run's
* supply and temperature that select the corner's block, the transients of each part
set numdgt=17
let of_nom_vdd = of_run_vdd
print of_nom_vdd
let of_nom_temp = of_run_temp
print of_nom_temp
let of_i = 0
while of_i lt 5
  let of_nom_n_$&of_i = of_n[of_i]
  print of_nom_n_$&of_i
  let of_nom_tn0_$&of_i = of_tn0[of_i]
  print of_nom_tn0_$&of_i
  let of_nom_tnt_$&of_i = of_tnt[of_i]
  print of_nom_tnt_$&of_i
  let of_nom_gn_$&of_i = of_gn[of_i]
  print of_nom_gn_$&of_i
  let of_nom_vd_nom_$&of_i = of_vd_nom[of_i]
  print of_nom_vd_nom_$&of_i
  let of_nom_pn0_$&of_i = of_pn0[of_i]
  print of_nom_pn0_$&of_i
  let of_nom_pnt_$&of_i = of_pnt[of_i]
  print of_nom_pnt_$&of_i
  let of_i = of_i + 1
end
set numdgt=10
echo "of_transients = $&of_ntran"
* where they went: the n search, T_nom(n), T_nom(0), B's T_nom(-n)
let of_x = of_nt_n
echo "of_tran_n = $&of_x"
let of_x = of_nt_tnt - of_nt_n
echo "of_tran_tnt = $&of_x"
let of_x = of_nt_tn0 - of_nt_tnt
echo "of_tran_tn0 = $&of_x"
let of_x = of_nt_nom - of_nt_tn0
echo "of_tran_tnb = $&of_x"
echo "of_unresolved = $&of_unres"
echo "of_nonmonotonic = $&of_nonmono"
echo "of_nominal_only = 1"
else
* ==== a mismatch sample
* ---- 1. the nominal pass of this run's corner, as generated (make offset-nominal): the block of
* benches/offset_nominal.inc whose supply and temperature are the run's sets of_n, of_tn0, of_tnt,
* of_gn, of_vd_nom, of_pn0, of_pnt and of_nom_unres and prints its corner and slicer cell digests
* (ofnom lines)
.include benches/offset_nominal.inc
.include benches/offset_nominal_check.inc
* ---- 2. the sample, mismatch as the run was loaded (its DACs at code 0 read above)
* the trim at y = 0
let of_odd = 1
let tr_ns = 5
let tr_half = 0.5
.include benches/offset_trim_init.inc
while tr_all eq 0
  let of_codes = tr_c
  let of_ye = 0
  let of_yo = 0
  .include benches/offset_decide.inc
  let tr_ones = of_dec
  .include benches/offset_trim_step.inc
end
let of_trim = tr_trim
let of_fail = tr_fail
let of_trim_ta = tr_ta
let of_trim_nb = tr_nb
let of_nt_trim = of_ntran
let of_top = of_trim + of_sgn*of_n
if (vecmax(of_top) gt 127) or (vecmin(of_top) lt -128)
  echo "error: offset: a slicer's top point (trim + n, B's trim - n) lies beyond the codes"
  quit 1
end
* the sample's DACs (mV) at the trim, at the trim search's other code and at the top points
let of_codes = of_trim
.include benches/offset_dacop.inc
let of_vd_tr = of_vd
let of_codes = of_trim_nb
.include benches/offset_dacop.inc
let of_vd_tnb = of_vd
let of_codes = of_top
.include benches/offset_dacop.inc
let of_vd_top = of_vd
* thresholds at the trim: bracketed by the trim between 0 and one step to its side (a trim that
* failed: the full range)
let of_base = of_trim
let of_need = 1 + 0*vector(5)
let of_s = abs(of_gn)*abs(of_vd_tnb - of_vd_tr)/1000
let of_s = of_s + (of_s lt of_bin)*(of_bin - of_s)
let of_nstep = ceil(log(of_s/of_bin)/log(2))
let of_half = of_bin*2^of_nstep/2
let of_ctr = (1 - 2*of_trim_ta)*of_half*(1 - of_fail)
let of_half = of_half*(1 - of_fail) + of_half0*of_fail
let of_nstep = of_nstep*(1 - of_fail) + of_nstep0*of_fail
.include benches/offset_thresholds.inc
let of_t0 = of_thr
let of_nt_t0 = of_ntran
* at the top point (A at trim + n beside B at trim - n, E at trim + n_E): predicted from the
* threshold at the trim, the sample's own DAC outputs and the nominal gain, searched +-16 mV around
* it on the lattice of the thresholds at the trim (bin ends at odd multiples of 0.0625 mV)
let of_base = of_top
let of_p = of_t0 + of_gn*(of_vd_top - of_vd_tr)/1000
let of_ctr = of_bin*floor((of_p - of_hp - of_bin/2)/of_bin + 0.5) + of_bin/2 + of_hp
let of_half = of_hp + 0*vector(5)
let of_nstep = of_np + 0*vector(5)
.include benches/offset_thresholds.inc
let of_tt = of_thr
let of_ptt = of_p
let of_nt_tt = of_ntran
* the data DACs' outputs at every code of the range each uses (operating points): A at trim + j,
* B at trim - n + j (j = 0..n, each DAC held at its range's end beyond its n), E's DAC at its trim
let of_lo = of_trim - (of_sgn lt 0)*of_n
let of_j = 0
let of_nmax = vecmax(of_n*(1 - of_e))
while of_j le of_nmax
  let of_codes = of_trim
  let of_i = 0
  while of_i lt 4
    let of_codes[of_i] = of_lo[of_i] + of_j
    if of_j gt of_n[of_i]
      let of_codes[of_i] = of_lo[of_i] + of_n[of_i]
    end
    let of_i = of_i + 1
  end
  .include benches/offset_dacop.inc
  let of_v0 = of_vd[0]
  let of_v1 = of_vd[1]
  let of_v2 = of_vd[2]
  let of_v3 = of_vd[3]
  echo "ofdac $&of_j $&of_v0 $&of_v1 $&of_v2 $&of_v3"
  let of_j = of_j + 1
end

* ---- 3. the raw figures, for nattap.offset_bench
let of_i = 0
while of_i lt 5
  let of_x = of_trim[of_i]
  echo "of_trim_$&of_i = $&of_x"
  let of_x = of_fail[of_i]
  echo "of_fail_$&of_i = $&of_x"
  let of_x = of_n[of_i]
  echo "of_n_$&of_i = $&of_x"
  let of_x = of_sgn[of_i]
  echo "of_side_$&of_i = $&of_x"
  let of_x = 1000*of_tn0[of_i]
  echo "of_tn0_$&of_i = $&of_x"
  let of_x = 1000*of_tnt[of_i]
  echo "of_tnt_$&of_i = $&of_x"
  let of_x = 1000*of_t0[of_i]
  echo "of_t0_$&of_i = $&of_x"
  let of_x = 1000*of_tt[of_i]
  echo "of_tt_$&of_i = $&of_x"
  let of_x = of_vd_nom[of_i]
  echo "of_dac0_nom_$&of_i = $&of_x"
  let of_x = of_vd_sample[of_i]
  echo "of_dac0_$&of_i = $&of_x"
  let of_x = of_gn[of_i]
  echo "of_gain_nom_$&of_i = $&of_x"
  let of_x = 1000*of_pn0[of_i]
  echo "of_pred_tn0_$&of_i = $&of_x"
  let of_x = 1000*of_pnt[of_i]
  echo "of_pred_tnt_$&of_i = $&of_x"
  let of_x = 1000*of_ptt[of_i]
  echo "of_pred_tt_$&of_i = $&of_x"
  let of_i = of_i + 1
end
echo "of_transients = $&of_ntran"
* where they went: the trim, the thresholds at the trim, at the top point
let of_x = of_nt_trim
echo "of_tran_trim = $&of_x"
let of_x = of_nt_t0 - of_nt_trim
echo "of_tran_t0 = $&of_x"
let of_x = of_nt_tt - of_nt_t0
echo "of_tran_tt = $&of_x"
* the decisions still between 10 and 90 % of vdd at their read: the sample's and the pass's
let of_x = of_unres + of_nom_unres
echo "of_unresolved = $&of_x"
echo "of_nonmonotonic = $&of_nonmono"
echo "of_done = 1"
end
rusage
.endc
.end
