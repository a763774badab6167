# ============================================================================
# Makefile   Castor-GMC build, benches and tests
# ============================================================================

export PDK := ihp-sg13g2

CELLS        := castor_dta castor_buf castor_midrail
CELL_NETLIST := $(CELLS:%=build/cells/%.spice)
CONFIG       := signoff/castor_gmc.toml

.PHONY: all cells check test integ response clean

all: cells rtl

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

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

check: all
	signoff run $(CONFIG)

test: all rtl-test rtl-cosim-smoke measure-test integ check

# castor_integ's node capacitance and unity frequency at codes 0 and 15 at
# every corner. No row of the specification holds these figures, so they
# are printed for the record and judge nothing.
integ: all
	signoff sim $(CONFIG) integ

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
