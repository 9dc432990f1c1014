* run at tt, 1.8 V, 25 C
* offset_nominal_run: a hand-made run.sp laid out as signoff writes a sample's (header, cells,
* the deck with its includes inlined and the nominal file's block before its check, the
* parameters again), small; tests/test_offset_nominal.py derives the runs' guards from it
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.include offset_nominal_model.spice
.option seed=1 
.temp 25
.param vdd=1.8
.include cells.spice
vdd_slc vdd_slc 0 {vdd}
vmc mcsw 0 {MC_MM_SWITCH}
rmc mcsw 0 1meg
vcke cke_s 0 pulse(0 {vdd} 0.1n 66.67p 66.67p 433.3p 2n)
rcke cke_s ck_e 50
.control
option klu
let of_mc_sample = 1
if of_mc_sample eq 0
tran 5p 1.9n
echo "of_nominal_only = 1"
else
if (abs(of_run_vdd - 1.8) lt 1e-06) and (abs(of_run_temp - 25) lt 1e-06)
set of_nom_corner = tt
let of_nom_found = of_nom_found + 1
echo "ofnom corner tt"
echo "ofnom deck 0123456789abcdef"
let of_nom_unres = 0
let of_n[0] = 4
end
if of_nom_found eq 0
echo "error: offset: no nominal pass for this run's corner: run make offset-nominal"
quit 1
end
tran 5p 1.9n
echo "of_done = 1"
end
.endc
.param vdd=1.8
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.end
