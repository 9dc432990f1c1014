# nattap: set-up, the lane at typical, tests and sign-off.
#   make lane     set up, then run the transistor lane at the typical corner (the main job)
#   make test     set up, then run the project's tests
#   make signoff  the whole sign-off run (every corner; several minutes)
SHELL := /bin/bash
VENV  := .venv
PY    := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup apt lane test signoff generated check-generated plots clean

setup: $(VENV)/.done

apt:
	@if ! command -v patch >/dev/null; then apt-get update -q && apt-get install -y -q patch; fi

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --no-cache-dir --upgrade pip
	$(PY) -m pip install -q --no-cache-dir -r requirements.txt
	touch $@

# generated files: each says it is generated and by what; CI checks they equal a fresh run
generated: setup
	$(PY) channel/gen_channel.py
	$(PY) benches/behav/gen_deser.py > benches/behav/deser.sp

check-generated: setup
	@tmp=$$(mktemp -d); \
	$(PY) benches/behav/gen_deser.py > $$tmp/deser.sp; \
	cmp -s $$tmp/deser.sp benches/behav/deser.sp || { echo "benches/behav/deser.sp differs from its generator"; exit 1; }; \
	rm -rf $$tmp; echo "benches/behav/deser.sp matches its generator (channel/channel.sp: tests/test_channel.py)"

plots: setup
	$(PY) channel/plot_loss.py

lane: setup
	signoff sim signoff/nattap.toml lane --corner tt

test: setup apt check-generated
	$(PY) -m pytest -q

signoff: setup
	signoff run signoff/nattap.toml

clean:
	rm -rf build $(VENV)
