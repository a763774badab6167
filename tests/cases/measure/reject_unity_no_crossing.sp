* Castor-GMC measurement test: gain that never reaches 0 dB
* ============================================================================
* reject_unity_no_crossing.sp   unity.inc must fail without a crossing
* ============================================================================

* a 1 MHz integrator seen from a sweep that starts at 10 MHz
.param gm = 1u
.param c  = {gm / (6.283185307179586 * 1meg)}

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
ac dec 100 1e7 1e10
echo READY reject_unity_no_crossing
.include benches/unity.inc
.endc

.end
