# mamcp build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/mamcp.toml
BENCH ?= pump
CORNER ?= tt
VENV = build/venv

# Put the project's own Python first, so that every bench's measurement script finds numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv lock layout wells ctrl rtl-tb rtl-lint test bench signoff sweeps crossings clean

all: test

# build the Python environment from requirements.txt
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# draw the pump core in Magic from its script
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/mamcp_core.tcl > magic.log 2>&1
	test -s build/layout/mamcp_core.gds

# size the pumped wells' junctions in benches/substrate.inc from the drawn core
wells: venv
	python -m mamcp.wells

# place and route the sequencer and write its transistor netlist to build/ctrl/
ctrl:
	$(PYTHON) flow/ctrl_flow.py

# sequencer testbench and reset test, on the RTL and its netlist
rtl-tb:
	bash rtl/run_tb.sh

# lint the sequencer and its testbenches
rtl-lint:
	verilator --lint-only -Wall rtl/mamcp_ctrl.sv
	verilator --lint-only -Wall --timing --top-module mamcp_ctrl_tb rtl/mamcp_ctrl_tb.sv rtl/mamcp_ctrl.sv
	verilator --lint-only -Wall --timing --top-module mamcp_ctrl_reset_tb rtl/mamcp_ctrl_reset_tb.sv \
		rtl/mamcp_ctrl_reset_lane.sv rtl/mamcp_ctrl.sv

# copy the locked limits from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

# unit tests of the measurement code
test: venv rtl-lint
	python -m pytest -q tests

# one bench at one corner
bench: venv layout ctrl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off, every configuration
signoff: venv layout ctrl
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# the averaged model over load and input at each corner, from the model bench's parameters of the last sign-off
sweeps: venv
	python -m mamcp.sweeps

# every built row's bench once at the crossings, recorded in doc/crossings.rst (about an hour on 8 cores)
crossings: venv layout ctrl
	python -m mamcp.crossings

clean:
	rm -rf build
