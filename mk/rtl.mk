# ============================================================================
# rtl.mk   Sequencer RTL builds and tests
# ============================================================================

# ----------------------------------------------------------------------------
# Tools and paths
# ----------------------------------------------------------------------------

IVERILOG       ?= iverilog
VVP            ?= vvp
NGSPICE        ?= ngspice
RTL_TIMEOUT    ?= timeout 300
IVERILOG_FLAGS ?= -g2012 -Wall

RTL_DIR        := rtl
RTL_TEST_DIR   := tests/rtl
RTL_BUILD      := build/rtl

RTL_SOURCES    := $(RTL_DIR)/castor_seq.sv $(RTL_DIR)/castor_cal.sv
RTL_COSIM_TOP  := castor_seq_cosim
RTL_COSIM_LIB  := $(RTL_BUILD)/$(RTL_COSIM_TOP).so
RTL_COSIM_WORK := $(RTL_BUILD)/verilator
RTL_SMOKE_TOP  := seq_smoke_tb
RTL_SMOKE_VVP  := $(RTL_BUILD)/$(RTL_SMOKE_TOP).vvp
RTL_SMOKE_DECK := benches/cosim_smoke.sp

.PHONY: rtl rtl-test rtl-cosim-smoke rtl-clean

# ----------------------------------------------------------------------------
# d_cosim image
# ----------------------------------------------------------------------------

# Verilator, not Icarus: an ivlng instance cannot start again after the
# first analysis of a session, and the benches run .ac before the transient.
# vlnggen names its library after a .v source, so the .sv build comes out as
# .so and is renamed here.
rtl: $(RTL_COSIM_LIB)

$(RTL_COSIM_LIB): $(RTL_DIR)/$(RTL_COSIM_TOP).sv $(RTL_SOURCES)
	rm -rf $(RTL_COSIM_WORK)
	mkdir -p $(RTL_COSIM_WORK)
	cd $(RTL_COSIM_WORK) && $(NGSPICE) vlnggen $(abspath $^) > build.log 2>&1 \
	    || { cat build.log; exit 1; }
	test -s $(RTL_COSIM_WORK)/.so
	mv $(RTL_COSIM_WORK)/.so $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

$(RTL_SMOKE_VVP): $(RTL_TEST_DIR)/$(RTL_SMOKE_TOP).sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s $(RTL_SMOKE_TOP) -o $@ $^

rtl-test: $(RTL_SMOKE_VVP)
	$(VVP) -n $(RTL_SMOKE_VVP)

# The time-out turns a hang into a failure, for example when ngspice 45
# spins in the transient after d_cosim has failed to load its model.
rtl-cosim-smoke: $(RTL_COSIM_LIB)
	$(RTL_TIMEOUT) $(NGSPICE) -b $(RTL_SMOKE_DECK)

rtl-clean:
	rm -rf $(RTL_BUILD)
