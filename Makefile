# ============================================================================
# Makefile   Castor-GMC build, benches and tests
# ============================================================================

export PDK := ihp-sg13g2

CELLS        := castor_dta castor_buf castor_midrail castor_gate castor_squarer
CELL_NETLIST := $(CELLS:%=build/cells/%.spice)
CONFIG       := signoff/castor_gmc.toml
INTEG_CONFIG := signoff/castor_integ.toml
CORE_CONFIG  := signoff/castor_core.toml

.PHONY: all cells check extracted-test test response clean

all: cells rtl layout merged

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

cells: $(CELL_NETLIST)

build/cells/%.spice: cells/%.sch cells/%.sym tools/netlist_cell.sh
	tools/netlist_cell.sh $* build/cells

include mk/rtl.mk
include mk/measure.mk
include mk/lub.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/seq.mk
include mk/model.mk
include mk/records.mk
include mk/schematics.mk
include mk/merge.mk

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# signoff labels a figure "schematic" while any block in its run is, so the
# runs are checked here for the extracted core. The flow, reset and
# sequencer benches simulate logic alone.
check: all
	signoff run $(INTEG_CONFIG)
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)
	tools/check_extracted.sh build/signoff/castor_gmc/spec castor_core flow reset sequencer calibration

extracted-test:
	sh tests/extracted/run.sh

test: all rtl-test rtl-cosim-smoke measure-test cal-test lub-test extracted-test merge-test flow-test model-test records-test lub check

# ----------------------------------------------------------------------------
# Main job: response at every code, tt
# ----------------------------------------------------------------------------

RESPONSE_RUN := build/signoff/castor_gmc.sim.ac/spec/ac/tt

response: all
	python3 -c "import matplotlib" 2> /dev/null || python3 -m pip install --quiet matplotlib
	rm -f $(RESPONSE_RUN)/response.txt
	signoff sim $(CONFIG) ac --corner tt
	python3 doc/plot_response.py $(RESPONSE_RUN)/response.txt doc/response.png

clean:
	rm -rf build
