* Castor-GMC integ bench: one integrator with the load of node X
* ============================================================================
* integ.sp   Transconductance, node capacitance and unity frequency
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include netlist/castor_gm.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice

* supply and static controls
.include benches/static_controls.inc

* mid-rail generator for the bias, its precharge switches open
xmid   mid pre vcm xp xn yp yn vdd 0 castor_midrail

* driver on VCM, 500 ohm per side
vin    vin  0   dc 0 ac 1
evcm   cm   0   vcm 0 1
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

* integrator under test
xint   inp inn xp xn e4 e3 e2 e1 e0 vdd 0 castor_integ

* the rest of node X: input transconductor drains, common-mode control,
* the next integrator's gates, X trim capacitor and wire estimate
xgin   cm cm xp xn e4 e3 e2 e1 e0 vdd 0 castor_gm ws=1
xcmfb  xp xn e4 e3 e2 e1 e0 vdd 0 castor_cmfb
xnext  xp xn yp yn e4 e3 e2 e1 e0 vdd 0 castor_gm ws=1
vyp    yp   cm  0
vyn    yn   cm  0
xctp   xp   0   cap_cmim w=8u l=8u
xctn   xn   0   cap_cmim w=8u l=8u
cwxp   xp   0   20f
cwxn   xn   0   20f

* Differential DC path, far below the band. rhold shorts X for the
* transconductance run and is lifted for the open-node run.
rbp    xp   cm  10meg
rbn    xn   cm  10meg
vsp    xp   hp  0
vsn    xn   hn  0
rhp    hp   cm  1e-3
rhn    hn   cm  1e-3

* operating point start near VCM, which spares the gmin stepping
.nodeset v(inp)={0.47*vdd} v(inn)={0.47*vdd} v(vcm)={0.47*vdd}
+        v(xp)={0.47*vdd} v(xn)={0.47*vdd}

.control
set noaskquit
let supply = @vdd[dc]
let gm_us = 0
let code = 0
foreach setting 0 15
  let code = $setting
.include benches/set_code.inc

  * transconductance with X shorted
  alter rhp = 1e-3
  alter rhn = 1e-3
  ac lin 1 1e6 1e6
  let gm = mag(i(vsp) - i(vsn))
  let gm_us = gm * 1e6
  echo gm_us = $&gm_us code $setting
  destroy all

  * unity frequency with X open
  alter rhp = 1e12
  alter rhn = 1e12
  ac dec 50 1e7 2e9
  let gain = db(v(xp) - v(xn))
  meas ac unity_hz when gain=0 fall=1
  let unity_mhz = unity_hz / 1e6
  let node_c_ff = gm_us * 1e-6 / (2 * pi * unity_hz) * 1e15
  echo unity_mhz = $&unity_mhz code $setting
  echo node_c_ff = $&node_c_ff code $setting
  destroy all
end
.endc
.end
