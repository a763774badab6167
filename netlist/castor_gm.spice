* ============================================================================
* castor_gm.spice   One DTA transconductor, both sides
* ============================================================================
* Fingers: g_H 12, code bits 1, 2, 4 and 8, so gm = (12 + A) g0. g_H is
* 12 rather than 9 because unit mismatch adds about 2% to the largest step
* at 3 sigma. ws scales the unit width for the damping and common-mode
* transconductors.

.subckt castor_gm INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS ws=1

* positive side
xph   INP EN4 OUTP VDD VSS castor_dta nf=12 ws=ws
xp3   INP EN3 OUTP VDD VSS castor_dta nf=8 ws=ws
xp2   INP EN2 OUTP VDD VSS castor_dta nf=4 ws=ws
xp1   INP EN1 OUTP VDD VSS castor_dta nf=2 ws=ws
xp0   INP EN0 OUTP VDD VSS castor_dta nf=1 ws=ws

* negative side
xnh   INN EN4 OUTN VDD VSS castor_dta nf=12 ws=ws
xn3   INN EN3 OUTN VDD VSS castor_dta nf=8 ws=ws
xn2   INN EN2 OUTN VDD VSS castor_dta nf=4 ws=ws
xn1   INN EN1 OUTN VDD VSS castor_dta nf=2 ws=ws
xn0   INN EN0 OUTN VDD VSS castor_dta nf=1 ws=ws

.ends castor_gm
