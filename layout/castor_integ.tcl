# ============================================================================
# castor_integ.tcl   Magic layout of the DTA integrator
# ============================================================================
# Runs in build/layout and writes castor_integ.gds there.

source [file join [file dirname [info script]] castor_lib.tcl]

# ----------------------------------------------------------------------------
# Transconductor and integrating capacitors
# ----------------------------------------------------------------------------

set unit_scale 1.0
set mim_size   6.5

gm_block castor_integ $unit_scale {in_p INP in_n INN out_p OUTP out_n OUTN} $mim_size

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

load castor_integ
gds write castor_integ.gds
quit -noprompt
