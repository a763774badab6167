# ============================================================================
# Makefile   Castor-GMC build, benches and tests
# ============================================================================

export PDK := ihp-sg13g2

CELLS        := castor_dta castor_buf castor_midrail
CELL_NETLIST := $(CELLS:%=build/cells/%.spice)
CONFIG       := signoff/castor_gmc.toml

.PHONY: all cells check test clean

all: cells rtl

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------

cells: $(CELL_NETLIST)

build/cells/%.spice: cells/%.sch cells/%.sym tools/netlist_cell.sh
	tools/netlist_cell.sh $* build/cells

include mk/rtl.mk

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

check: all
	signoff run $(CONFIG)

test: all rtl-test check

clean:
	rm -rf build
