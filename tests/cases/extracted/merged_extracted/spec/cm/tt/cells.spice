* The cells of bench ac
* castor_integ, extracted by Magic
.subckt castor_integ INP INN OUTP OUTN VDD VSS
X0 OUTP INP VSS VSS sg13_lv_nmos w=0.21u l=0.5u
.ends
* castor_dta
.subckt castor_dta IN EN OUT VDD VSS
.ends
