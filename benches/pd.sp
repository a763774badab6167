* Castor-GMC pd bench: supply current in power-down
* ============================================================================
* pd.sp   Analog supply current with every control low
* ============================================================================

.include netlist/castor_gm.spice
.include netlist/castor_gmx.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_core.spice
.include netlist/castor_gmc.spice

* supply and controls, 100 ohm drivers
vdd    vdd  0   {vdd}
vlow   lows 0   0
rlow   lows low 100

* driver held at mid-supply, since VCM floats in power-down
vcmd   cm   0   {vdd/2}
rsp    cm   inp 500
rsn    cm   inn 500

xdut   inp inn outp outn vcm low low low low low low low low calclk vdd 0 castor_gmc
cclk   calclk 0   10f

cadcp  outp 0   0.1p
cadcn  outn 0   0.1p

.control
set noaskquit
save vdd#branch
tran 1n 400n
meas tran supply avg i(vdd) from=200n to=400n
let idle_ua = -supply * 1e6
echo idle_ua = $&idle_ua
.endc
.end
