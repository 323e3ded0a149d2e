# quillane receiver slice
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build
STAMP := $(BUILD)/.deps

.PHONY: all deps model test lane check signoff pending tables plots clean

all: model

# Tools and packages
$(STAMP): requirements.txt
	@mkdir -p $(BUILD)
	@if command -v apt-get >/dev/null && [ "$$(id -u)" = 0 ]; then \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq && apt-get install -y -qq --no-install-recommends cmake g++ make patch rsync >/dev/null; \
	fi
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@for tool in ngspice $(SIGNOFF) cmake g++; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

deps: $(STAMP)

# C++ measurement and model
model: $(STAMP)
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j 4

# Unit tests
test: model
	ctest --test-dir $(BUILD)/model --output-on-failure
	$(PYTHON) -m pytest -q tests

# Lane at typical, on transistors
lane: model
	$(SIGNOFF) sim signoff/quillane.toml lane --corner typical

# Sign-off on every configuration
signoff: model
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

# Generated views, kept in the tree
tables: $(STAMP)
	$(PYTHON) tables/sweep.py

plots: $(STAMP)
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) tools/channel/plot_loss.py
	$(PYTHON) tools/frontend/plot_peaking.py
	$(PYTHON) benches/lane/plot_eye.py build/lane/typical doc/plots/eye_typical.png

clean:
	rm -rf $(BUILD)
