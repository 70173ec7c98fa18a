# rostra-lna

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
PYTHON_EXE  ?= /opt/eda/bin/python3
CONFIG      := signoff/rostra_lna.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS       := lna_core lna_filter
CORNER      ?= tt

.PHONY: all setup layout pictures benches touchstone test pytest signoff crossings slow-hot rs-sweep model-curves datasheet rfcmim-run clean

all: benches touchstone

include mk/rtl.mk
include mk/flow.mk

# Python environment for the post scripts and tests
setup: $(VENV)/.done rtl

$(VENV)/.done: pyproject.toml
	@echo "setup: creating $(VENV)"
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .[test]
	@touch $@

# The routed netlist is converted with the project's own package
$(FLOW_WORK)/lna_ctrl.sp: | $(VENV)/.done

# Drawn cells, from their scripts with the kit's PCells
layout:
	@mkdir -p build/gds
	@set -e; for cell in $(CELLS); do $(PYTHON_EXE) layout/$$cell.py; done

# Pictures of the drawn cells for doc/
pictures: layout
	@set -e; for cell in $(CELLS); do $(PYTHON_EXE) layout/png.py $$cell; done

# Every bench once at one corner
BENCHES := sp noise wakeup powerdown function p1db model

benches: setup layout flow
	@set -e; for bench in $(BENCHES); do \
	    echo "benches: $$bench at $(CORNER)"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) | tee build/bench_$$bench.$(CORNER).log | grep -v '^row '; \
	    if grep -q "^$$bench $(CORNER)[^:]*: .*\(error\|failed\|exited\)" build/bench_$$bench.$(CORNER).log; then \
	        echo "benches: $$bench failed at $(CORNER)"; exit 1; fi; \
	done

# Touchstone views of the chain, one folder a corner
touchstone:
	@mkdir -p build/touchstone/$(CORNER)
	cp build/signoff/rostra_lna.sim.sp/spec/sp/$(CORNER)/chain_*.s2p build/touchstone/$(CORNER)/
	@echo "touchstone: build/touchstone/$(CORNER)"

# Tests, then the whole sign-off run
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest tests

# Run every configuration, then fail if any of them failed
signoff: setup layout flow
	@status=0; for config in $(CONFIGS); do \
	    echo "signoff: $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# Shortest benches at the crossings, outside CI
crossings: setup layout flow
	$(SIGNOFF) run crossings/rostra_lna_crossings.toml --out build/crossings

# S-parameters and noise at slow_hot, with each section's gain
slow-hot: setup layout
	$(SIGNOFF) sim $(CONFIG) sp --corner slow_hot | grep -v '^row '
	$(SIGNOFF) sim $(CONFIG) noise --corner slow_hot | grep -v '^row '

# In-band loss against rejection over the resonator's RS
rs-sweep: setup
	$(PYTHON) tools/rs_sweep.py

# The cascade model's curves in both gain modes and its RS sweep at every corner, for the datasheet
MODEL_CORNERS := tt slow_cold slow_hot fast_cold

model-curves: setup layout
	@set -e; for corner in $(MODEL_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/signoff/rostra_lna.sim.model | grep -v '^row '; \
	    mkdir -p build/model/$$corner; \
	    cp build/signoff/rostra_lna.sim.model/spec/model/$$corner/model_curves.csv \
	       build/signoff/rostra_lna.sim.model/spec/model/$$corner/model_curves_low.csv \
	       build/signoff/rostra_lna.sim.model/spec/model/$$corner/rs_sweep.csv build/model/$$corner/; \
	    echo "model-curves: build/model/$$corner"; \
	done

# Datasheet plots and table, from the last sign-off run and the model's curves
datasheet: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .[doc]
	$(PYTHON) tools/datasheet.py

# The chain with the plate and feed inductance of the drawn core's caps
rfcmim-run: setup layout
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(SIGNOFF) extract signoff/lna_filter.toml lna_filter
	$(PYTHON) tools/rfcmim_run.py

clean:
	rm -rf build
