* ============================================================================
* macro_drive.inc   Filter macro with its input driver and ADC load
* ============================================================================
* The bench adds the differential source vin and drives the control pins
* e4 to e0, pre, mid and cal.

.include netlist/castor_gm.spice
.include netlist/castor_gmx.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_core.spice
.include netlist/castor_gmc.spice
.include benches/macro_load.inc
