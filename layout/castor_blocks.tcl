# ============================================================================
# castor_blocks.tcl   Magic layouts of the transconductors drawn alone
# ============================================================================
# Runs in build/layout and writes castor_gin.gds, castor_gd.gds,
# castor_gc_self.gds and castor_gc_cross.gds there.

source [file join [file dirname [info script]] castor_lib.tcl]

foreach block {gin gd gc_self gc_cross} {
    gm_block castor_$block [dict get $gm_scales $block] {in_p INP in_n INN out_p OUTP out_n OUTN}
    load castor_$block
    gds write castor_$block.gds
}

quit -noprompt
