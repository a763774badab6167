* Castor-GMC measurement test: one cutoff and no step
* ============================================================================
* reject_step_range_one_code.sp   step_range.inc must fail with no step
* ============================================================================

v1     a    0    1
r1     a    0    1k

.control
set num_threads=1
op
let cutoff = vector(1)
let cutoff[0] = 100e6
echo READY reject_step_range_one_code
.include benches/step_range.inc
.endc

.end
