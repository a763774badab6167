* Castor-GMC power bench: supply power at the top code
* ============================================================================
* power.sp   Supply power at code 15, input at VCM
* ============================================================================

.include netlist/castor_gm.spice
.include netlist/castor_gmx.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_core.spice
.include netlist/castor_gmc.spice

* supply and controls, 100 ohm drivers
vdd    vdd  0   {vdd}
vhigh  highs 0  {vdd}
rhigh  highs high 100
vlow   lows 0   0
rlow   lows low 100

* driver at the macro's VCM, 500 ohm per side
evcm   cm   0   vcm 0 1
rsp    cm   inp 500
rsn    cm   inn 500

xdut   inp inn outp outn vcm high high high high high low high low calclk vdd 0 castor_gmc
cclk   calclk 0   10f

cadcp  outp 0   0.1p
cadcn  outn 0   0.1p

.control
set noaskquit
save vdd#branch vdd
tran 0.5n 100n
meas tran supply avg i(vdd) from=50n to=100n
meas tran rail avg v(vdd) from=50n to=100n
let top_mw = -supply * rail * 1e3
echo top_mw = $&top_mw
.endc
.end
