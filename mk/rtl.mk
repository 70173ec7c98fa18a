# Control logic build

RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Name targets relative to the project root when make runs there, so other
# rules can depend on build/rtl/lna_ctrl.vvp as written
ifeq ($(RTL_ROOT),$(CURDIR))
RTL_TOP :=
else
RTL_TOP := $(RTL_ROOT)/
endif

RTL_SRC   := $(RTL_TOP)rtl
RTL_BUILD := $(RTL_TOP)build/rtl
RTL_RUNS  := $(RTL_BUILD)/run

IVERILOG ?= iverilog
VVP      ?= vvp
NGSPICE  ?= ngspice

RTL_KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
RTL_KIT_CELLS   := $(RTL_KIT_VERILOG)/sg13g2_udp.v $(RTL_KIT_VERILOG)/sg13g2_stdcell.v
RTL_SPICEINIT   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

RTL_FLAGS := -g2012 -Wall $(addprefix -l ,$(RTL_KIT_CELLS))

# Icarus cannot honour the specify blocks of the kit cells and says so once
# per timing arc. Those lines are dropped with the other kit warnings, since
# nothing in this project can fix them. Errors still show.
RTL_KIT_NOISE := ^$(RTL_KIT_VERILOG)/[^:]*:[0-9]*: (sorry|warning):

define rtl_compile
	@test -n "$(PDK_ROOT)" || { echo "rtl: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p $(dir $@)
	@echo "rtl: compiling $(notdir $@)"
	@$(IVERILOG) $(RTL_FLAGS) -s $(1) -o $@ $(2) 2> $@.log; \
	status=$$?; grep -Ev '$(RTL_KIT_NOISE)' $@.log >&2; exit $$status
endef

# Run one deck the way the bench harness does
# ngspice exits 0 even when d_cosim cannot open the logic, so the log is
# searched for that and for failed measurements.
define rtl_spice
	@test -n "$(PDK_ROOT)" || { echo "rtl: PDK_ROOT is not set" >&2; exit 1; }
	@rm -rf $(RTL_RUNS)/$(1) && mkdir -p $(RTL_RUNS)/$(1)
	@cp $(RTL_SPICEINIT) $(RTL_RUNS)/$(1)/.spiceinit
	@sed 's|\$$ROOT|$(RTL_ROOT)|g' $(RTL_ROOT)/tests/cases/$(1).sp > $(RTL_RUNS)/$(1)/run.sp
	@echo "rtl: running $(1) in $(RTL_RUNS)/$(1)"
	@cd $(RTL_RUNS)/$(1) && PDK=ihp-sg13g2 $(NGSPICE) -b run.sp > run.log 2>&1; \
	status=$$?; grep -E '^[a-z][a-z0-9_]* += ' run.log; \
	if grep -q -e 'failed!' -e 'Unable to open' run.log; then \
	    grep -e 'failed!' -e 'Unable to open' run.log; status=1; \
	fi; \
	if [ $$status -ne 0 ]; then echo "rtl: $(1) failed, see $(RTL_RUNS)/$(1)/run.log"; fi; \
	exit $$status
endef

.PHONY: rtl ctrl-tb ctrl-bench ctrl-cosim ctrl-gate-leak

rtl: $(RTL_BUILD)/lna_ctrl.vvp

$(RTL_BUILD)/lna_ctrl.vvp: $(RTL_SRC)/lna_ctrl_cosim.sv $(RTL_SRC)/lna_ctrl.sv
	$(call rtl_compile,lna_ctrl_cosim,$^)

$(RTL_BUILD)/tb_lna_ctrl.vvp: $(RTL_SRC)/tb_lna_ctrl.sv $(RTL_SRC)/lna_ctrl.sv
	$(call rtl_compile,tb_lna_ctrl,$^)

# Fail unless the bench reports clean counts
ctrl-tb: $(RTL_BUILD)/tb_lna_ctrl.vvp
	@echo "rtl: running tb_lna_ctrl"
	@$(VVP) -n $< | tee $(RTL_BUILD)/tb_lna_ctrl.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/tb_lna_ctrl.log && \
	 grep -qx 'unknown_outputs = 0' $(RTL_BUILD)/tb_lna_ctrl.log

# Print the counts for the sign-off bench, which judges them
# The status is non-zero only when the testbench did not finish. A failed
# check must reach sign-off as a failing figure, since a bench that exits
# non-zero gives no figure at all.
ctrl-bench: $(RTL_BUILD)/tb_lna_ctrl.vvp
	@echo "rtl: running tb_lna_ctrl"
	@$(VVP) -n $< > $(RTL_BUILD)/tb_lna_ctrl.log; status=$$?; \
	cat $(RTL_BUILD)/tb_lna_ctrl.log; \
	test $$status -eq 0 && \
	grep -qE '^failures = [0-9]+$$' $(RTL_BUILD)/tb_lna_ctrl.log && \
	grep -qE '^unknown_outputs = [0-9]+$$' $(RTL_BUILD)/tb_lna_ctrl.log

ctrl-cosim: rtl
	$(call rtl_spice,ctrl_cosim)

ctrl-gate-leak:
	$(call rtl_spice,ctrl_gate_leak)

# Leave the default goal of an including makefile alone
ifneq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
endif
