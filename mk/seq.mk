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

.PHONY: seq-bench seq-reset

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# The runners fail only when a run breaks, so each target also requires a
# figure of 0.
seq-bench:
	@mkdir -p $(SEQ_BUILD)
	IVERILOG="$(IVERILOG)" VVP="$(VVP)" $(SEQ_TIMEOUT) sh tests/rtl/seq_model.sh \
	    > $(SEQ_BUILD)/seq_model.log; \
	    status=$$?; cat $(SEQ_BUILD)/seq_model.log; exit $$status
	grep -qx 'failures = 0' $(SEQ_BUILD)/seq_model.log

seq-reset:
	@mkdir -p $(SEQ_BUILD)
	IVERILOG="$(IVERILOG)" VVP="$(VVP)" $(SEQ_TIMEOUT) sh tests/rtl/seq_reset.sh \
	    > $(SEQ_BUILD)/seq_reset.log; \
	    status=$$?; cat $(SEQ_BUILD)/seq_reset.log; exit $$status
	grep -qx 'unknown_outputs = 0' $(SEQ_BUILD)/seq_reset.log
