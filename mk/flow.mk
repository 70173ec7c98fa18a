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
FLOW_DESIGN := $(FLOW_TOP)flow/lna_ctrl
FLOW_WORK   := $(FLOW_TOP)build/flow
FLOW_RESULT := $(FLOW_WORK)/results/ihp-sg13g2/lna_ctrl/base
FLOW_INPUTS := $(FLOW_TOP)rtl/lna_ctrl.sv $(filter-out %/timing.tcl,$(wildcard $(FLOW_DESIGN)/*))
FLOW_WIRED  := $(FLOW_WORK)/lna_ctrl_wired.cdl
FLOW_PYTHON ?= python3
FLOW_CONFIGS := $(addprefix $(FLOW_TOP),signoff/rostra_lna.toml signoff/rostra_lna_rx2.toml \
	crossings/rostra_lna_crossings.toml crossings/rostra_lna_rx2_crossings.toml)

# Run the stock flow on one job slot, because its stages are not safe under
# a parallel make from above.
FLOW_MAKE = $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(FLOW_ROOT)/flow/lna_ctrl/config.mk \
	WORK_HOME=$(FLOW_ROOT)/build/flow NUM_CORES=$(FLOW_CORES)

.PHONY: flow flow-clean

# Pins of the routed subcircuit in the order the power-down benches use
FLOW_PINS := auto_gs ch1_en ch2_en clk en fc1 fc2 gs1 gs2 gs_req ovl1 ovl2 pd1 pd2 ready \
	rst_n sat1 sat2 VDD VSS

# Check the routed netlist's pins on every call
# write_cdl takes the pin order from the routed design, so a new port can
# move the others. The bench must then be changed with it. The header is
# joined with its continuation lines first, because write_cdl wraps it.
FLOW_HEADER = awk '/^\.SUBCKT / { header = $$0; open = 1; next } \
	open && /^\+/ { sub(/^\+ */, ""); header = header " " $$0; next } \
	open { print header; exit }'

flow: $(FLOW_WIRED)
	@header="$$($(FLOW_HEADER) $(FLOW_RESULT)/6_final.cdl)"; \
	test "$$header" = ".SUBCKT lna_ctrl $(FLOW_PINS)" || { \
	    echo "flow: $(FLOW_RESULT)/6_final.cdl does not start with .SUBCKT lna_ctrl $(FLOW_PINS)" >&2; \
	    echo "$$header" >&2; exit 1; }
	@echo "flow: routed netlist with its wiring in $<"

# Add the wire capacitance of the flow's extraction to the routed netlist
# The benches take every kit cell from its extracted layout, so the cells
# of the routed netlist must each be listed in the configurations that run
# it; the script stops on one that is not.
$(FLOW_WIRED): $(FLOW_RESULT)/6_final.cdl $(FLOW_TOP)rostra_lna/wireload.py $(FLOW_CONFIGS)
	@$(FLOW_PYTHON) $(FLOW_TOP)rostra_lna/wireload.py $(FLOW_RESULT)/6_final.cdl $(FLOW_RESULT)/6_final.spef $@ \
	    $(addprefix --listed-in ,$(FLOW_CONFIGS))

# Run the whole flow afresh whenever the RTL or the design files change
# The flow's own write_cdl writes the routed netlist with the cells' power
# pins. The work folder is the current one, because the final stage writes a
# scratch file there.
$(FLOW_RESULT)/6_final.cdl: $(FLOW_INPUTS)
	@test -f $(FLOW_HOME)/Makefile || { echo "flow: no OpenROAD flow under $(FLOW_HOME)" >&2; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@echo "flow: lna_ctrl on ihp-sg13g2 in $(FLOW_WORK)"
	@start=$$(date +%s); \
	cd $(FLOW_WORK) && $(FLOW_MAKE) finish $(abspath $@) > flow.log 2>&1; \
	status=$$?; \
	echo "flow: $$(( $$(date +%s) - start )) s, log in $(FLOW_WORK)/flow.log"; \
	if [ $$status -ne 0 ]; then tail -n 30 flow.log; echo "flow: failed" >&2; fi; \
	exit $$status

flow-clean:
	rm -rf $(FLOW_WORK)

# Leave the default goal of an including makefile alone
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(FLOW_SAVED_GOAL)
endif
