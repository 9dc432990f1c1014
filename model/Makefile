# nattap receiver model: the C++ core, the IBIS-AMI shared object and the self-test.
#   make -C model            build/model/libnattap_model.a, librx_ami.so, model_selftest
#   make -C model check      build, then run the self-test
#   make -C model ibs        regenerate model/nattap_rx.ibs from model/params/*.json
# Every output goes under build/model at the tree's top (paths relative to this folder).
CXX      ?= g++
CXXFLAGS ?= -O2
override CXXFLAGS += -std=c++17 -fPIC -Wall -Wextra
CPPFLAGS += -Iinclude -Isrc
PYTHON   ?= python3

OUT  := ../build/model
OBJ  := $(OUT)/obj
CORE := json params slicer ctle symbol_lane
CORE_OBJ := $(CORE:%=$(OBJ)/%.o)
HDRS := include/nattap_model.h src/json.h

# the model's kit beside the shared object: nattap_rx.ami and the parameter tables (params/CORNER.json,
# which AMI_Init reads for its corner parameter), and nattap_rx.ibs once generated
KIT := $(OUT)/nattap_rx.ami $(patsubst %,$(OUT)/%,$(wildcard params/*.json nattap_rx.ibs))

.PHONY: all core check ibs clean

all: $(OUT)/libnattap_model.a $(OUT)/librx_ami.so $(OUT)/model_selftest $(KIT)

core: $(OUT)/libnattap_model.a

$(OBJ)/%.o: src/%.cpp $(HDRS) | $(OBJ)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ)/selftest.o: test/selftest.cpp $(HDRS) | $(OBJ)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OUT)/libnattap_model.a: $(CORE_OBJ)
	rm -f $@
	ar rcs $@ $^

# the AMI wrapper exports AMI_Init, AMI_GetWave and AMI_Close only
$(OUT)/librx_ami.so: $(OBJ)/ami.o $(OUT)/libnattap_model.a
	$(CXX) $(CXXFLAGS) -shared -o $@ $(OBJ)/ami.o $(OUT)/libnattap_model.a -Wl,--version-script=src/ami.map

$(OUT)/model_selftest: $(OBJ)/selftest.o $(OUT)/libnattap_model.a
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ):
	mkdir -p $@

$(OUT)/%: %
	@mkdir -p $(dir $@)
	cp $< $@

check: all
	$(OUT)/model_selftest test ../tests/cases

ibs:
	$(PYTHON) gen_ibs.py

clean:
	rm -rf $(OUT)
