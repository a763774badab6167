* The cells of bench ac
* castor_integ, extracted by the project
* castor_integ
.subckt castor_integ INP INN OUTP OUTN VDD VSS
Xgm INP INN OUTP OUTN VDD VSS castor_gm ws=1
Xcp OUTP VSS cap_cmim w=6.5u l=6.5u
.ends castor_integ
