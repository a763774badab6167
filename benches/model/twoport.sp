* Castor-GMC model bench: two-ports of the transconductors
* ============================================================================
* twoport.sp   Admittances and output noise of every transconductor width
* ============================================================================

.include header.spice
.include cells.spice
.include benches/static_controls.inc
.include noise_code.inc
.include twoport_noise.inc

* bias: the mid-rail generator alone, precharge off
xmid   mid 0 cm mx mx my my vdd 0 castor_midrail

* Each port is a balanced source on VCM through a 0 V sense source, and a
* current-controlled source copies each side's current for .noise.
.subckt twoport ip in op on np nn vdi vdo bias
egp    gp   bias vdi 0 0.5
egn    gn   bias vdi 0 -0.5
eop    po   bias vdo 0 0.5
eon    pn   bias vdo 0 -0.5
vip    gp   ip  0
vin    gn   in  0
vop    po   op  0
von    pn   on  0
hnp    np   0   vop 1
hnn    nn   0   von 1
.ends twoport

vdi    vdi  0   dc 0 ac 0
vdo    vdo  0   dc 0 ac 0

* Every transconductor as drawn at its own width rather than scaled from the
* unit, because gm of the 0.21 um unit finger is not proportional to its
* width.
xpu    ua ub uc ud un1 un2 vdi vdo cm twoport
xgu    ua ub uc ud e4 e3 e2 e1 e0 vdd 0 castor_gin
xpi    ia ib ic id in1 in2 vdi vdo cm twoport
xgi    ia ib ic id e4 e3 e2 e1 e0 vdd 0 castor_integ
xpd    da db dc dd dn1 dn2 vdi vdo cm twoport
xgd    da db dc dd e4 e3 e2 e1 e0 vdd 0 castor_gd
xps    sa sb sc sd sn1 sn2 vdi vdo cm twoport
xgs    sa sb sc sd e4 e3 e2 e1 e0 vdd 0 castor_gc_self
xpc    ca cb cc cd cn1 cn2 vdi vdo cm twoport
xgc    ca cb cc cd e4 e3 e2 e1 e0 vdd 0 castor_gc_cross

* input transconductor through the 500 ohm source, output held at VCM
egp3   gp3  cm  vdi 0 0.5
egn3   gn3  cm  vdi 0 -0.5
rsp3   gp3  gip3 500
rsn3   gn3  gin3 500
eop3   op3  cm  vdo 0 0.5
eon3   on3  cm  vdo 0 -0.5
vop3   op3  gop3 0
von3   on3  gon3 0
xgin   gip3 gin3 gop3 gon3 e4 e3 e2 e1 e0 vdd 0 castor_gin

* The drawn core in place, for the rest of nodes X and Y: X is driven with
* the inputs and held with the outputs, Y the other way round. The core's
* inputs sit on VCM through the 500 ohm source.
.include netlist/castor_gmc.spice
exp4   exp4 cm  vdi 0 0.5
exn4   exn4 cm  vdi 0 -0.5
rcip   cm   cip  500
rcin   cm   cin  500
vxp    exp4 xcore.xcore.xp 0
vxn    exn4 xcore.xcore.xn 0
eyp4   eyp4 cm  vdo 0 0.5
eyn4   eyn4 cm  vdo 0 -0.5
vyp    eyp4 cyp  0
vyn    eyn4 cyn  0
xcore  cip cin cyp cyn cvcm e4 e3 e2 e1 e0 0 mid 0 calclk vdd 0 castor_gmc
cclk   calclk 0   10f

.csparam noise_code = {noise_code}
.csparam block_noise = {block_noise}

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter
let supply = @vdd[dc]
set wr_singlescale

let index = 0
set appendwrite

* every code at 1 MHz and 150 MHz, input driven, then output driven
while index < 16
  let code = index
.include benches/set_code.inc
  alter vdi ac = 1
  alter vdo ac = 0
  ac lin 3 1e6 150e6
  let y21_unit  = i(v.xpu.vop) - i(v.xpu.von)
  let y11_unit  = i(v.xpu.vip) - i(v.xpu.vin)
  let y21_integ = i(v.xpi.vop) - i(v.xpi.von)
  let y11_integ = i(v.xpi.vip) - i(v.xpi.vin)
  let y21_damp  = i(v.xpd.vop) - i(v.xpd.von)
  let y11_damp  = i(v.xpd.vip) - i(v.xpd.vin)
  let y21_self  = i(v.xps.vop) - i(v.xps.von)
  let y11_self  = i(v.xps.vip) - i(v.xps.vin)
  let y21_cross = i(v.xpc.vop) - i(v.xpc.von)
  let y11_cross = i(v.xpc.vip) - i(v.xpc.vin)
  let y21_input = i(vop3) - i(von3)
  let y_core_x  = i(vxp) - i(vxn)
  wrdata twoport_in.txt y21_unit y11_unit y21_integ y11_integ y21_damp y11_damp y21_self y11_self y21_cross y11_cross y21_input y_core_x
  destroy all
  alter vdi ac = 0
  alter vdo ac = 1
  ac lin 3 1e6 150e6
  let y22_unit  = i(v.xpu.vop) - i(v.xpu.von)
  let y12_unit  = i(v.xpu.vip) - i(v.xpu.vin)
  let y22_integ = i(v.xpi.vop) - i(v.xpi.von)
  let y12_integ = i(v.xpi.vip) - i(v.xpi.vin)
  let y22_damp  = i(v.xpd.vop) - i(v.xpd.von)
  let y12_damp  = i(v.xpd.vip) - i(v.xpd.vin)
  let y22_self  = i(v.xps.vop) - i(v.xps.von)
  let y12_self  = i(v.xps.vip) - i(v.xps.vin)
  let y22_cross = i(v.xpc.vop) - i(v.xpc.von)
  let y12_cross = i(v.xpc.vip) - i(v.xpc.vin)
  let y_core_y  = i(vyp) - i(vyn)
  wrdata twoport_out.txt y22_unit y12_unit y22_integ y12_integ y22_damp y12_damp y22_self y12_self y22_cross y12_cross y_core_y
  destroy all
  let index = index + 1
end

* output current noise of each width at the code in use, one file each,
* only where the model's noise is judged
if block_noise = 0
  quit
end
let code = noise_code
.include benches/set_code.inc
noise v(un1,un2) vdi dec 10 1e6 1e9
setplot noise1
wrdata noise_unit.txt onoise_spectrum
noise v(in1,in2) vdi dec 10 1e6 1e9
setplot noise3
wrdata noise_integ.txt onoise_spectrum
noise v(dn1,dn2) vdi dec 10 1e6 1e9
setplot noise5
wrdata noise_damp.txt onoise_spectrum
noise v(sn1,sn2) vdi dec 10 1e6 1e9
setplot noise7
wrdata noise_self.txt onoise_spectrum
noise v(cn1,cn2) vdi dec 10 1e6 1e9
setplot noise9
wrdata noise_cross.txt onoise_spectrum
.endc
.end
