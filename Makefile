# mamcp build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/mamcp.toml
BENCH ?= pump
CORNER ?= tt

.PHONY: all lock test bench signoff clean

all: test

# copy the locked limits from the shared lock
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	$(SIGNOFF) lock

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off, every configuration
signoff:
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
