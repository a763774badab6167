* ============================================================================
* filter.inc   Whole filter and its driver for the model bench
* ============================================================================
* The extracted castor_core comes from the run folder's cells.spice, so no
* schematic level below the macro is included here.

.include netlist/castor_gmc.spice
.include benches/macro_load.inc

* supply and static controls
.include benches/static_controls.inc

