* Castor-GMC cm bench: common-mode loop gain opened at G1's inputs
* ============================================================================
* cm.sp   Common-mode loop gain at 1 MHz, every code, either mode
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include netlist/castor_gm.spice
.include netlist/castor_gmx.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_core.spice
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

* driver at the macro's VCM, 500 ohm per side
evcm   cm   0   vcm 0 1
rsp    cm   inp 500
rsn    cm   inn 500

* Common-mode injection in series with G1's inputs. The gates load Y with
* under 1 fF at 1 MHz against about 1 kohm at Y, so voltage injection is exact
* enough without a second current injection.
vinjp  fbp  outp dc 0 ac 1
vinjn  fbn  outn dc 0 ac 1

xdut   inp inn outp outn fbp fbn vcm e4 e3 e2 e1 e0 pre mid cal calclk vdd 0 castor_core

* calibration mode with cal_mode = 1
.param cal_mode = 0
vcal   cal  0   {cal_mode * vdd}
cclk   calclk 0   10f

cadcp  outp 0   0.1p
cadcn  outn 0   0.1p

* operating point start near VCM, which spares the gmin stepping
.nodeset v(inp)={0.47*vdd} v(inn)={0.47*vdd} v(vcm)={0.47*vdd}
+        v(outp)={0.47*vdd} v(outn)={0.47*vdd} v(fbp)={0.47*vdd} v(fbn)={0.47*vdd}
+        v(xdut.xp)={0.47*vdd} v(xdut.xn)={0.47*vdd}

.control
set noaskquit
let supply = @vdd[dc]
let code = 0
let index = 0
while index < 16
  let code = index
.include benches/set_code.inc
  ac lin 1 1e6 1e6
  let returned = (v(outp) + v(outn)) / 2
  let forward = (v(fbp) + v(fbn)) / 2
  let ratio = returned / forward
  let gain = mag(ratio)
  let phase = 180 / pi * cph(ratio)
  echo loop_gain = $&gain
  echo loop_phase_deg = $&phase code $&index
  destroy all
  let index = index + 1
end
.endc
.end
