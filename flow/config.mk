# ============================================================================
# config.mk   Flow configuration of the wake-up sequencer
# ============================================================================
# Read by the stock flow's Makefile as DESIGN_CONFIG; flow/run.sh starts it.

CASTOR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CASTOR_ROOT := $(abspath $(CASTOR_FLOW)/..)
CASTOR_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = castor_seq
export DESIGN_NICKNAME = castor_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CASTOR_ROOT)/rtl/castor_cal.sv $(CASTOR_ROOT)/rtl/castor_seq.sv
export SDC_FILE           = $(CASTOR_FLOW)/castor_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Timing is repaired and reported at both extremes, with the kit's Liberty.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CASTOR_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CASTOR_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(CASTOR_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The power ring needs 20 um around the core. The calibration logic takes
# about 13,000 um2 of cells, so the core is 180 um square.
export DIE_AREA      = 0 0 220 220
export CORE_AREA     = 20 20 200 200
export PLACE_DENSITY = 0.5

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(CASTOR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CASTOR_FLOW)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree, fill and reports
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells alone: decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack at each corner, for flow/flow_figures.py
export POST_FINAL_REPORT_TCL = $(CASTOR_FLOW)/corner_slack.tcl
