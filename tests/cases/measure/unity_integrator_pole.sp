* Castor-GMC measurement test: unity frequency below a second pole
* ============================================================================
* unity_integrator_pole.sp   unity.inc on a 250 MHz integrator, 1 GHz pole
* ============================================================================

* a 250 MHz integrator behind a 1 GHz RC pole at each input
.param gm = 2m
.param c  = {gm / (6.283185307179586 * 250meg)}
.param r  = 500
.param ci = {1 / (6.283185307179586 * 1g * r)}

vinp   sp   0    dc 0 ac 0.5
vinn   sn   0    dc 0 ac 0.5 180
rsp    sp   inp  {r}
rsn    sn   inn  {r}
cip    inp  0    {ci}
cin    inn  0    {ci}
gp     0    outp inp 0 {gm}
gn     0    outn inn 0 {gm}
cp     outp 0    {c}
cn     outn 0    {c}
rp     outp 0    1g
rn     outn 0    1g

.control
set num_threads=1
ac dec 100 1e6 1e10
.include benches/unity.inc

* analytic unity frequency: (fu / f)^2 / (1 + (f / fp)^2) = 1
let integrator_hz = 2e-3 / (2 * pi * @cp[capacitance])
let pole_hz = 1 / (2 * pi * @rsp[resistance] * @cip[capacitance])
let ratio = (integrator_hz / pole_hz)^2
let expected_hz = integrator_hz * sqrt((sqrt(1 + 4 * ratio) - 1) / (2 * ratio))

* verdict, with the pole's pull checked too
if abs(unity_hz / expected_hz - 1) < 0.002 and unity_hz < 0.99 * integrator_hz
  echo PASS unity_integrator_pole
else
  echo FAIL unity_integrator_pole unity $&unity_hz Hz expected $&expected_hz Hz
end
.endc

.end
