# tb/: the logic's benches. Every output goes under ../build/logic (paths relative to tb/).
#   make -C tb bench    build, then run the self-checking bench around the model on the four
#                       committed tables (prints case lines, failures = N, cases = M)
#   make -C tb reset    the Icarus reset test (prints unknown_outputs = N, outputs_checked = M)
#   make -C tb prbs     the Icarus bench of prbs_chk alone (prints case lines, prbs_chk_failures = N,
#                       prbs_chk_cases = M)
#   make -C tb build    the Verilator harness ../build/logic/rx_ctrl_tb (bench, spread, train)
#   make -C tb spread   the h1 spread over SEEDS runs at each corner, training on PRBS (31 or 7),
#                       recorded in doc/notes/logic.md
#   make -C tb lint     Verilator --lint-only -Wall on rtl/
#   make -C tb synth    Yosys: generic synthesis, no latches, sky130hd cell count
#   make -C tb plot     doc/training_trace.png from the bench's trace of case converge_tt
#   make -C tb saif     the same harness built with SAIF output, ../build/logic/rx_ctrl_saif (the
#                       logic's activity for the flow's power estimate: make flow-power)
SHELL      := /bin/bash
OUT        := ../build/logic
OBJ        := $(OUT)/obj
MODEL_LIB  ?= ../build/model/libnattap_model.a
MODEL_INC  ?= ../model/include
PARAMS_DIR ?= ../model/params
PREFIX     ?=
SEEDS      ?= 16
PRBS       ?= 31
PYTHON     ?= python3
# Verilator's C++ compile jobs (a build, not a simulation: the one-thread rule is ngspice's)
BUILD_JOBS ?= 4
RTL        := $(sort $(wildcard ../rtl/*.sv))
TB_CPP     := harness.cpp training.cpp bench.cpp train.cpp main.cpp
TB_H       := harness.h training.h bench.h
BIN        := $(OUT)/rx_ctrl_tb
SAIF_BIN   := $(OUT)/rx_ctrl_saif
LIB_HD     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: build bench spread reset prbs lint synth plot clean saif

build: $(BIN)

$(MODEL_LIB):
	$(MAKE) -C ../model core

$(BIN): $(RTL) $(TB_CPP) $(TB_H) $(MODEL_LIB) $(MODEL_INC)/nattap_model.h Makefile
	@mkdir -p $(OBJ)
	verilator --cc --exe --build -j $(BUILD_JOBS) -Wall --top-module rx_ctrl -Mdir $(OBJ) \
	    -CFLAGS "-std=c++17 -O2 -I$(abspath $(MODEL_INC)) -I$(abspath .)" \
	    -LDFLAGS "$(abspath $(MODEL_LIB))" -o $(abspath $(BIN)) \
	    $(RTL) $(abspath $(TB_CPP)) > $(OUT)/verilator.log 2>&1 || { tail -40 $(OUT)/verilator.log; exit 1; }

# the harness with SAIF output (-DNATTAP_SAIF): its own objects, so that the bench's build is unchanged
saif: $(SAIF_BIN)

$(SAIF_BIN): $(RTL) $(TB_CPP) $(TB_H) $(MODEL_LIB) $(MODEL_INC)/nattap_model.h Makefile
	@mkdir -p $(OUT)/obj_saif
	verilator --cc --exe --build -j $(BUILD_JOBS) -Wall --trace-saif --top-module rx_ctrl -Mdir $(OUT)/obj_saif \
	    -CFLAGS "-std=c++17 -O2 -DNATTAP_SAIF -I$(abspath $(MODEL_INC)) -I$(abspath .)" \
	    -LDFLAGS "$(abspath $(MODEL_LIB))" -o $(abspath $(SAIF_BIN)) \
	    $(RTL) $(abspath $(TB_CPP)) > $(OUT)/verilator_saif.log 2>&1 || { tail -40 $(OUT)/verilator_saif.log; exit 1; }

bench: $(BIN)
	$(BIN) bench --params-dir $(PARAMS_DIR) $(if $(PREFIX),--prefix $(PREFIX)) --trace $(OUT)/trace_tt.csv

spread: $(BIN)
	$(BIN) spread --params-dir $(PARAMS_DIR) $(if $(PREFIX),--prefix $(PREFIX)) --seeds $(SEEDS) --prbs $(PRBS)

$(OUT)/reset.vvp: $(RTL) reset_tb.sv
	@mkdir -p $(OUT)
	iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o $@ $(RTL) reset_tb.sv > $(OUT)/iverilog.log 2>&1 \
	    || { cat $(OUT)/iverilog.log; exit 1; }
	@echo "# iverilog: $$(grep -c . $(OUT)/iverilog.log) lines of notes in $(OUT)/iverilog.log"

reset: $(OUT)/reset.vvp
	vvp -n $(OUT)/reset.vvp

$(OUT)/prbs_chk.vvp: ../rtl/prbs_chk.sv prbs_chk_tb.sv
	@mkdir -p $(OUT)
	iverilog -g2012 -Wall -Wno-timescale -s prbs_chk_tb -o $@ ../rtl/prbs_chk.sv prbs_chk_tb.sv \
	    > $(OUT)/iverilog_prbs.log 2>&1 || { cat $(OUT)/iverilog_prbs.log; exit 1; }

prbs: $(OUT)/prbs_chk.vvp
	vvp -n $(OUT)/prbs_chk.vvp

lint:
	verilator --lint-only -Wall --top-module rx_ctrl $(RTL)

synth:
	@mkdir -p $(OUT)
	yosys -q -l $(OUT)/synth.log -p "read_slang $(RTL); synth -top rx_ctrl; check -assert; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; dfflibmap -liberty $(LIB_HD); abc -liberty $(LIB_HD); opt_clean; tee -o $(OUT)/synth_stat.txt stat -liberty $(LIB_HD)" > /dev/null
	@grep -E "cells$$|Chip area" $(OUT)/synth_stat.txt

plot:
	cd .. && $(PYTHON) -m nattap.logic_bench plot build/logic/trace_tt.csv doc/training_trace.png

clean:
	rm -rf $(OUT)
