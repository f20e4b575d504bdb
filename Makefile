SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/bafra.toml
SCHEMATICS := $(wildcard schematic/*.sch)
NETLISTS := $(patsubst schematic/%.sch,build/%.spice,$(SCHEMATICS))
XSCHEM := xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x --tcl 'set undo_type memory'
SIM := build/signoff/bafra.sim

.PHONY: all setup netlists unit signoff test main plots clean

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

# MAIN JOB: the typical-corner loop and its lock plot
main: setup netlists
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m bafra.plots lock $(SIM).loop/spec/loop/tt doc/plots/lock_tt.png

plots: setup netlists
	signoff sim $(CONFIG) vco --corner tt
	$(PYTHON) -m bafra.plots tuning $(SIM).vco/spec/vco/tt doc/plots/tuning_tt.png
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m bafra.plots lock $(SIM).loop/spec/loop/tt doc/plots/lock_tt.png

clean:
	rm -rf build
