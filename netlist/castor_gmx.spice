* ============================================================================
* castor_gmx.spice   Crossed damping transconductor for calibration
* ============================================================================
* castor_gm with the least dummy that can be drawn (0.15 um a finger). Its
* cells are all off in normal mode, when full dummies would load Y with
* about 0.39 pF a side, and the load's change with the code matters only
* while it oscillates, where every code's frequency is measured.

.subckt castor_gmx INP INN OUTP OUTN EN4 EN3 EN2 EN1 EN0 VDD VSS ws=2

* positive side
xph   INP EN4 OUTP VDD VSS castor_dta nf=12 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xp3   INP EN3 OUTP VDD VSS castor_dta nf=8 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xp2   INP EN2 OUTP VDD VSS castor_dta nf=4 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xp1   INP EN1 OUTP VDD VSS castor_dta nf=2 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xp0   INP EN0 OUTP VDD VSS castor_dta nf=1 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'

* negative side
xnh   INN EN4 OUTN VDD VSS castor_dta nf=12 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xn3   INN EN3 OUTN VDD VSS castor_dta nf=8 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xn2   INN EN2 OUTN VDD VSS castor_dta nf=4 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xn1   INN EN1 OUTN VDD VSS castor_dta nf=2 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'
xn0   INN EN0 OUTN VDD VSS castor_dta nf=1 ws=ws wdn='0.15u/ws' wdp='0.15u/ws'

.ends castor_gmx
