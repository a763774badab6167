* Castor-GMC measurement test: unity frequency of a 100 MHz integrator
* ============================================================================
* unity_integrator_100.sp   unity.inc on an ideal gm-C integrator pair
* ============================================================================

.param gm = 1m
.param c  = {gm / (6.283185307179586 * 100meg)}

* differential drive, one transconductor into a capacitor per side; the
* 1 Gohm leak gives the outputs a DC path far below the band
vinp   inp  0    dc 0 ac 0.5
vinn   inn  0    dc 0 ac 0.5 180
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

* analytic unity frequency
let expected_hz = 1e-3 / (2 * pi * @cp[capacitance])

* verdict
if abs(unity_hz / expected_hz - 1) < 0.002
  echo PASS unity_integrator_100
else
  echo FAIL unity_integrator_100 unity $&unity_hz Hz expected $&expected_hz Hz
end
.endc

.end
