* slicer_err: the error slicer. One StrongARM with a threshold pair twice
* as wide (tmul = 2), so its threshold step from the same DAC is about twice a
* data slicer's (measured 2.13..2.44 times over the corners: the wider pair
* also takes more of the tail current), and its SR latch.
* e = 1 when v(inp)-v(inn) > Ge*(v(tp)-v(tn)), Ge = 1.77..1.84.
.subckt slicer_err inp inn tp tn ck e vdd_slc vss
xs inp inn tp tn ck op on vdd_slc vss strongarm tmul=2
xl on op e e_n vdd_slc vss srlatch
.ends slicer_err
