* ============================================================================
* castor_integ.spice   DTA integrator with its MIM capacitors
* ============================================================================

.subckt castor_integ INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS

xgm   INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=1

* integrating capacitors, top plate on the signal
xcp   OUTP VSS cap_cmim w=6.5u l=6.5u
xcn   OUTN VSS cap_cmim w=6.5u l=6.5u

.ends castor_integ
