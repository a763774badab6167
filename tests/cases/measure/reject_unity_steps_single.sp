* Castor-GMC measurement test: one frequency gives no step
* ============================================================================
* reject_unity_steps_single.sp   unity_steps.inc must fail on one value
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let unity = vector(1)
let unity[0] = 100e6
echo READY reject_unity_steps_single
.include benches/unity_steps.inc
.endc

.end
