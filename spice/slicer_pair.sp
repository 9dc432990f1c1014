* slicer_pair: the two speculative data slicers of one phase.
* qa = 1 when v(inp)-v(inn) > G*(v(tap)-v(tan)) (driven with +h1 + trim;
*   G = 0.71..0.88 over the corners, see strongarm.sp),
* qb = 1 when v(inp)-v(inn) > G*(v(tbp)-v(tbn)) (driven with -h1 + trim).
* Each StrongARM (tmul = 1) drives its own NAND SR latch; qa/qb hold for 1 ns.
* Wire loads come from the extraction of the drawn block (layout/slicer_pair.tcl).
.subckt slicer_pair inp inn tap tan tbp tbn ck qa qb vdd_slc vss
xsa inp inn tap tan ck oap oan vdd_slc vss strongarm tmul=1
xsb inp inn tbp tbn ck obp obn vdd_slc vss strongarm tmul=1
* outn falls for "above threshold": it sets the latch
xla oan oap qa qa_n vdd_slc vss srlatch
xlb obn obp qb qb_n vdd_slc vss srlatch
.ends slicer_pair
