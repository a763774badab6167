* Castor-GMC hd3 bench: third harmonic at 30 MHz
* ============================================================================
* hd3.sp   Fundamental over third harmonic, 300 mVpp differential
* ============================================================================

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

* driver: 300 mVpp differential at 30 MHz on the macro's VCM
vin    vin  0   dc 0 ac 1 sin(0 150m 30meg)
evcm   cm   0   vcm 0 1
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

xdut   inp inn outp outn vcm e4 e3 e2 e1 e0 pre mid vdd 0 castor_gmc

cadcp  outp 0   0.1p
cadcn  outn 0   0.1p

.control
set noaskquit
.include benches/find_code.inc

save outp outn
tran 10p 166.67n

* the last two periods, after the start-up transient
linearize outp outn
let dt = time[1] - time[0]
let last = length(time) - 2
let first = last - floor(66.667e-9 / dt + 0.5) + 1
let t = time[$&first,$&last]
let output = v(outp)[$&first,$&last] - v(outn)[$&first,$&last]
let signal = output
let omega = 2 * pi * 30e6
.include benches/tone.inc
let suppression_db = 20 * log10(amplitude)
let omega = 3 * omega
.include benches/tone.inc
let suppression_db = suppression_db - 20 * log10(amplitude)
echo suppression_db = $&suppression_db
.endc
.end
