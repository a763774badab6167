* Castor-GMC measurement test: one frequency gives no step
* ============================================================================
* reject_code_steps_single.sp   code_steps.inc must fail on one value
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let frequency = vector(1)
let frequency[0] = 100e6
echo READY reject_code_steps_single
.include benches/code_steps.inc
.endc

.end
