* Castor-GMC measurement test: a code whose unity measure failed
* ============================================================================
* reject_code_steps_failed.sp   code_steps.inc must fail on a -1 entry
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let frequency = vector(3)
let frequency[0] = 100e6
let frequency[1] = -1
let frequency[2] = 120e6
echo READY reject_code_steps_failed
.include benches/code_steps.inc
.endc

.end
