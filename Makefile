# uslock: make help lists every target.
SHELL := /bin/bash
VENV ?= .venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLBACKEND := Agg
BENCH ?= lane
CORNER ?= tt
CONFIG := signoff/uslock.toml

.PHONY: help venv channel sim lane pytest test signoff flow plots scan clean

help:            ## list every target with its effect
	@grep -E '^[a-z0-9-]+:.*##' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 18

venv: $(VENV)/.done   ## make the Python venv with the packages the project imports
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

channel: venv    ## regenerate the channel's SPICE ladder from the Python model
	$(PY) -m model.channel --write benches/channel_ladder.sp

sim: venv        ## run one bench at one corner: make sim BENCH=ring CORNER=tt
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: venv       ## the main job: the whole transistor lane carrying PRBS7 at typical
	signoff sim $(CONFIG) lane --corner tt

lane-2x: venv    ## the whole transistor lane once at slow with every wire load doubled (USLOCK_WSCALE=2; recorded in docs/wire-loads.md, not a sign-off row)
	USLOCK_WSCALE=2 $(PY) -m benches.lane --bench lane --corner slow

model: venv      ## the model bench at one corner: block record, logic on the model, model figures (make model CORNER=slow)
	$(PY) -m benches.lane --bench model --corner $(CORNER)

scan: venv       ## the margin-scan bench at one corner: phase reach over seeds (transistors), bathtub over both DACs (model); make scan CORNER=slow
	$(PY) -m benches.scan --corner $(CORNER)

pytest: venv     ## the project's own tests of its measurement code
	$(PY) -m pytest -q tests

signoff: venv    ## the whole sign-off run (all benches, all corners): every run starts at once (-j 32), and the machine's simulator slots (benches/slots.py) hold it to 8 simulator processes
	USLOCK_JOBS=8 signoff run -j 32 $(CONFIG)

flow: venv       ## the logic through the stock OpenROAD flow (asap7), then OpenSTA at slow and fast (two threads; docs/flow.md)
	$(PY) -m benches.flow

test: pytest rtl-lint signoff   ## the README's test command: pytest, the RTL's lint and synthesis, then the whole sign-off run
	@echo "pending rows (signoff/pending):"; cat signoff/pending

plots: venv      ## the committed PNGs (channel loss, LA eye) from fresh runs
	$(PY) scripts/plot_channel.py
	$(PY) scripts/plot_eye.py

junction: venv   ## drain and source capacitance of nmos_lvt, pmos_lvt (BSIM-CMG, ac) at CORNER
	$(PY) -m benches.junction --corner $(CORNER)

tx-check: venv   ## the bench transmitter into a matched and an open load: launch, polarity, edges
	$(PY) -m benches.tx

rtl-lint:        ## the RTL through verilator -Wall, iverilog -g2012 and Yosys (read_slang, synth)
	verilator --lint-only -Wall rtl/*.sv --top-module uslock_ctrl
	mkdir -p build/rtl && iverilog -g2012 -o build/rtl/uslock_ctrl.vvp rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top uslock_ctrl; synth -top uslock_ctrl"

logic: venv      ## the logic bench: the RTL in Icarus around the loop model, every case
	$(PY) -m benches.logic

fll: venv        ## the FLL closed on transistors (ring, fd, FLL pump, filter), CORNER=tt by default
	$(PY) -m benches.fll --corner $(CORNER)

clean:           ## remove build outputs
	rm -rf build
