# Control logic through the stock flow

FLOW_SAVED_GOAL := $(.DEFAULT_GOAL)

FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Name targets relative to the project root when make runs there
ifeq ($(FLOW_ROOT),$(CURDIR))
FLOW_TOP :=
else
FLOW_TOP := $(FLOW_ROOT)/
endif

FLOW_HOME   ?= /opt/orfs/flow
FLOW_CORES  ?= 2
FLOW_PYTHON ?= $(FLOW_TOP)build/venv/bin/python
FLOW_DESIGN := $(FLOW_TOP)flow/lna_ctrl
FLOW_WORK   := $(FLOW_TOP)build/flow
FLOW_RESULT := $(FLOW_WORK)/results/ihp-sg13g2/lna_ctrl/base
FLOW_CELLS  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
FLOW_INPUTS := $(FLOW_TOP)rtl/lna_ctrl.sv $(filter-out %/timing.tcl,$(wildcard $(FLOW_DESIGN)/*))

FLOW_MAKE = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(FLOW_ROOT)/flow/lna_ctrl/config.mk \
	WORK_HOME=$(FLOW_ROOT)/build/flow NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-clean

flow: $(FLOW_WORK)/lna_ctrl.sp

# Run the whole flow afresh whenever the RTL or the design files change
# The work folder is the current one, because the final stage writes a
# scratch file there.
$(FLOW_RESULT)/6_final.v: $(FLOW_INPUTS)
	@test -f $(FLOW_HOME)/Makefile || { echo "flow: no OpenROAD flow under $(FLOW_HOME)" >&2; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@echo "flow: lna_ctrl on ihp-sg13g2 in $(FLOW_WORK)"
	@start=$$(date +%s); \
	cd $(FLOW_WORK) && $(FLOW_MAKE) finish > flow.log 2>&1; \
	status=$$?; \
	echo "flow: $$(( $$(date +%s) - start )) s, log in $(FLOW_WORK)/flow.log"; \
	if [ $$status -ne 0 ]; then tail -n 30 flow.log; echo "flow: failed" >&2; fi; \
	exit $$status

# Write the routed netlist as a subcircuit of the kit cells
$(FLOW_WORK)/lna_ctrl.sp: $(FLOW_RESULT)/6_final.v $(FLOW_TOP)rostra_lna/netlist.py
	@$(FLOW_PYTHON) -m rostra_lna.netlist $< $(FLOW_CELLS) $@

flow-clean:
	rm -rf $(FLOW_WORK)

# Leave the default goal of an including makefile alone
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
endif
