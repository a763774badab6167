# ============================================================================
# layout.mk   castor_integ layout and its LVS schematic
# ============================================================================

MAGIC        ?= magic
MAGIC_RC     ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LAYOUT_DIR   := build/layout
LAYOUT_GDS   := $(LAYOUT_DIR)/castor_integ.gds
LAYOUT_SIZES := $(LAYOUT_DIR)/castor_integ_netlist.tcl
INTEG_SPICE  := build/integ/castor_integ.spice
INTEG_LEVELS := build/cells/castor_dta.spice netlist/castor_gm.spice netlist/castor_integ.spice

.PHONY: layout integ-spice layout-plot

layout: $(LAYOUT_GDS) $(INTEG_SPICE)

integ-spice: $(INTEG_SPICE)

# ----------------------------------------------------------------------------
# Sizes from the schematic levels
# ----------------------------------------------------------------------------

# Every .subckt line and instance line of the three levels becomes one Tcl
# command, so the layout takes its sizes and finger counts from the same text
# that LVS and the benches read.
define NETLIST_AWK
function pair(text) { gsub("\047", "", text); sub("=", " {", text); return text "}" }
tolower($$1) == ".subckt" {
    parent = $$2; ports = ""; params = ""
    for (i = 3; i <= NF; i++)
        if (index($$i, "=")) params = params " " pair($$i); else ports = ports " " $$i
    print "subckt " parent " {" ports " } {" params " }"
}
tolower($$1) == ".ends" { parent = "" }
parent != "" && $$1 ~ /^[xX]/ {
    count = 0; params = ""
    for (i = 2; i <= NF; i++)
        if (index($$i, "=")) params = params " " pair($$i); else token[++count] = $$i
    nets = ""
    for (i = 1; i < count; i++) nets = nets " " token[i]
    print "element " parent " " $$1 " {" nets " } " token[count] " {" params " }"
}
endef
export NETLIST_AWK

$(LAYOUT_SIZES): $(INTEG_LEVELS) mk/layout.mk
	@mkdir -p $(@D)
	awk "$$NETLIST_AWK" $(INTEG_LEVELS) > $@.tmp
	grep -q '^element castor_integ ' $@.tmp
	mv $@.tmp $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# Magic runs in build/layout, so every path it is given is absolute.
$(LAYOUT_GDS): layout/castor_integ.tcl $(LAYOUT_SIZES)
	rm -f $@
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(abspath layout/castor_integ.tcl) < /dev/null > castor_integ.log 2>&1 \
	    || { tail -n 30 castor_integ.log; exit 1; }
	@grep -E '^(Error|castor_integ:)' $(LAYOUT_DIR)/castor_integ.log || true
	test -s $@

# ----------------------------------------------------------------------------
# LVS schematic
# ----------------------------------------------------------------------------

$(INTEG_SPICE): $(INTEG_LEVELS)
	@mkdir -p $(@D)
	( echo "* castor_integ levels for LVS, written by mk/layout.mk from $(INTEG_LEVELS)"; \
	  for level in $(INTEG_LEVELS); do cat $$level; echo; done ) > $@

# ----------------------------------------------------------------------------
# Picture for the documents
# ----------------------------------------------------------------------------

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) doc/plot_layout.py $(LAYOUT_GDS) doc/castor_integ.png
