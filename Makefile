# culvref build and test targets

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
CORNER ?= tt
TEMP ?= 27
VDD ?= 3.3

# Python packages live in a virtual environment of the project's own, made on first use,
# because a distribution's Python may refuse a system-wide pip install.
VENV = build/venv
PYTHON = $(VENV)/bin/python
READY = $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the vref deck also prints the VDD current, so idd is not run again
SIM_BENCHES = vref psrr loop startup noise sequencing
CONFIGS = $(wildcard signoff/*.toml)
LOCKED = $(wildcard signoff/*.limits.toml)

# drawn leaves, built before the rules that name them
LEAVES = culvref_core culvref_ctrim culvref_bias culvref_startup
LAYOUT_GDS = $(LEAVES:%=build/layout/%.gds)

# culvref_ctrim's whole-circuit view: Magic's extraction with each leg's series units merged
CTRIM_EXTRACTED = build/layout/culvref_ctrim.merged.spice

.PHONY: all venv build gmid trim-netlist core-netlist ctrim-netlist nominal sim test clean

all: build

$(READY): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

venv: $(READY)

# make test judges the drawn leaves, so the build makes their GDS and culvref_ctrim's merged extraction
build: gmid build/trim/culvref_trim.spice build/core/culvref_core.spice build/ctrim/culvref_ctrim.spice nominal $(LAYOUT_GDS) $(CTRIM_EXTRACTED)

gmid: $(READY)
	$(PYTHON) scripts/gmid.py --out build/gmid

# trim logic: synthesis and its ngspice netlist
build/trim/cells.lib: $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	mkdir -p build/trim
	cp $< $@

build/trim/culvref_trim.json: rtl/culvref_trim.sv scripts/synth_trim.ys build/trim/cells.lib
	yosys -q -s scripts/synth_trim.ys -l build/trim/synth.log

build/trim/culvref_trim.spice: build/trim/culvref_trim.json scripts/trim_netlist.py $(READY)
	$(PYTHON) scripts/trim_netlist.py $< $(PDK_ROOT)/$(PDK) $@

trim-netlist: build/trim/culvref_trim.spice
	cp $< spice/culvref_trim.spice

# core netlist, typed out by its generator
build/core/culvref_core.spice: scripts/core_gen.py $(READY)
	mkdir -p build/core
	$(PYTHON) scripts/core_gen.py $@

core-netlist: build/core/culvref_core.spice
	cp $< spice/culvref_core.spice

# CTAT weight legs, typed out by their generator
build/ctrim/culvref_ctrim.spice: scripts/ctrim_gen.py $(READY)
	mkdir -p build/ctrim
	$(PYTHON) scripts/ctrim_gen.py $@

ctrim-netlist: build/ctrim/culvref_ctrim.spice
	cp $< spice/culvref_ctrim.spice

nominal: $(READY)
	$(PYTHON) scripts/inflection.py --corner tt --out build/inflection

sim: $(READY) $(LAYOUT_GDS) $(CTRIM_EXTRACTED)
	$(PYTHON) scripts/sim_point.py --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) $(SIM_BENCHES)

test: $(READY) build/trim/culvref_trim.spice build/core/culvref_core.spice build/ctrim/culvref_ctrim.spice $(LAYOUT_GDS) $(CTRIM_EXTRACTED)
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

# drawn leaves: each Magic script, then signoff's drawn checks on each leaf's own configuration
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout layout-png

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@
	mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.magic.log 2>&1
	@test -s $@ || { tail -n 20 build/layout/$*.magic.log; echo "layout: Magic wrote no $@" >&2; exit 1; }

$(CTRIM_EXTRACTED): build/layout/culvref_ctrim.gds scripts/ctrim_extract.py build/ctrim/culvref_ctrim.spice $(READY)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) scripts/ctrim_extract.py $< build/ctrim/culvref_ctrim.spice $@

layout: $(LAYOUT_GDS) $(CTRIM_EXTRACTED)
	@set -e; for leaf in $(LEAVES); do \
	  echo "== signoff drawn checks of $$leaf"; \
	  signoff run signoff/$$leaf.toml --only drawn; \
	done

layout-png: $(LAYOUT_GDS)
	@set -e; for leaf in $(LEAVES); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/layout/$$leaf.gds doc/$${leaf}_layout.png; \
	done

# trim logic: Icarus testbench and the OpenROAD flow (its run folders are under build/flow)
.PHONY: logic flow

logic:
	signoff sim signoff/culvref.toml logic

flow:
	signoff sim signoff/culvref.toml flow

# datasheet: doc/datasheet.rst and its plots from the last sign-off runs and the model's seed run
RUN ?= build/signoff
SEEDS ?= build/model/seeds
LABEL ?= last sign-off run
DATASHEET_OPTIONS ?=

.PHONY: datasheet

datasheet: $(READY)
	$(PYTHON) scripts/datasheet.py --run $(RUN) --seeds $(SEEDS) --label "$(LABEL)" $(DATASHEET_OPTIONS)

# VREF model at each corner (with its agreement run), the model over mismatch seeds trimmed by
# both routes, the two-reading route on transistors over more seeds, and the trim picker on the
# model's tt law (MEAS_HOT, when given even empty, selects the two-reading route, and VERIFY,
# when given even empty, checks a reading at the programmed codes)
MODEL_CORNERS = tt,ss_cold,ff_hot
SEED_SAMPLES ?= 20
TC2_SAMPLES ?= 10
# cores for the seed runs, one ngspice thread each
SEED_JOBS ?= 2
MEAS ?=

.PHONY: model model-seeds tc2-seeds trim

# MODEL_PAIR=1 has the bench also run the whole circuit at the predicted TRIM and CTRIM pair,
# which sign-off leaves out for time.
model: $(READY) $(LAYOUT_GDS) $(CTRIM_EXTRACTED)
	MODEL_PAIR=1 signoff sim signoff/culvref.toml model --corner $(MODEL_CORNERS) -j 3 --out build/signoff/model

model-seeds: $(READY)
	rm -rf build/model/seeds
	signoff sim signoff/culvref.toml model_seeds --schematic --corner tt,ss_cold,ff_hot --samples $(SEED_SAMPLES) \
	  -j $(SEED_JOBS) \
	  --out build/signoff/model_seeds

tc2-seeds: $(READY) $(LAYOUT_GDS) $(CTRIM_EXTRACTED)
	signoff sim signoff/culvref.toml tc2 --corner tt,ss_cold,ff_hot --samples $(TC2_SAMPLES) -j $(SEED_JOBS) \
	  --out build/signoff/tc2_seeds

TRIM_OPTIONS = $(if $(filter undefined,$(origin MEAS_HOT)),,--hot "$(MEAS_HOT)") \
  $(if $(filter undefined,$(origin VERIFY)),,--verify "$(VERIFY)")

trim: $(READY)
	$(PYTHON) scripts/trim_pick.py "$(MEAS)" $(TRIM_OPTIONS)
