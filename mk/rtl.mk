# ============================================================================
# rtl.mk   Sequencer RTL builds and Icarus smoke test
# ============================================================================

# ----------------------------------------------------------------------------
# Tools and paths
# ----------------------------------------------------------------------------

IVERILOG       ?= iverilog
VVP            ?= vvp
NGSPICE        ?= ngspice
IVERILOG_FLAGS ?= -g2012 -Wall

RTL_DIR        := rtl
RTL_TEST_DIR   := tests/rtl
RTL_BUILD      := build/rtl

RTL_SOURCES    := $(RTL_DIR)/castor_seq.sv
RTL_COSIM_TOP  := castor_seq_cosim
RTL_COSIM_VVP  := $(RTL_BUILD)/$(RTL_COSIM_TOP).vvp
RTL_SMOKE_TOP  := seq_smoke_tb
RTL_SMOKE_VVP  := $(RTL_BUILD)/$(RTL_SMOKE_TOP).vvp
RTL_SMOKE_DECK := benches/cosim_smoke.sp

.PHONY: rtl rtl-test rtl-cosim-smoke rtl-clean

# ----------------------------------------------------------------------------
# d_cosim image
# ----------------------------------------------------------------------------

# -s names the wrapper as the only root, because ivlng takes the first
# top-level module it finds as the one whose ports face ngspice.
rtl: $(RTL_COSIM_VVP)

$(RTL_COSIM_VVP): $(RTL_DIR)/$(RTL_COSIM_TOP).sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_COSIM_TOP) -o $@ $^

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

$(RTL_SMOKE_VVP): $(RTL_TEST_DIR)/$(RTL_SMOKE_TOP).sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_SMOKE_TOP) -o $@ $^

rtl-test: $(RTL_SMOKE_VVP)
	$(VVP) -n $(RTL_SMOKE_VVP)

rtl-cosim-smoke: $(RTL_COSIM_VVP)
	$(NGSPICE) -b $(RTL_SMOKE_DECK)

rtl-clean:
	rm -rf $(RTL_BUILD)
