# quillane receiver slice
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

BUILD := build
VENV := $(BUILD)/venv
BASE_PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LANE_OUT := $(BUILD)/lane/typical
DEPS_STAMP := $(VENV)/.requirements
PLOTS_STAMP := $(VENV)/.plots

# Tools the build, tests and plots call, as command:apt-package
APT_TOOLS := ngspice:ngspice cmake:cmake ctest:cmake g++:g++ make:make patch:patch rsync:rsync \
  verilator:verilator iverilog:iverilog vvp:iverilog yosys:yosys
# The plots extra, kept out of CI
PLOT_PACKAGES := matplotlib>=3.7

# Every recipe runs with the venv first on PATH. The decks call `shell python3` and the lane
# bench is `python3 benches/lane/lane.py`, so signoff's runs must find the venv's python3 too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps model test lane check signoff pending tables phase crossed plots plot-loss plot-peaking plot-eye plot-ramps clean

all: model

# Tools and packages
$(DEPS_STAMP): requirements.txt
	@missing=""; \
	for pair in $(APT_TOOLS); do \
	  command -v "$${pair%%:*}" >/dev/null || missing="$$missing $${pair#*:}"; \
	done; \
	$(BASE_PYTHON) -c "import ensurepip, venv" 2>/dev/null || missing="$$missing python3 python3-venv"; \
	if [ -n "$$missing" ]; then \
	  if [ "$$(id -u)" != 0 ] || ! command -v apt-get >/dev/null; then \
	    echo "missing apt packages:$$missing (install them, or run make as root where apt-get is present)"; \
	    exit 1; \
	  fi; \
	  echo "== apt-get install$$missing"; \
	  export DEBIAN_FRONTEND=noninteractive; \
	  apt-get update -qq; \
	  apt-get install -y -qq --no-install-recommends $$missing >/dev/null; \
	fi
	@for pair in $(APT_TOOLS); do \
	  command -v "$${pair%%:*}" >/dev/null || { echo "missing tool: $${pair%%:*}"; exit 1; }; \
	done
	@command -v $(SIGNOFF) >/dev/null || { echo "missing tool: $(SIGNOFF), the sign-off command installed on the machine"; exit 1; }
	@mkdir -p $(BUILD)
	@[ -x $(VENV)/bin/python3 ] || $(BASE_PYTHON) -m venv $(VENV)
	@[ "$$(command -v python3)" = "$(abspath $(VENV))/bin/python3" ] || \
	  { echo "python3 on PATH is $$(command -v python3), not the venv's"; exit 1; }
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

deps: $(DEPS_STAMP)

# C++ measurement and model
model: $(DEPS_STAMP)
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/model -j 4

# Unit tests
test: model
	ctest --test-dir $(BUILD)/model --output-on-failure --no-tests=error
	python3 -m pytest -q tests

# Lane at typical, on transistors
lane: model
	$(SIGNOFF) sim signoff/quillane.toml lane --corner typical --out $(LANE_OUT)

# Sign-off on every configuration, each run whatever the one before gave
signoff: model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The pending list is printed after a failed test or sign-off too, and the failure kept
check:
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Fixed sampling phase from the model's ramps at all three corners (block runs of each corner)
phase: model
	python3 benches/model/choose_phase.py

# Crossed corners, kept out of CI; results in doc/crossed_corners.rst
crossed: $(DEPS_STAMP)
	SIGNOFF=$(SIGNOFF) tools/crossed/run.sh

# Generated views, kept in the tree
tables: $(DEPS_STAMP)
	python3 tables/sweep.py

$(PLOTS_STAMP): $(DEPS_STAMP)
	python3 -m pip install -q --disable-pip-version-check "$(PLOT_PACKAGES)"
	@touch $@

$(LANE_OUT):
	$(MAKE) --no-print-directory lane

plots: plot-loss plot-peaking plot-eye plot-ramps

plot-loss: $(PLOTS_STAMP)
	python3 tools/channel/plot_loss.py

plot-peaking: $(PLOTS_STAMP)
	python3 tools/frontend/plot_peaking.py

plot-ramps: $(PLOTS_STAMP) model
	python3 tools/model/plot_ramps.py --corner slow

plot-eye: $(PLOTS_STAMP) model | $(LANE_OUT)
	python3 benches/lane/plot_eye.py $(LANE_OUT) doc/plots/eye_typical.png

clean:
	rm -rf $(BUILD)
