* ============================================================================
* castor_cmfb.spice   Nauta common-mode control inverters at X
* ============================================================================
* The cross-coupled pair is wider than the self-loaded pair by the output
* conductance that the other transconductors leave on X, so the first
* integrator stays lossless in differential mode.

.subckt castor_cmfb XP XN EN4 EN3 EN2 EN1 EN0 VDD VSS

* self-loaded pair
xself   XP XN XP XN EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=0.72

* cross-coupled pair
xcross  XP XN XN XP EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=0.83

.ends castor_cmfb
