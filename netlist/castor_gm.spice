* ============================================================================
* castor_gm.spice   One DTA transconductor, both sides
* ============================================================================
* Fingers: g_H 12, code bits 1, 2, 4 and 8, so gm = (12 + A) g0. g_H is
* 12 rather than 9 because unit mismatch adds about 2% to the largest step
* at 3 sigma. ws scales the unit width for the damping and common-mode
* transconductors.
*
* Each cell has its own dummy width. A switched cell's dummy is 0.95 um a finger
* plus 1.5 um in all, which stands in for the part of the cell's input load
* that does not scale with its fingers (gate-net wiring and the input gates'
* outer junctions), so the carry steps stay even. g_H is on whenever the
* filter runs, so its dummy is cut to 0.6 um to lighten the precharge.

.subckt castor_gm INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS ws=1

* positive side
xph   INP EN4 OUTP VDD VSS castor_dta nf=12 ws=ws wdn=0.6u wdp=0.6u
xp3   INP EN3 OUTP VDD VSS castor_dta nf=8 ws=ws wdn=1.1375u wdp=1.1375u
xp2   INP EN2 OUTP VDD VSS castor_dta nf=4 ws=ws wdn=1.325u wdp=1.325u
xp1   INP EN1 OUTP VDD VSS castor_dta nf=2 ws=ws wdn=1.7u wdp=1.7u
xp0   INP EN0 OUTP VDD VSS castor_dta nf=1 ws=ws wdn=2.45u wdp=2.45u

* negative side
xnh   INN EN4 OUTN VDD VSS castor_dta nf=12 ws=ws wdn=0.6u wdp=0.6u
xn3   INN EN3 OUTN VDD VSS castor_dta nf=8 ws=ws wdn=1.1375u wdp=1.1375u
xn2   INN EN2 OUTN VDD VSS castor_dta nf=4 ws=ws wdn=1.325u wdp=1.325u
xn1   INN EN1 OUTN VDD VSS castor_dta nf=2 ws=ws wdn=1.7u wdp=1.7u
xn0   INN EN0 OUTN VDD VSS castor_dta nf=1 ws=ws wdn=2.45u wdp=2.45u

.ends castor_gm
