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
PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# Tools the build, tests and plots call, as command:apt-package
APT_TOOLS := ngspice:ngspice cmake:cmake ctest:cmake g++:g++ make:make patch:patch rsync:rsync \
  verilator:verilator iverilog:iverilog vvp:iverilog stdbuf:coreutils
# Tools installed on the machine with ORFS, not apt packages
MACHINE_TOOLS := openroad yosys klayout
# Headers the layout build compiles against, as file:apt-package
APT_HEADERS := /usr/include/zlib.h:zlib1g-dev /usr/include/libqhull_r/libqhull_r.h:libqhull-dev

# gdstk's C++ library, built from its source package
GDSTK_VERSION := 1.0.2
GDSTK_SHA256 := 50a0c534772a2054e3af88d535d36f1a87756a6eaaf8d8c53f5916f66c5d30b1
GDSTK := $(BUILD)/gdstk
GDSTK_ARCHIVE := $(GDSTK)/gdstk-$(GDSTK_VERSION).tar.gz
GDSTK_STAMP := $(GDSTK)/.installed-$(GDSTK_VERSION)
LAYOUT_DEPS_STAMP := $(VENV)/.layout-requirements
LAYOUT_PROGRAM := $(BUILD)/layout/slicer_bank
LAYOUT_GDS := $(BUILD)/layout/slicer_bank.gds
LAYOUT_NETLIST := $(BUILD)/layout/slicer_bank.spice
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# rx_logic through ORFS
FLOW_OUT := $(BUILD)/flow
FLOW_GDS := $(FLOW_OUT)/results/ihp-sg13g2/rx_logic/base/6_final.gds

# The plots extra, kept out of CI
PLOT_PACKAGES := matplotlib>=3.7

# Every recipe runs with the venv first on PATH. The decks call `shell python3` and the lane
# bench is `python3 benches/lane/lane.py`, so signoff's runs must find the venv's python3 too.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all deps model test lane check signoff pending tables phase crossed channel-check flow layout layout-gds plot-layout plot-flow plots plot-loss plot-peaking plot-eye plot-ramps clean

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
	@for tool in $(MACHINE_TOOLS); do \
	  command -v "$$tool" >/dev/null || { echo "missing tool: $$tool, installed on the machine with ORFS (no apt package)"; exit 1; }; \
	done
	@[ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing ORFS: no Makefile in FLOW_HOME=$(FLOW_HOME)"; exit 1; }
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
lane: model layout
	$(SIGNOFF) sim signoff/quillane.toml lane --corner typical --out $(LANE_OUT)

# Sign-off on every configuration, each run whatever the one before gave
signoff: model layout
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
phase: model layout
	python3 benches/model/choose_phase.py

# Crossed corners, kept out of CI; results in doc/crossed_corners.rst
crossed: $(DEPS_STAMP)
	SIGNOFF=$(SIGNOFF) tools/crossed/run.sh

# Channel pulse at the pads, the block runs' AC sweep against a transient at typical, kept out of CI
channel-check: $(DEPS_STAMP) layout
	python3 tools/channel/compare_pad_pulse.py --corner typical --out $(BUILD)/channel_check/typical

# Generated views, kept in the tree
tables: $(DEPS_STAMP)
	python3 tables/sweep.py

# rx_logic through ORFS's stock flow on 2 threads, after the tspc bench at slow and fast; the flow
# bench runs its own
flow: $(DEPS_STAMP)
	PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 flow/flow.sh $(FLOW_OUT)

# Slicer bank layout
$(LAYOUT_DEPS_STAMP): requirements-layout.txt | $(DEPS_STAMP)
	@missing=""; \
	for pair in $(APT_HEADERS); do \
	  [ -e "$${pair%%:*}" ] || missing="$$missing $${pair#*:}"; \
	done; \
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
	@for pair in $(APT_HEADERS); do \
	  [ -e "$${pair%%:*}" ] || { echo "missing header: $${pair%%:*} ($${pair#*:})"; exit 1; }; \
	done
	python3 -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements-layout.txt
	@touch $@

# pip prepares the package's metadata before it saves the archive, so the backend comes from the venv
$(GDSTK_ARCHIVE): | $(LAYOUT_DEPS_STAMP)
	python3 -m pip download -q --disable-pip-version-check --no-cache-dir --no-deps \
	  --no-binary :all: --no-build-isolation -d $(GDSTK) gdstk==$(GDSTK_VERSION)
	@echo "$(GDSTK_SHA256)  $@" | sha256sum --check --quiet - || { rm -f $@; exit 1; }

$(GDSTK_STAMP): $(GDSTK_ARCHIVE)
	rm -rf $(GDSTK)/source $(GDSTK)/build $(GDSTK)/install $(GDSTK)/.installed-*
	mkdir -p $(GDSTK)/source
	tar -xzf $< -C $(GDSTK)/source --strip-components=1
	cmake -S $(GDSTK)/source -B $(GDSTK)/build -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=OFF \
	  "-DCMAKE_CXX_FLAGS_RELEASE=-O2 -DNDEBUG" "-DCMAKE_C_FLAGS_RELEASE=-O2 -DNDEBUG" \
	  -DCMAKE_INSTALL_PREFIX=$(abspath $(GDSTK)/install) >/dev/null
	cmake --build $(GDSTK)/build --target gdstk -j 4
	cmake --install $(GDSTK)/build >/dev/null
	@touch $@

$(LAYOUT_PROGRAM): $(GDSTK_STAMP) layout/CMakeLists.txt $(wildcard layout/*.cpp layout/*.hpp)
	cmake -S layout -B $(BUILD)/layout -DCMAKE_BUILD_TYPE=Release \
	  -DCMAKE_PREFIX_PATH=$(abspath $(GDSTK)/install) >/dev/null
	cmake --build $(BUILD)/layout -j 4
	@touch $@

# A failed run leaves no GDS behind, so the next make runs it again
$(LAYOUT_GDS): $(LAYOUT_PROGRAM) $(KIT_CELLS)
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_PROGRAM) $@ || { rm -f $@; exit 1; }

# Magic's extraction, taken through signoff with the project's own netlist set aside, then
# its parallel MOS fingers merged; this is the netlist that every bench simulates
$(LAYOUT_NETLIST): $(LAYOUT_GDS) spice/slicer_bank.spice tools/layout/merge_fingers.py signoff/slicer_bank.toml
	$(SIGNOFF) extract -D netlist= signoff/slicer_bank.toml slicer_bank --to $(BUILD)/layout/magic \
	  --out $(BUILD)/layout/extract
	python3 tools/layout/merge_fingers.py $(BUILD)/layout/magic/slicer_bank.spice $@ --cell slicer_bank

layout-gds: $(LAYOUT_GDS)

layout: $(LAYOUT_NETLIST)

plot-layout: $(LAYOUT_GDS)
	$${PYTHON_EXE:-python3} tools/layout/plot_layout.py $(LAYOUT_GDS) doc/plots/slicer_layout.png --pixels 480

$(FLOW_GDS):
	$(MAKE) --no-print-directory flow

# Routed rx_logic, kept out of CI
plot-flow: | $(FLOW_GDS)
	$${PYTHON_EXE:-python3} tools/layout/plot_layout.py $(FLOW_GDS) doc/plots/rx_logic_layout.png --cell rx_logic --pixels 480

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
