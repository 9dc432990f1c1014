# rx_ctrl's constraints for the stock flow and for flow/sta.tcl. Times in ns, loads in pF.
current_design rx_ctrl

# clk125 from deser (c250 divided by two): 8 ns; 0.1 ns for its jitter and duty error
create_clock -name clk125 -period 8.0 [get_ports clk125]
set_clock_uncertainty 0.1 [get_clocks clk125]

# q[7:0] and err_s change 1.533..1.870 ns after either clk125 edge (bench deser_timing, every
# corner, doc/notes/deser.md), and the gearbox captures on both edges: the same window from
# each edge, rounded outwards
set deser_in [get_ports {q[*] err_s}]
set_input_delay -clock clk125 -max 1.90 $deser_in
set_input_delay -clock clk125 -min 1.50 $deser_in
set_input_delay -clock clk125 -clock_fall -max 1.90 -add_delay $deser_in
set_input_delay -clock clk125 -clock_fall -min 1.50 -add_delay $deser_in

# the register bus, from a host on clk125: 2 ns after the rising edge, at least 0.5
set bus_in [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk125 -max 2.0 $bus_in
set_input_delay -clock clk125 -min 0.5 $bus_in
# rst_n asserts asynchronously; rst_sync releases it on clk125
set_input_delay -clock clk125 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# deser's outputs are 0.84/1.68 um inverters; the bus is a cell of the kit's own
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# Outputs: the DAC codes and the CTLE code are static levels that the DACs take within the
# settle register's wait (12 cycles, 96 ns); each code bit drives two 16 um inverters of
# thdac's leg drivers (about 0.03 pF with its wire). Every output is held valid 1 ns before the
# next edge, as a register of the same clock would need.
set_output_delay -clock clk125 -max 1.0 [all_outputs]
set_output_delay -clock clk125 -min 0.0 [all_outputs]
set_load 0.03 [all_outputs]

# 5 % on-chip variation on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
