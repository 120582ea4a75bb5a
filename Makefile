# Torrix build and sign-off

PYTHON  ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG  := signoff/torrix.toml
CORE    := signoff/nonlinear_core.toml
RUN_TT  := build/signoff/torrix.sim.chaos/spec/chaos/tt

include model/model.mk

PACKAGES := numpy scipy matplotlib pytest
TOOLS    := ngspice verilator iverilog yosys openroad $(SIGNOFF)

.PHONY: all deps logic layout pictures sim hold-start extracted-run curves logic-bench reset-test flow test signoff check clean

# simulate the whole circuit at typical, then keep its bits and a plot of x1
all: sim

# install the Python packages the scripts import, and stop at once on a missing tool
deps:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || { \
	    echo "installing Python packages: $(PACKAGES)"; \
	    $(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES) || { \
	        echo "missing Python packages; install them with: $(PYTHON) -m pip install $(PACKAGES)"; exit 1; }; }
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { \
	    echo "missing tool: $$tool (the README lists what the project needs)"; exit 1; }; done
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { \
	    echo "$(LAYOUT_PYTHON) has no klayout module; set PYTHON_EXE to a Python that has it"; exit 1; }

# draw the nonlinear core; every signoff run reads these GDS files
layout: deps
	$(LAYOUT_PYTHON) layout/nonlinear_core.py build/layout

# redraw the layout pictures of the datasheet
pictures: layout
	$(LAYOUT_PYTHON) layout/nonlinear_core.py build/layout --pictures doc

# draw the datasheet curves from the last sign-off run; add spectrum to CURVES once the agree bench prints its figure
CURVES ?= x1 squarer tanh
curves: deps
	$(PYTHON) measure/datasheet_plots.py doc --spec build/signoff/torrix/spec --curves $(CURVES)

logic: deps logic_cosim

sim: logic layout
	$(SIGNOFF) sim $(CONFIG) chaos --corner tt --samples 0
	$(PYTHON) measure/plot_run.py $(RUN_TT)/run_a.dat build/torrix_tt

# the hold's own search from rst on transistors at tt, 116 min on two cores; not part of CI
hold-start: logic
	$(PYTHON) benches/hold_start.py

# 10 us of the whole circuit at the slow corner with the extracted tanh cell, squarers and mixer; not part of CI
EXTRACTED_CORNER ?= slow
extracted-run: logic layout
	$(SIGNOFF) extract $(CORE)
	$(PYTHON) benches/extracted_run.py $(EXTRACTED_CORNER)

# the logic's own benches, as the sign-off runs them
logic-bench: deps model
	$(PYTHON) benches/logic.py

reset-test: deps
	$(PYTHON) benches/reset.py

# the logic through the kit's stock OpenROAD flow into build/flow/
flow: deps
	$(PYTHON) benches/flow.py

test: deps logic model
	$(PYTHON) -m pytest -q tests

signoff: deps logic model layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)

# build everything from source, sign off, then run the project's own tests
check: deps logic model layout
	status=0; \
	$(SIGNOFF) run $(CORE) || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(PYTHON) -m pytest -q -rxX tests || status=1; \
	exit $$status

clean:
	rm -rf build
