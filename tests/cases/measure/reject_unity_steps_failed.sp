* Castor-GMC measurement test: a code whose unity measure failed
* ============================================================================
* reject_unity_steps_failed.sp   unity_steps.inc must fail on a -1 entry
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let unity = vector(3)
let unity[0] = 100e6
let unity[1] = -1
let unity[2] = 120e6
echo READY reject_unity_steps_failed
.include benches/unity_steps.inc
.endc

.end
