# -----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of KHORIS
# -----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
RTL     := rtl/khoris_ctrl.sv rtl/khoris_cosim.sv

export FLOW_HOME ?= /opt/orfs/flow

.PHONY: setup build rtl test lock model logic flow loop-full crossings crossings-doc layout layout-plot plots signoff clean

# ---- Set-up ------------------------------------------------------------------

setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	@for tool in ngspice iverilog vvp yosys signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	touch $@

# ---- Build -------------------------------------------------------------------

build: setup rtl layout

rtl: $(BUILD)/rtl/khoris_cosim.vvp

$(BUILD)/rtl/khoris_cosim.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ $(RTL)
	yosys -q -p "read_slang rtl/khoris_ctrl.sv; synth -top khoris_ctrl; tee -q -o $(BUILD)/rtl/synth.log stat"

# ---- Tests and runs ----------------------------------------------------------

test: build
	$(PYTHON) -m pytest -q tests

lock: build
	signoff sim signoff/khoris.toml loop --corner $(CORNER)

model: build
	signoff sim signoff/khoris.toml model --corner $(CORNER) --samples 0

logic: build
	signoff sim signoff/khoris.toml logic

# The logic through the OpenROAD flow on two threads, in build/flow
flow: setup
	$(PYTHON) benches/flow.py

# Whole transistor deck through acquisition, gear, the phase step and the
# judged cycles, about 70 CPU minutes at tt; the datasheet records its result.
loop-full: build
	KHORIS_LOOP_FULL=1 signoff sim signoff/khoris.toml loop --corner $(CORNER) --out $(BUILD)/loop_full

# ---- Corner crossings --------------------------------------------------------

CROSSINGS_OUT ?= $(BUILD)/crossings

# Every block bench once at each crossing of the locked corners, three ngspice
# runs at a time, about an hour of wall time; doc/crossings.rst is remade
# from what the runs printed.
crossings: setup
	$(PYTHON) crossings/run.py --out $(CROSSINGS_OUT)
	$(MAKE) crossings-doc

crossings-doc:
	$(PYTHON) crossings/report.py --runs $(CROSSINGS_OUT) --out doc/crossings.rst

# ---- Layout ------------------------------------------------------------------

PYTHON_EXE ?= /opt/eda/bin/python3

layout: $(BUILD)/layout/mring.gds $(BUILD)/layout/mring_lvs.sp

$(BUILD)/layout/mring.gds: layout/mring.py
	$(PYTHON_EXE) layout/mring.py --out $@

# The ring's schematic less the wire loads that the drawn cell carries itself
$(BUILD)/layout/mring_lvs.sp: circuits/mring.sp
	mkdir -p $(@D)
	sed '/^XCw/d' $< > $@

# The committed picture of the layout, remade from the script
layout-plot:
	$(PYTHON_EXE) layout/mring.py --out $(BUILD)/layout/mring.gds --png doc/plots/mring_layout.png

# ---- Datasheet plots ---------------------------------------------------------

# The lock transient from the loop bench's transistor run folder and the phase
# noise by source from a model parameter set with its noise terms. Each stamp
# names its run, so LOOP_LABEL (commit, corner, ring source) and
# PARAMETERS_LABEL must be given.
LOOP_RUN         ?= $(BUILD)/signoff/khoris/spec/loop/$(CORNER)/transistor
PARAMETERS       ?= $(BUILD)/signoff/khoris/spec/model/$(CORNER)/model/parameters.json
LOOP_LABEL       ?=
PARAMETERS_LABEL ?=

plots:
	$(PYTHON) -m khoris.plots --lock $(LOOP_RUN) --lock-run "$(LOOP_LABEL)" \
	    --phase-noise $(PARAMETERS) --phase-noise-run "$(PARAMETERS_LABEL)"

signoff: build
	signoff run signoff/mring.toml
	signoff run signoff/khoris.toml

clean:
	rm -rf $(BUILD)
