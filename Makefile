# mamcp build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/mamcp.toml
BENCH ?= pump
CORNER ?= tt
VENV = build/venv

# Put the project's own Python first, so that every bench's measurement script finds numpy.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv lock layout test bench signoff crossings clean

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

# copy the locked limits from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

# unit tests of the measurement code
test: venv
	python -m pytest -q tests

# one bench at one corner
bench: venv layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off, every configuration
signoff: venv layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

# every built row's bench once at the crossings, recorded in doc/crossings.rst (about an hour on 8 cores)
crossings: venv layout
	python -m mamcp.crossings

clean:
	rm -rf build
