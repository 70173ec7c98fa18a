# rostra-lna

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
SIGNOFF     ?= signoff
PYTHON_EXE  ?= /opt/eda/bin/python3
CONFIG      := signoff/rostra_lna.toml
RX2_CONFIG  := signoff/rostra_lna_rx2.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS       := lna_core lna_core2 lna_filter lna_step lna_detect
CORNER      ?= tt

.PHONY: all setup layout pictures benches tone-benches run-bench touchstone test pytest signoff crossings slow-hot rs-sweep model-curves datasheet rfcmim-run yield yield-run stress detect detect-mismatch clean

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

# Drawn cells, from their scripts with the kit's PCells
layout:
	@mkdir -p build/gds
	@set -e; for cell in $(CELLS); do $(PYTHON_EXE) layout/$$cell.py; done

# Pictures of the drawn cells for doc/
pictures: layout
	@set -e; for cell in $(CELLS); do $(PYTHON_EXE) layout/png.py $$cell; done

# The short benches once at one corner, side by side, without the mismatch samples
# Each bench is judged by the exit status of signoff sim, which is non-zero
# when a run fails. Every ngspice run is one thread.
BENCHES := sp noise wakeup powerdown powerdown_lowgain model
RX2_BENCHES := rx2_sp rx2_match rx2_noise rx2_wakeup rx2_powerdown
BENCH_JOBS ?= $(shell nproc)

benches: setup layout flow
	@$(MAKE) --no-print-directory -j $(BENCH_JOBS) $(addprefix bench-,$(BENCHES) $(RX2_BENCHES))

# The chain's transients with a 79 GHz tone at one corner, side by side
# Each takes 5 to 20 minutes of one core at tt, so they are kept out of the
# main target. make test runs them all at their corners.
TONE_BENCHES := wakeup_lowgain function function_lowgain gs_switch p1db p1db_lowgain detect
RX2_TONE_BENCHES := rx2_function

tone-benches: setup layout flow
	@$(MAKE) --no-print-directory -j $(BENCH_JOBS) $(addprefix bench-,$(TONE_BENCHES) $(RX2_TONE_BENCHES))

bench-rx2_%:
	@$(MAKE) --no-print-directory run-bench BENCH_CONFIG=$(RX2_CONFIG) BENCH=rx2_$*

bench-%:
	@$(MAKE) --no-print-directory run-bench BENCH_CONFIG=$(CONFIG) BENCH=$*

run-bench:
	@echo "benches: $(BENCH) at $(CORNER)"
	@$(SIGNOFF) sim $(BENCH_CONFIG) $(BENCH) --corner $(CORNER) --samples 0 > build/bench_$(BENCH).$(CORNER).log 2>&1; status=$$?; \
	grep -v '^row ' build/bench_$(BENCH).$(CORNER).log; \
	if [ $$status -ne 0 ]; then echo "benches: $(BENCH) failed at $(CORNER) (exit $$status)"; exit 1; fi

# Touchstone views of the chain, one folder a corner
touchstone:
	@mkdir -p build/touchstone/$(CORNER)
	cp build/signoff/rostra_lna.sim.sp/spec/sp/$(CORNER)/chain_*.s2p build/touchstone/$(CORNER)/
	@echo "touchstone: build/touchstone/$(CORNER)"

# Tests beside the whole sign-off run
test:
	@$(MAKE) --no-print-directory -j 2 --output-sync=target pytest signoff

pytest: setup
	$(PYTHON) -m pytest tests

# Run every configuration side by side, each one's output kept together
# -k lets every configuration finish, and make still fails if any failed.
SIGNOFF_RUNS := $(addprefix signoff-,$(basename $(notdir $(CONFIGS))))

signoff: setup layout flow
	@$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) --output-sync=target SIGNOFF_SHARED=1 $(SIGNOFF_RUNS)

# Cores and priority of each configuration's run when they run side by side
# The strong-drive runs are the longest transients, about an hour of one core
# each, so their configuration runs at normal priority and every other run at
# nice 5, which leaves them a whole core each. The single channel's run holds
# most of the rest of the work, so it keeps every core, and the other runs
# take one or two each. A run started alone (make signoff-NAME) takes every
# core at normal priority.
SIGNOFF_SIDE_lna_detect        := nice -n 5 $(SIGNOFF) run -j 2
SIGNOFF_SIDE_rostra_lna        := nice -n 5 $(SIGNOFF) run
SIGNOFF_SIDE_rostra_lna_stress := $(SIGNOFF) run -j 2
SIGNOFF_SIDE_OTHER             := nice -n 5 $(SIGNOFF) run -j 1

signoff-%:
	@echo "signoff: signoff/$*.toml"
	@$(if $(SIGNOFF_SHARED),$(or $(SIGNOFF_SIDE_$*),$(SIGNOFF_SIDE_OTHER)),$(SIGNOFF) run) signoff/$*.toml

# Shortest benches at the crossings, outside CI
crossings: setup layout flow
	$(SIGNOFF) run crossings/rostra_lna_crossings.toml --out build/crossings
	$(SIGNOFF) run crossings/rostra_lna_rx2_crossings.toml --out build/crossings_rx2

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

# Mismatch spread over fixed-seed samples, outside CI
# Sample k of a run with --seed N has the seed N x 10000 + k, so seed 1 draws
# samples 10001 to 10100, none of them the 1 to 10 that CI runs.
YIELD_SEED    := 1
YIELD_SAMPLES := 100
YIELD_CORNERS := tt slow_hot fast_cold

yield: setup layout
	@rm -rf build/yield
	@mkdir -p build/yield
	@set -e; for corner in $(YIELD_CORNERS); do \
	    $(MAKE) --no-print-directory yield-run RUN=yield_$$corner RUN_CONFIG=$(CONFIG) RUN_BENCH=yield RUN_CORNER=$$corner; \
	done
	@$(MAKE) --no-print-directory yield-run RUN=match_tt RUN_CONFIG=$(RX2_CONFIG) RUN_BENCH=rx2_match RUN_CORNER=tt
	$(PYTHON) tools/yield_table.py build/yield

# One sampled run, with its command, exit status and times beside it
# signoff sim exits 1 when a sample misses a row, which is a result here, so
# the table script judges whether every sample ran.
yield-run:
	@echo "yield: $(RUN_BENCH) at $(RUN_CORNER), $(YIELD_SAMPLES) samples, seed $(YIELD_SEED)"
	@command="$(SIGNOFF) sim $(RUN_CONFIG) $(RUN_BENCH) --corner $(RUN_CORNER) --samples $(YIELD_SAMPLES) --seed $(YIELD_SEED) -j 2 --out build/yield/$(RUN)"; \
	echo "$$command" > build/yield/$(RUN).cmd; \
	status=0; /usr/bin/time -f '%e %U %S' -o build/yield/$(RUN).time $$command > build/yield/$(RUN).log 2>&1 || status=$$?; \
	echo $$status > build/yield/$(RUN).status; \
	tail -n 1 build/yield/$(RUN).log

# Strong drive, overload recovery and the supply edges at tt and slow_hot, outside CI
# CI runs the first two at fast_cold alone. A row missed here is printed, and
# the target fails only when a run fails.
STRESS_CONFIG  := signoff/rostra_lna_stress.toml
STRESS_BENCHES := overload overload_lowgain
STRESS_CORNERS := tt,slow_hot
STRESS_OUT     ?= build/signoff/stress
STRESS_JOBS    ?= 2

stress: setup layout
	$(SIGNOFF) sim $(STRESS_CONFIG) $(STRESS_BENCHES) -j $(STRESS_JOBS) --corner $(STRESS_CORNERS) --samples 0 --out $(STRESS_OUT)
	$(SIGNOFF) sim $(CONFIG) supply_edge --corner $(STRESS_CORNERS) --samples 0 --out $(STRESS_OUT)/supply_edge
	@for log in $(STRESS_OUT)/spec/*/*/post.log $(STRESS_OUT)/supply_edge/spec/*/*/post.log; do \
	    echo "stress: $$log"; grep -E ' = |^stress: ' $$log; \
	done

# The detector's quiet frame and the automatic step at tt and slow_hot, outside CI
# CI runs both at fast_cold alone. A row missed here is printed, and the
# target fails only when a run fails.
DETECT_BENCHES := detect_quiet auto_function
DETECT_CORNERS := tt,slow_hot
DETECT_OUT     ?= build/signoff/detect
DETECT_JOBS    ?= 2

detect: setup layout flow
	$(SIGNOFF) sim $(CONFIG) $(DETECT_BENCHES) -j $(DETECT_JOBS) --corner $(DETECT_CORNERS) --samples 0 --out $(DETECT_OUT)
	@for log in $(DETECT_OUT)/spec/*/*/run.log $(DETECT_OUT)/spec/*/*/post.log; do \
	    test -f $$log || continue; \
	    echo "detect: $$log"; grep -E '^[a-z][a-z0-9_]* += ' $$log; \
	done
	@$(MAKE) --no-print-directory detect-mismatch

# The detector cell's trips over mismatch samples at tt, outside CI
# A sample whose SAT is high from the lowest level or never rises is a
# result here, so the run's misses are printed and do not stop the target.
DETECT_SAMPLES ?= 20

detect-mismatch: setup layout
	-$(SIGNOFF) sim signoff/lna_detect.toml cell --corner tt --samples $(DETECT_SAMPLES) -j $(DETECT_JOBS) --out $(DETECT_OUT)/cell
	@for log in $(DETECT_OUT)/cell/spec/cell/tt*/post.log; do \
	    echo "detect: $$log: $$(grep -hE ' = |error' $$log | tr '\n' ' ')"; \
	done

# The chain with the plate and feed inductance of the drawn core's caps
rfcmim-run: setup layout
	$(SIGNOFF) extract signoff/lna_core.toml lna_core
	$(SIGNOFF) extract signoff/lna_filter.toml lna_filter
	$(SIGNOFF) extract signoff/lna_step.toml lna_step
	$(SIGNOFF) extract signoff/lna_detect.toml lna_detect
	$(PYTHON) tools/rfcmim_run.py

clean:
	rm -rf build
