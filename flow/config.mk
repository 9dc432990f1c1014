# rx_ctrl through the kit's stock OpenROAD flow (ORFS, platform sky130hd). Read by
# `make -C $FLOW_HOME DESIGN_CONFIG=<this file>` from flow/run.sh; paths come from FLOW_DIR and
# RTL_DIR, which run.sh exports.
export DESIGN_NAME     = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(RTL_DIR)/rx_ctrl.sv $(RTL_DIR)/rst_sync.sv $(RTL_DIR)/gearbox.sv \
                       $(RTL_DIR)/train_seq.sv $(RTL_DIR)/offset_cal.sv $(RTL_DIR)/lms.sv \
                       $(RTL_DIR)/prbs_chk.sv $(RTL_DIR)/regs.sv $(RTL_DIR)/prescale.sv
export SDC_FILE      = $(FLOW_DIR)/rx_ctrl.sdc
# SystemVerilog through yosys-slang (built into this Yosys)
export SYNTH_HDL_FRONTEND = slang

# Yosys's own carry trees: with the platform's full-adder cells lms's 13-bit adds miss 8 ns by
# about 1 ns at ss_100C_1v60 (doc/notes/logic.md)
export ADDER_MAP_FILE :=

# about 5,800 cells after synthesis; 40 % leaves the router room (0 DRC errors by hand)
export CORE_UTILIZATION = 40
export TNS_END_PERCENT  = 100

# Repair and report at both Liberty corners (run.sh names the files, SLOW_LIB and FAST_LIB, and
# times the routed result on the same ones); a hold margin so that the fast corner keeps some
# slack after routing
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SLOW_LIB)
export FAST_LIB_FILES  = $(FAST_LIB)
export HOLD_SLACK_MARGIN = 0.1
# The repair aims 0.1 ns past zero setup slack: without it the routed result kept +0.0024 ns at
# the slow corner (doc/failures.rst F1), which a different router thread count could turn
export SETUP_SLACK_MARGIN = 0.1
