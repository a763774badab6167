# ============================================================================
# seq.mk   Sequencer testbenches with the filter model and reset
# ============================================================================

# ----------------------------------------------------------------------------
# Tools and paths
# ----------------------------------------------------------------------------

IVERILOG    ?= iverilog
VVP         ?= vvp
SEQ_TIMEOUT ?= timeout 900

SEQ_BUILD   := build/rtl

.PHONY: seq-bench seq-reset cal-bench

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# The runners fail only when a run breaks, so each target also requires a
# figure of 0.
define run_testbench
	@mkdir -p $(SEQ_BUILD)
	IVERILOG="$(IVERILOG)" VVP="$(VVP)" $(SEQ_TIMEOUT) sh tests/rtl/$(1).sh \
	    > $(SEQ_BUILD)/$(1).log; \
	    status=$$?; cat $(SEQ_BUILD)/$(1).log; exit $$status
	grep -qx '$(2) = 0' $(SEQ_BUILD)/$(1).log
endef

seq-bench:
	$(call run_testbench,seq_model,failures)

seq-reset:
	$(call run_testbench,seq_reset,unknown_outputs)

cal-bench:
	$(call run_testbench,cal_bench,failures)
