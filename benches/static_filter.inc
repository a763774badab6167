* ============================================================================
* static_filter.inc   Whole filter with static controls and its driver
* ============================================================================
* The bench adds the differential source vin. The code pins are driven by
* ve3 to ve0, which set_code.inc changes.

.include netlist/castor_gm.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_gmc.spice

* supply and static controls
vdd    vdd  0   {vdd}
vmid   mid  0   {vdd}
vpre   pre  0   0
ve4    e4   0   {vdd}
ve3    e3   0   0
ve2    e2   0   0
ve1    e1   0   0
ve0    e0   0   0

* driver: balanced source on the macro's VCM, 500 ohm per side
evcm   cm   0   vcm 0 1
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

xdut   inp inn outp outn vcm e4 e3 e2 e1 e0 pre mid vdd 0 castor_gmc

* ADC sampling input
cadcp  outp 0   0.1p
cadcn  outn 0   0.1p
