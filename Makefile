# durbridge build

SHELL := /bin/bash
BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/durbridge.toml

CELLS := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
CELL_NETLISTS := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))
SYMBOLS := $(wildcard xschem/symbols/*.sym)
XSCHEM_HOME := $(abspath $(BUILD)/xschem_home)

RTL := $(wildcard rtl/*.sv)
LANE_LOGIC := $(BUILD)/rtl/lane_logic.vvp
CODE_HOST := $(BUILD)/rtl/code_host.vvp
CODES := $(BUILD)/codes/done
CHANNEL := $(BUILD)/bench/channel.sp
CHANNEL2 := $(BUILD)/bench/channel2.sp

.PHONY: all cells rtl channel codes venv test lane plots datasheet clean

all: cells rtl channel codes

# PYTHON ENVIRONMENT

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# LEAF CELLS
# xschem needs its own folder under HOME, and several starting in one second
# can fail unless undo is kept in memory.

cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch $(SYMBOLS) xschem/xschemrc
	@mkdir -p $(BUILD)/cells $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(BUILD)/cells -N $*.spice $< > $(BUILD)/cells/$*.log 2>&1 \
	  || { cat $(BUILD)/cells/$*.log; exit 1; }
	@grep -q '^\.ends' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# LOGIC

rtl: $(LANE_LOGIC) $(CODE_HOST)

$(LANE_LOGIC): $(RTL) bench/lane_host.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s lane_host bench/lane_host.sv $(RTL)

$(CODE_HOST): $(RTL) bench/code_host.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s code_host bench/code_host.sv $(RTL)

# LOGIC BENCHES
# The logic bench drives txlogic from cocotb, and the reset bench runs the
# Verilog testbench that holds reset from time zero.

LOGIC_IMAGE := $(BUILD)/rtl/logic/txlogic.vvp
RESET_IMAGE := $(BUILD)/rtl/reset/tb_txlogic.vvp

.PHONY: logic_rtl
all: logic_rtl

logic_rtl: $(LOGIC_IMAGE) $(RESET_IMAGE)

$(LOGIC_IMAGE): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s txlogic $(RTL)

$(RESET_IMAGE): $(RTL) tests/tb/tb_txlogic.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s tb_txlogic tests/tb/tb_txlogic.sv $(RTL)

# LOGIC FLOW
# The stock OpenROAD flow on the logic and OpenSTA on its routed result at slow and fast,
# as the flow bench runs them (about 6 minutes at 3 threads). Neither all nor test runs it.

.PHONY: flow

flow: $(VENV)/done
	$(PYTHON) bench/flow.py

# CODE LEVELS
# Deck benches include the levels that the logic drives after reset and a write.

codes: $(CODES)

$(CODES): $(CODE_HOST) durbridge/codes.py
	@mkdir -p $(dir $@)
	python3 -m durbridge.codes --out $(dir $@)
	touch $@

# CHANNEL

channel: $(CHANNEL)

$(CHANNEL): durbridge/channel.py $(VENV)/done
	@mkdir -p $(dir $@)
	$(PYTHON) -m durbridge.channel --out $@

$(CHANNEL2): durbridge/channel.py $(VENV)/done
	@mkdir -p $(dir $@)
	$(PYTHON) -m durbridge.channel --channel reflective --out $@

# PLOTS
# Quick looks at this checkout's last lane and model runs. The committed PNGs come from one
# named signoff run through make datasheet, which refuses a plot drawn from anything else.

LANE_RUN := $(BUILD)/signoff/durbridge.sim.lane/spec/lane/tt_wfac_1.0/lane

plots: doc/img/channel_loss.png doc/img/eye_tt.png doc/img/bathtub.png

doc/img/eye_tt.png: $(LANE_RUN)/eye.npz durbridge/plots.py
	$(PYTHON) -m durbridge.plots --eye $(LANE_RUN) --out $@

# Every signoff sim empties its folder, so both slow corners must come from one run:
# signoff sim signoff/durbridge.toml model --corner ss_hot,ss_cold

MODEL_RUNS := $(BUILD)/signoff/durbridge.sim.model/spec/model

doc/img/bathtub.png: $(MODEL_RUNS)/ss_hot/command.log $(MODEL_RUNS)/ss_cold/command.log durbridge/plots.py durbridge/longrun.py
	$(PYTHON) -m durbridge.plots --bathtub $(MODEL_RUNS)/ss_hot $(MODEL_RUNS)/ss_cold --out $@

doc/img/channel_loss.png: durbridge/channel.py $(VENV)/done
	$(PYTHON) -m durbridge.channel --plot $@

# DATASHEET
# The datasheet, its plots and the README's results from one signoff output folder, named as
# the documents quote it, for example
#   make datasheet RUN=build/signoff/durbridge NAME="signoff run of $(git rev-parse --short HEAD)"
# Every plot keeps the name, and the generator refuses a plot drawn from another run. The
# run's checkout must have no modified tracked file, and doc/margins.rst must come from runs
# of the same commit (make margins RUN=...). make margins writes doc/margins.rst into the
# run's own checkout, which then counts as modified, so the datasheet is drawn in another
# checkout with that document copied in and the run's checkout restored.

RUN ?= $(BUILD)/signoff/durbridge
SHEET_PLOTS := doc/img/channel_loss.png

datasheet: $(VENV)/done $(SHEET_PLOTS)
	@test -n "$(NAME)" || { echo "name the run: make datasheet RUN=<signoff output folder> NAME=<run name>"; exit 1; }
	@test -f $(RUN)/report.json || { echo "$(RUN) is no signoff run output folder"; exit 1; }
	for corner in ss_hot ss_cold tt; do \
	  $(PYTHON) -m durbridge.plots --eye $(RUN)/spec/lane/$$corner/lane --source "$(NAME)" \
	    --title "far-end eye at $$corner, schematic transistors" --out doc/img/eye_$$corner.png || exit 1; \
	done
	$(PYTHON) -m durbridge.plots --eye-map $(RUN)/spec/model/ss_cold --source "$(NAME)" \
	  --out doc/img/eye_map_ss_cold.png
	OPENBLAS_NUM_THREADS=1 $(PYTHON) -m durbridge.plots --bathtub $(RUN)/spec/model/ss_hot $(RUN)/spec/model/ss_cold \
	  --source "$(NAME)" --out doc/img/bathtub.png
	$(PYTHON) -m durbridge.plots --training $(RUN)/spec/logic/tt --corner tt --source "$(NAME)" \
	  --out doc/img/training_tt.png
	$(PYTHON) -m durbridge.datasheet --run $(RUN) --name "$(NAME)" --out doc/datasheet.rst --readme README.md

# EXTENDED RUNS
# Block benches at the crossed corners and the long sweeps at the locked corners, from the
# configuration outside CI. Runs go one at a time, one log each. signoff sim exits 1 on a
# missed row as well as on a crash, so every run goes ahead and the target fails at the end,
# naming the runs to read. The crossed runs leave out settle and lane, which are long runs,
# and padterm and serializer, which run as the sweeps at the locked corners.

EXTENDED := bench/extended.toml
CROSSED_BENCHES := clockpath dcc swing rl deemph cm cmloop duty_detect strongarm model
CROSSED_CORNERS := x_ss_cold_slow_rc x_ff_hot_low_vdd x_ss_hot_fast_rc x_ff_cold_slow_rc
SWEEP_BENCHES := serializer padterm
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

.PHONY: crossed sweeps

crossed: RUN_BENCHES = $(CROSSED_BENCHES)
crossed: RUN_CORNERS = $(CROSSED_CORNERS)
crossed: RUN_WFAC = corner
sweeps: RUN_BENCHES = $(SWEEP_BENCHES)
sweeps: RUN_CORNERS = $(SWEEP_CORNERS)
sweeps: RUN_WFAC = 1.0 2.0

# The crossed corners keep their own wire loads; the sweeps run at both.
crossed sweeps: all $(VENV)/done
	@mkdir -p $(BUILD)/$@; failed=""; \
	for bench in $(RUN_BENCHES); do for corner in $(RUN_CORNERS); do for wfac in $(RUN_WFAC); do \
	  at=""; [ "$$wfac" = corner ] || at="--at wfac=$$wfac"; \
	  echo "$$bench at $$corner $$at"; \
	  signoff sim $(EXTENDED) $$bench --corner $$corner $$at --out $(BUILD)/$@/$$bench.$$corner.$$wfac \
	    > $(BUILD)/$@/$$bench.$$corner.$$wfac.log 2>&1 || failed="$$failed $$bench.$$corner.$$wfac"; \
	done; done; done; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed (logs in $(BUILD)/$@)"; exit 1; fi

# MARGINS
# Every bench with a corner again with every wire load doubled, then doc/margins.rst from
# those runs and the figures at the estimated loads of one signoff run of this commit, for
# example the clean-clone CI run of the release:
#   make margins RUN=<signoff output folder>
# The run's checkout must be at this checkout's HEAD, and neither may have a modified tracked
# file. That is checked before any simulation starts, and again for every run that the table
# quotes.

MARGIN_BENCHES := swing deemph rl cm cmloop settle strongarm duty_detect dcc model lane first_stage

.PHONY: margins

margins: all $(VENV)/done
	$(PYTHON) -m durbridge.margins --check $(RUN)
	@mkdir -p $(BUILD)/margins; failed=""; commit=$$(git rev-parse --short HEAD); \
	runs="--run signoff-run-of-$$commit $(RUN)/spec/values.csv"; \
	for bench in $(MARGIN_BENCHES); do \
	  echo "$$bench with doubled wire loads"; \
	  signoff sim $(CONFIG) $$bench --at wfac=2.0 --out $(BUILD)/margins/$$bench \
	    > $(BUILD)/margins/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  values=$(BUILD)/margins/$$bench/spec/values.csv; \
	  if [ -f $$values ]; then runs="$$runs --run $$bench-wfac2-of-$$commit $$values"; fi; \
	done; \
	$(PYTHON) -m durbridge.margins $$runs --out doc/margins.rst || exit 1; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed (logs in $(BUILD)/margins)"; exit 1; fi

# REFLECTIVE CHANNEL
# The lane on the reflective channel at two corners, outside CI, each in its own folder;
# then doc/second_channel.rst from their logs. Lanes of the first channel at the same
# corners stand beside them when named, each as "corner folder commit", for example
#   make channel2 FIRST="tt build/lane.tt 1a2b3c4 ss_hot build/lane.ss_hot 1a2b3c4"
# signoff sim exits 1 at ss_hot for the tt-only rows that have no figure there, so the
# record judges each run by its log, and the target fails when a lane printed no figures.

CHANNEL2_CORNERS := ss_hot tt
CHANNEL2_RUNS := $(BUILD)/channel2
FIRST ?=

.PHONY: channel2

channel2: all $(CHANNEL2) $(VENV)/done
	@mkdir -p $(CHANNEL2_RUNS); commit=$$(git rev-parse --short HEAD); runs=""; \
	for corner in $(CHANNEL2_CORNERS); do \
	  echo "lane at $$corner on the reflective channel"; \
	  DURBRIDGE_CHANNEL=$(CHANNEL2) signoff sim $(CONFIG) lane --corner $$corner --at wfac=1.0 \
	    --out $(CHANNEL2_RUNS)/lane.$$corner > $(CHANNEL2_RUNS)/lane.$$corner.log 2>&1; \
	  runs="$$runs --run $$corner $(CHANNEL2_RUNS)/lane.$$corner $$commit"; \
	done; \
	set -- $(FIRST); while [ $$# -ge 3 ]; do runs="$$runs --first $$1 $$2 $$3"; shift 3; done; \
	$(PYTHON) -m durbridge.second_channel $$runs --out doc/second_channel.rst

# SEEDED LANE
# The transistor lane at one corner with every device of the driver drawn at one mismatch
# seed, as the swing bench draws that seed, outside CI; the logic trains on the nominal
# model, so the codes are the nominal lane's. For example
#   make seeded_lane SEED=7 CORNER=ss_cold

SEED ?=
CORNER ?= ss_cold

.PHONY: seeded_lane

seeded_lane: all $(VENV)/done
	@test -n "$(SEED)" || { echo "name the mismatch seed: make seeded_lane SEED=N"; exit 1; }
	DURBRIDGE_DRIVER_SEED=$(SEED) signoff sim $(CONFIG) lane --corner $(CORNER) --at wfac=1.0 \
	  --out $(BUILD)/seeded_lane/lane.$(CORNER).seed$(SEED)

# CHECKS

# One BLAS thread, as signoff gives the benches: the long-run tests took twice the CPU
# with a thread a core.
test: all $(VENV)/done
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q tests

lane: all $(VENV)/done
	signoff sim $(CONFIG) lane --corner tt --at wfac=1.0

clean:
	rm -rf $(BUILD)
