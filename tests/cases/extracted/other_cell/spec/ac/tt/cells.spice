* The cells of bench ac
* castor_gm, extracted by Magic
.subckt castor_gm INP INN OUTP OUTN VDD VSS
.ends
.subckt castor_integ INP INN OUTP OUTN VDD VSS
.ends
