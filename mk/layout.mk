# ============================================================================
# layout.mk   Drawn blocks and core, and their LVS schematics
# ============================================================================

MAGIC        ?= magic
MAGIC_RC     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_DIR   := build/layout
LAYOUT_LIB   := layout/castor_lib.tcl
LAYOUT_GDS   := $(LAYOUT_DIR)/castor_integ.gds
CORE_GDS     := $(LAYOUT_DIR)/castor_core.gds
BLOCK_NAMES  := castor_gin castor_gd castor_gc_self castor_gc_cross
BLOCK_GDS    := $(foreach block,$(BLOCK_NAMES),$(LAYOUT_DIR)/$(block).gds)
INTEG_SPICE  := build/integ/castor_integ.spice
INTEG_LEVELS := build/cells/castor_dta.spice netlist/castor_gm.spice netlist/castor_integ.spice
CORE_SPICE   := build/core/castor_core.spice
BLOCK_SPICE  := build/blocks/castor_blocks.spice
BLOCK_LEVELS := build/cells/castor_dta.spice netlist/castor_gm.spice netlist/castor_blocks.spice
CORE_LEVELS  := build/cells/castor_dta.spice build/cells/castor_buf.spice build/cells/castor_midrail.spice \
                build/cells/castor_gate.spice build/cells/castor_squarer.spice \
                netlist/castor_gm.spice netlist/castor_gmx.spice netlist/castor_integ.spice netlist/castor_cmfb.spice netlist/castor_core.spice

.PHONY: layout integ-spice layout-plot

layout: $(LAYOUT_GDS) $(CORE_GDS) $(BLOCK_GDS) $(INTEG_SPICE) $(CORE_SPICE) $(BLOCK_SPICE)

integ-spice: $(INTEG_SPICE)

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Magic runs in build/layout, so every path it is given is absolute. Sizes
# are typed in the scripts and checked against the schematic by LVS.
$(LAYOUT_DIR)/%.gds: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p $(@D)
	rm -f $@
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath $<) < /dev/null > $*.log 2>&1 \
	    || { tail -n 30 $*.log; exit 1; }
	@grep -E '^(Error|castor_[a-z_]+:)' $(LAYOUT_DIR)/$*.log || true
	test -s $@

# One script draws every transconductor that the core uses, each alone
$(BLOCK_GDS) &: layout/castor_blocks.tcl $(LAYOUT_LIB)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(BLOCK_GDS)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath $<) < /dev/null > castor_blocks.log 2>&1 \
	    || { tail -n 30 castor_blocks.log; exit 1; }
	@grep -E '^(Error|castor_[a-z_]+:)' $(LAYOUT_DIR)/castor_blocks.log || true
	for gds in $(BLOCK_GDS); do test -s $$gds || exit 1; done

# ----------------------------------------------------------------------------
# LVS schematics
# ----------------------------------------------------------------------------

# Each LVS schematic is its levels in order, under one comment line
define LVS_LEVELS
	@mkdir -p $(@D)
	( echo "* $(basename $(@F)) levels for LVS, written by mk/layout.mk from $^"; \
	  for level in $^; do cat $$level; echo; done ) > $@
endef

$(INTEG_SPICE): $(INTEG_LEVELS)
	$(LVS_LEVELS)

$(BLOCK_SPICE): $(BLOCK_LEVELS)
	$(LVS_LEVELS)

$(CORE_SPICE): $(CORE_LEVELS)
	$(LVS_LEVELS)

# ----------------------------------------------------------------------------
# Pictures for the documents
# ----------------------------------------------------------------------------

layout-plot: $(LAYOUT_GDS) $(CORE_GDS)
	$(PYTHON_EXE) doc/plot_layout.py $(LAYOUT_GDS) doc/castor_integ.png
	$(PYTHON_EXE) doc/plot_layout.py $(CORE_GDS) doc/castor_core.png
