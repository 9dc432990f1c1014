* offset_nominal_cells: a hand-made netlist holding the five slicer cells by name (placeholder
* devices, not the lane's), so that nattap.netid gives them digests (tests/test_offset_nominal.py)
.subckt strongarm inp inn ck outp outn vdd vss
xm1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xm2 outn inn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends strongarm
.subckt srlatch s r q qb vdd vss
xm1 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends srlatch
.subckt slicer_pair inp inn tap tan tbp tbn ck qa qb vdd_slc vss
xa inp inn ck qa qb vdd_slc vss strongarm
.ends slicer_pair
.subckt slicer_err inp inn tp tn ck e vdd_slc vss
xe inp inn ck e eb vdd_slc vss strongarm
.ends slicer_err
.subckt thdac c0 c1 c2 c3 c4 c5 c6 c7 outp outn vdd_dac vss
r1 outp outn 1k
.ends thdac
