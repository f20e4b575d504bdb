SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bafra.toml
SCHEMATICS := $(wildcard schematic/*.sch)
NETLISTS := $(patsubst schematic/%.sch,build/%.spice,$(SCHEMATICS))
XSCHEM := xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x --tcl 'set undo_type memory'
SIM := build/signoff/bafra.sim
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

.PHONY: all setup netlists unit signoff test main plots clean dev block-corners crossings quad-seeds logic flow

all: netlists

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

# NETLISTS
netlists: $(NETLISTS)

build/%.spice: schematic/%.sch xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: netlists
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "---- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -q -E "^SIGNOFF (PASS|OPEN)" || { echo "sign-off failed"; exit 1; }

test: setup netlists unit signoff

# MAIN JOB: the typical-corner loop, its progress and its lock plot
main: setup netlists
	$(PYTHON) -m bafra.main

# Plots from the run folders of the last whole sign-off run (make signoff or make test)
RUN := build/signoff/bafra/spec
plots: setup
	$(PYTHON) -m bafra.plots tuning $(RUN)/vco/tt $(RUN)/vco/ss $(RUN)/vco/ff doc/plots/tuning.png
	$(PYTHON) -m bafra.plots lock $(RUN)/loop/ff doc/plots/lock_ff.png
	$(PYTHON) -m bafra.model_plots noise $(RUN)/model/tt doc/plots/phase_noise_tt.png
	$(PYTHON) -m bafra.model_plots bandwidth $(RUN)/model/tt $(RUN)/model/ss $(RUN)/model/ff doc/plots/bandwidth.png

# LOGIC: the cocotb cases around the behavioural analog side and the reset test, in Icarus
logic: setup
	$(PYTHON) benches/logic.py

# FLOW: the logic through the stock OpenROAD flow on ASAP7 in build/flow, its routed timing and the layout picture
flow:
	$(PYTHON) benches/flow.py
	$(PYTHON) -m bafra.flow picture build/flow doc/plots/logic_layout.png

# BLOCK BENCHES AT ANY CORNER OR CROSSING
# make dev BENCH=ring_tb CORNER=ss writes and runs build/dev/ring_tb/ss/
BENCH ?=
CORNER ?= tt
dev: $(NETLISTS)
	@test -n "$(BENCH)" || { echo "usage: make dev BENCH=NAME [CORNER=tt]"; exit 2; }
	$(PYTHON) -m bafra.devbench run $(BENCH) --corner $(CORNER)

# CROSSINGS
# Every run records its status and output and never stops make. The summary fails if any run failed.
CORNER_NAMES := tt ss ff
CROSSING_NAMES := ss_hot ff_cold ff_hot_low ss_fast_rc ff_slow_rc
CROSSING_BENCHES := bias_tb divider_tb filter_tb pfd_tb pump_tb quadbuf_tb receiver_tb ring_steer_cold
BLOCK_BENCHES := $(CROSSING_BENCHES) ring_start ring_drift ring_tb
DEV_INPUTS := $(NETLISTS) $(wildcard netlist/*.sp) $(wildcard benches/dev/*.sp) bafra/decks.py bafra/devbench.py
RECORD = $(PYTHON) -m bafra.devbench record --folder $(@D) --label

crossing_runs = $(foreach corner,$(CROSSING_NAMES),$(foreach bench,$(1),build/crossings/$(bench)/$(corner)/status))
CROSSING_DEV_RUNS := $(call crossing_runs,$(CROSSING_BENCHES))
CROSSING_STARTUP_RUNS := $(call crossing_runs,startup)
CROSSING_VCO_RUNS := $(call crossing_runs,vco)

crossings: $(CROSSING_DEV_RUNS) $(CROSSING_STARTUP_RUNS) $(CROSSING_VCO_RUNS)
	$(PYTHON) -m bafra.devbench summary build/crossings $^

$(CROSSING_DEV_RUNS): build/crossings/%/status: $(DEV_INPUTS)
	$(RECORD) "dev $(*D) at $(*F)" -- $(PYTHON) -m bafra.devbench run $(*D) --corner $(*F) --folder $(@D)

# A missing start-up bench is recorded as a failed run
$(CROSSING_STARTUP_RUNS): build/crossings/startup/%/status: $(NETLISTS) $(wildcard netlist/*.sp) $(wildcard bafra/*.py) $(wildcard benches/startup.py)
	$(RECORD) "startup at $*" -- $(PYTHON) benches/startup.py --corner $* --folder $(@D)

$(CROSSING_VCO_RUNS): build/crossings/vco/%/status: $(NETLISTS) $(wildcard netlist/*.sp) $(wildcard bafra/*.py) benches/vco.py
	$(RECORD) "vco at $*" -- $(PYTHON) benches/vco.py --corner $* --folder $(@D)

# Every block bench at every corner and crossing, the oscillator bench left out
BLOCK_RUNS := $(foreach corner,$(CORNER_NAMES) $(CROSSING_NAMES),$(foreach bench,$(BLOCK_BENCHES),build/block-corners/$(bench)/$(corner)/status))

block-corners: $(BLOCK_RUNS)
	$(PYTHON) -m bafra.devbench summary build/block-corners $^

$(BLOCK_RUNS): build/block-corners/%/status: $(DEV_INPUTS)
	$(RECORD) "dev $(*D) at $(*F)" -- $(PYTHON) -m bafra.devbench run $(*D) --corner $(*F) --folder $(@D)

clean:
	rm -rf build

# QUADRATURE OVER 200 SEEDS (outside CI; about 21 CPU minutes at tt)
quad-seeds: setup netlists
	mkdir -p build/quad-seeds
	set -o pipefail; $(PYTHON) benches/quad.py --corner tt --seeds 200 --folder build/quad-seeds/tt | tee build/quad-seeds/tt.txt
