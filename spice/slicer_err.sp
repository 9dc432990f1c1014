* slicer_err: the error slicer. One StrongARM with a threshold pair twice
* as wide (m = 2), so its threshold step is twice a data slicer's step from
* the same DAC, and its SR latch. e = 1 when v(inp)-v(inn) > 2G*(v(tp)-v(tn)).
.subckt slicer_err inp inn tp tn ck e vdd_slc vss
xs inp inn tp tn ck op on vdd_slc vss strongarm m=2
xl on op e e_n vdd_slc vss srlatch
.ends slicer_err
