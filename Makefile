# Torrix build and sign-off

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/torrix.toml
RUN_TT  := build/signoff/torrix.sim.chaos/spec/chaos/tt

include model/model.mk

.PHONY: all logic sim test signoff check clean

# simulate the whole circuit at typical, then keep its bits and a plot of x1
all: sim

logic: logic_cosim

sim: logic
	$(SIGNOFF) sim $(CONFIG) chaos --corner tt --samples 0
	$(PYTHON) measure/plot_run.py $(RUN_TT)/run_a.dat build/torrix_tt

test: logic model
	$(PYTHON) -m pytest -q tests

signoff: logic model
	$(SIGNOFF) run $(CONFIG)

# build everything from source, sign off, then run the project's own tests
check: logic model
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(PYTHON) -m pytest -q -rxX tests || status=1; \
	exit $$status

clean:
	rm -rf build
