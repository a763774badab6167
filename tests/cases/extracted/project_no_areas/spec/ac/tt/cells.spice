* The cells of bench ac
* castor_integ, extracted by the project
* castor_integ
.subckt castor_integ INP INN OUTP OUTN VDD VSS
X0 OUTP INP VSS VSS sg13_lv_nmos w=0.21u l=0.5u m=12
Cw0 INP INN 1.08254e-15
.ends castor_integ
