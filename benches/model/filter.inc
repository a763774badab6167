* ============================================================================
* filter.inc   Whole filter and its driver for the model bench
* ============================================================================
* The extracted castor_integ and the leaf cells come from the run folder's
* cells.spice, so the schematic castor_integ.spice is not included here.

.include netlist/castor_gm.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_core.spice
.include netlist/castor_gmc.spice
.include benches/macro_load.inc

* supply and static controls
.include benches/static_controls.inc

