* ============================================================================
* filter.inc   Whole filter and its driver for the model bench
* ============================================================================
* The extracted castor_integ and the leaf cells come from the run folder's
* cells.spice, so the schematic castor_integ.spice is not included here.

.include netlist/castor_gm.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_gmc.spice

* supply and static controls
.include benches/static_controls.inc

* driver at the macro's VCM, 500 ohm per side
vin    vin  0   dc 0 ac 1
evcm   cm   0   vcm 0 1
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

xdut   inp inn outp outn vcm e4 e3 e2 e1 e0 pre mid vdd 0 castor_gmc

* ADC sampling input
cadcp  outp 0   0.1p
cadcn  outn 0   0.1p
