* Castor-GMC integ_alone bench: the drawn integrator alone at every code
* ============================================================================
* integ_alone.sp   Unity-gain frequency steps of castor_integ
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include build/cells/castor_dta.spice
.include build/cells/castor_midrail.spice
.include netlist/castor_gm.spice

* supply and static controls
.include benches/static_controls.inc

* mid-rail generator for the bias, its precharge switches open and idle
xmid   mid pre vcm vcm vcm vcm vcm vdd 0 castor_midrail

* driver, 500 ohm per side
vin    vin  0   dc 0 ac 1
ecm    cm   0   vol = 'v(vcm) + 0.25 * tanh(v(servo) / 0.25)'
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

* integrator under test
xint   inp inn outp outn e4 e3 e2 e1 e0 vdd 0 castor_integ

* load: the next transconductor's gates, its drains held at the input
* common mode
xload  outp outn lp ln e4 e3 e2 e1 e0 vdd 0 castor_gm ws=1
vlp    lp   cm  0
vln    ln   cm  0

* DC servo on the input common mode, which holds the output common mode at
* VCM. Its 1 F integrator stands still over the whole sweep. The leak and the
* 0.25 V bound on the correction keep the operating point search from running
* away.
bservo 0    servo i = '1e-3 * ((v(outp) + v(outn)) / 2 - v(vcm))'
cservo servo 0  1
rservo servo 0  1meg

* operating point start near VCM, which spares the gmin stepping
.nodeset v(inp)={0.47*vdd} v(inn)={0.47*vdd} v(vcm)={0.47*vdd}
+        v(outp)={0.47*vdd} v(outn)={0.47*vdd} v(servo)=0

.control
set noaskquit
save outp outn vcm servo
let supply = @vdd[dc]
let unity = vector(16)
let code = 0

* unity-gain frequency at every code
let code_index = 0
while code_index < 16
  let code = code_index
.include benches/set_code.inc
  ac dec 100 1e7 5e9
.include benches/unity.inc
  let unity[code_index] = unity_hz
  let unity_mhz = unity_hz / 1e6
  echo unity_mhz = $&unity_mhz code $&code_index
  destroy all
  let code_index = code_index + 1
end

let frequency = unity
.include benches/code_steps.inc
.endc
.end
