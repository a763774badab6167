* The cells of bench ac
* castor_integ
.subckt castor_integ INP INN OUTP OUTN VDD VSS
xgm INP INN OUTP OUTN VDD VSS castor_gm
.ends
