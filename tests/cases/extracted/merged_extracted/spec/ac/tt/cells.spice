* The cells of bench ac
* castor_integ, extracted by the project
* castor_integ
.subckt castor_integ INP INN OUTP OUTN VDD VSS
X0 OUTP INP VSS VSS sg13_lv_nmos ad=5.97e-14 pd=7.4e-07 as=5.97e-14 ps=7.4e-07 w=0.21u l=0.5u pre_layout=0 m=12
Cw0 INP INN 1.08254e-15
.ends castor_integ
* castor_dta
.subckt castor_dta IN EN OUT VDD VSS
.ends
