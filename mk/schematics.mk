# ============================================================================
# schematics.mk   Pictures of the leaf-cell schematics
# ============================================================================

XSCHEM_RC       ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATIC_DIR   := build/schem
SCHEMATIC_PNG   := $(CELLS:%=doc/%_sch.png)

# Pixels per xschem unit. One scale for every sheet keeps the text the same
# size on every picture.
SCHEMATIC_SCALE := 0.85

.PHONY: schematic-plots

schematic-plots: $(SCHEMATIC_PNG)

# ----------------------------------------------------------------------------
# SVG from xschem, PNG from rsvg-convert
# ----------------------------------------------------------------------------

# The picture is sized from the sheet's own bounding box. Without the kit's
# xschemrc the kit's symbols are drawn as empty boxes.
SCHEMATIC_TCL = xschem select_all; \
    lassign [xschem get bbox_selected] x1 y1 x2 y2; \
    xschem unselect_all; \
    xschem print svg $(abspath $(SCHEMATIC_DIR))/$*.svg \
        [expr {round($(SCHEMATIC_SCALE) * ($$x2 - $$x1))}] \
        [expr {round($(SCHEMATIC_SCALE) * ($$y2 - $$y1))}]; \
    exit

doc/%_sch.png: cells/%.sch mk/schematics.mk
	@command -v rsvg-convert > /dev/null || { echo "rsvg-convert not found, install the Debian packages librsvg2-bin and fonts-dejavu-core" >&2; exit 1; }
	@mkdir -p $(SCHEMATIC_DIR) $${HOME:-/tmp}/.xschem
	rm -f $(SCHEMATIC_DIR)/$*.svg
	xschem -x -q --rcfile $(XSCHEM_RC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	    --command '$(SCHEMATIC_TCL)' $< > $(SCHEMATIC_DIR)/$*.log 2>&1 \
	    || { cat $(SCHEMATIC_DIR)/$*.log; exit 1; }
	@test -s $(SCHEMATIC_DIR)/$*.svg || { cat $(SCHEMATIC_DIR)/$*.log; echo "xschem wrote no picture of $*" >&2; exit 1; }
	rsvg-convert $(SCHEMATIC_DIR)/$*.svg -o $@
