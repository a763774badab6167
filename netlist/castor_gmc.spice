* ============================================================================
* castor_gmc.spice   Castor-GMC second-order gm-C low-pass filter
* ============================================================================

.subckt castor_gmc INP INN OUTP OUTN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN CAL CAL_CLK VDD VSS
xcore   INP INN OUTP OUTN OUTP OUTN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN CAL CAL_CLK VDD VSS castor_core
.ends castor_gmc
