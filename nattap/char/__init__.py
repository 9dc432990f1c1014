"""Characterisation of the lane's blocks for the model, one measurement a module.

Each module writes plain ngspice deck bodies (the caller includes the corner's model header and
the cells' netlist first, as the sign-off tool gives them), and reads the figures back; a figure
that is missing, not a number or out of its sense raises ValueError (or nattap.spice.SpiceError
for a run that failed). Modules: ctle (.ac, .noise, DC sweep and offset of the CTLE at codes
0..7, with the pole-zero fit), dac (static transfer of thdac at every code), thresholds (each
slicer's threshold against its DAC's output, searched in parallel), decision (decision time,
SR latch delay and deser's rank-1 flop setup), clock (clkbuf's delays, duty and skew with its
real loads), ibs (the pads' and termination's capacitance, leg resistance and common mode) and
table (the parameter table, its reach figures and its drift). nattap.model_bench runs them.
"""
