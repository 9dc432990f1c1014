# nattap: set-up, the lane at typical, tests and sign-off.
#   make lane       set up and build, then the lane at the typical corner (the main job): it
#                   characterises, budgets, trains the logic on the model, runs the transistor lane
#   make test       set up and build, then the project's tests
#   make signoff    the whole sign-off run of every configuration (every corner; tens of minutes)
#   make params     the model's parameter tables model/params/CORNER.json, from bench `model` at
#                   each corner (generated files, committed), then model/nattap_rx.ibs
#   make model      the C++ model: build/model/libnattap_model.a, librx_ami.so
#   make logic      the logic's Verilator harness build/logic/rx_ctrl_tb (links the model's core)
#   make logic-bench, make reset-test   the logic's benches (also run by sign-off; logic-bench
#                   runs the bench around the model, then prbs_chk's own bench)
#   make plots      the committed plots that come from runs (each names its run)
#   make lane20-corners  the lane on the 20 dB channel at ss_hot, ss_cold and ff_cold (outside CI;
#                   recorded in doc/notes/lane20.md; sign-off runs it at tt)
#   make corners    each block's shortest bench at the crossed corners (outside CI; logs in
#                   build/corners/, recorded in doc/notes/corners.md)
SHELL   := /bin/bash
VENV    := .venv
PY      := $(VENV)/bin/python
CORNERS := tt ss_hot ss_cold ff_cold
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup apt lane test signoff generated check-generated plots clean model logic \
        logic-bench reset-test params corners

setup: $(VENV)/.done

apt:
	@if ! command -v patch >/dev/null; then apt-get update -q && apt-get install -y -q patch; fi

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --no-cache-dir --upgrade pip
	$(PY) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

model:
	$(MAKE) -s -C model

logic: model
	$(MAKE) -s -C tb build

# the slicer pair's layout: build/layout/slicer_pair.gds (Magic); its plot doc/layout_slicer_pair.png
.PHONY: layout layout-png
layout:
	$(MAKE) -s -C layout

layout-png:
	$(MAKE) -s -C layout png

logic-bench: logic
	$(MAKE) -s -C tb bench prbs

reset-test:
	$(MAKE) -s -C tb reset

# the logic through the kit's stock OpenROAD flow into build/flow (about 25 CPU minutes; bench flow
# in signoff/nattap.toml runs the same), then its power at tt with the logic bench's activity
.PHONY: flow
flow: setup model
	$(PY) -m nattap.flow_bench --dir build

# the routed logic's power at tt with the logic bench's activity, on the result of make flow
# (bench flow does the same after its flow): build/flow_power/
.PHONY: flow-power
flow-power: setup model
	$(MAKE) -s -C tb saif
	$(PY) -m nattap.flow_power

# generated files: each says it is generated and by what; CI checks they equal a fresh run
generated: setup
	$(PY) channel/gen_channel.py
	$(PY) channel/gen_channel.py --loss-db 20
	$(PY) benches/behav/gen_deser.py > benches/behav/deser.sp

check-generated: setup
	@tmp=$$(mktemp -d); \
	$(PY) benches/behav/gen_deser.py > $$tmp/deser.sp; \
	cmp -s $$tmp/deser.sp benches/behav/deser.sp || { echo "benches/behav/deser.sp differs from its generator"; exit 1; }; \
	rm -rf $$tmp; echo "benches/behav/deser.sp matches its generator (channel/channel.sp and channel_20db.sp: tests/test_channel.py)"

# the model's tables: bench model at each corner writes its table into its run folder
params: setup model
	@mkdir -p build/params model/params
	@for c in $(CORNERS); do rm -rf build/params/$$c; \
	  signoff sim signoff/nattap.toml model --corner $$c --out build/params/$$c \
	    > build/params/$$c.log 2>&1 & \
	done; wait
	@for c in $(CORNERS); do \
	  f=build/params/$$c/spec/model/$$c/params.json; \
	  test -s $$f || { echo "bench model wrote no table at $$c: see build/params/$$c.log"; exit 1; }; \
	  cp $$f model/params/$$c.json; echo "model/params/$$c.json written"; \
	done
	$(MAKE) -s -C model ibs

# the main job: exits 0 when the lane ran; the tool's lines say which rows are met or missed.
# It builds all it needs on a fresh clone, the drawn slicer pair's layout included (the lane
# simulates its extraction)
lane: setup model logic layout
	@mkdir -p build
	@s=build/signoff/nattap.sim.lane/spec/lane/tt/lane_summary.json; rm -f $$s; \
	signoff sim signoff/nattap.toml lane --corner tt 2>&1 | tee build/lane_tt.log; \
	if test -s $$s; then echo "the lane ran at tt (summary in $$s); the rows above say met or missed;" \
	  "rows not built yet are listed in signoff/pending"; \
	else echo "the lane did not complete: see build/lane_tt.log"; exit 1; fi

# the lane on the second (20 dB) channel at the corners that CI does not run (bench lane20 runs at tt
# in sign-off): logs in build/lane20_corners/CORNER.log, recorded in doc/notes/lane20.md
LANE20_CORNERS := ss_hot ss_cold ff_cold
.PHONY: lane20-corners
lane20-corners: setup model logic layout
	@mkdir -p build/lane20_corners
	@for c in $(LANE20_CORNERS); do rm -rf build/lane20_corners/$$c; \
	  signoff sim signoff/nattap.toml lane20 --corner $$c --out build/lane20_corners/$$c \
	    > build/lane20_corners/$$c.log 2>&1 & \
	done; wait
	@st=0; for c in $(LANE20_CORNERS); do \
	  f=build/lane20_corners/$$c/spec/lane20/$$c/lane_summary.json; \
	  if test -s $$f; then echo "lane20 $$c: ran (build/lane20_corners/$$c.log)"; \
	  else echo "lane20 $$c: did not complete (build/lane20_corners/$$c.log)"; st=1; fi; \
	done; exit $$st

test: setup apt check-generated model logic
	$(PY) -m pytest -q

signoff: setup model logic layout
	@for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) continue;; esac; \
	  signoff run $$cfg || exit 1; done

# crossed corners (outside CI): each block's shortest bench once at each crossing of the
# specification's ranges; the logs go to build/corners/, and doc/notes/corners.md records them
CROSSED := ss_cold_hv ff_hot_lv ss_hot_rlow ff_cold_rhigh
CROSSED_BENCHES := ctle slicer_dyn clkbuf_timing deser_timing capture model dfe
corners: setup model logic
	@mkdir -p build/corners
	@for c in $(CROSSED); do ( for b in $(CROSSED_BENCHES); do \
	  signoff sim corners/crossed.toml $$b --corner $$c --out build/corners/$${b}_$$c \
	    > build/corners/$${b}_$$c.log 2>&1; \
	  echo "$$b $$c: exit $$? (build/corners/$${b}_$$c.log)"; \
	done ) & done; wait

# bench offset's nominal pass (mismatch off) once a corner, into the generated
# benches/offset_nominal.inc that every mismatch sample of the bench reads (nattap.offset_nominal:
# a nominal-only run of the same deck, signoff sim ... offset --corner C --samples 0, two corners
# side by side; runs in build/offset_nominal/CORNER/). Every corner, or one: CORNER=tt. Run it
# again whenever a slicer cell changes: each sample's post compares the cells' digests.
.PHONY: offset-nominal
offset-nominal: setup
	$(PY) -m nattap.offset_nominal $(if $(CORNER),$(CORNER),$(OFFSET_CORNERS)) -j 2 \
	  --runs build/offset_nominal --out benches/offset_nominal.inc

# bench offset at tt and the extreme corners, 32 mismatch samples each, the corners side by side
# (outside CI; first the nominal pass of each corner, make offset-nominal, which every sample
# reads; runs in build/offset/CORNER/, logs in build/offset/CORNER.log), then the generated
# table model/params/offset_residual.json (nattap.offset_table: per corner the worst residual
# offset, its sigma and the worst DAC step)
.PHONY: offset-corners
OFFSET_CORNERS := tt ss_hot ss_cold ff_cold
OFFSET_SAMPLES := 32
offset-corners: setup offset-nominal
	@mkdir -p build/offset
	@for c in $(OFFSET_CORNERS); do rm -rf build/offset/$$c build/offset/$$c.exit; \
	  ( signoff sim signoff/nattap.toml offset --corner $$c --samples $(OFFSET_SAMPLES) \
	      --out build/offset/$$c > build/offset/$$c.log 2>&1; echo $$? > build/offset/$$c.exit ) & \
	done; wait
	@for c in $(OFFSET_CORNERS); do echo "offset $$c: exit $$(cat build/offset/$$c.exit) (build/offset/$$c.log)"; done
	$(PY) -m nattap.offset_table $(OFFSET_CORNERS:%=build/offset/%) --out model/params/offset_residual.json

# plots that come from runs: channel loss (model), the budget's bathtub at tt and ss_hot (model,
# from the committed tables) and on the 20 dB channel at ff_cold (its least margin), the training trace (bench logic, model); the lane's eye beside the
# AMI model's comes from a lane run: python3 -m nattap.plot_eye RUN_DIR doc/eye_tt.png
TABLES := $(CORNERS:%=model/params/%.json)
plots: setup model logic
	$(PY) channel/plot_loss.py
	@mkdir -p build/plots
	for c in tt ss_hot; do $(PY) -m budget model/params/$$c.json --tables $(TABLES) \
	  --bathtub doc/bathtub_$$c.png --workdir build/plots/$$c || exit 1; done
	$(PY) -m budget model/params/ff_cold.json --tables $(TABLES) --channel channel/channel_20db.sp \
	  --bathtub doc/bathtub20_ff_cold.png --workdir build/plots/ch20_ff_cold
	$(MAKE) -s -C tb bench > build/plots/logic_bench.log
	$(MAKE) -s -C tb plot

clean:
	rm -rf build $(VENV)
