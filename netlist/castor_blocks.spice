* ============================================================================
* castor_blocks.spice   Transconductor blocks drawn on their own
* ============================================================================
* Each width of castor_gm that the core uses, drawn alone by the layout so
* that the model's two-port bench reads the transconductors as drawn.

.subckt castor_gin INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS
xgm   INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=1
.ends castor_gin

.subckt castor_gd INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS
xgm   INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=1.38
.ends castor_gd

.subckt castor_gc_self INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS
xgm   INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=0.72
.ends castor_gc_self

.subckt castor_gc_cross INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS
xgm   INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS castor_gm ws=0.83
.ends castor_gc_cross
