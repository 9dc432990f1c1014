* offset_nominal_model: a small stand-in for a kit model file that a run's header names
* (tests/test_offset_nominal.py: its digest, and that of the file it includes, guard the nominal)
.include "offset_nominal_model_sub.spice"
.param case_vth0 = 0.45
