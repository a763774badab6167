* Castor-GMC measurement test: a code whose cutoff was not measured
* ============================================================================
* reject_step_range_failed_cutoff.sp   step_range.inc must fail on a -1
* ============================================================================

v1     a    0    1
r1     a    0    1k

.control
set num_threads=1
op
let cutoff = vector(3)
let cutoff[0] = 100e6
let cutoff[1] = -1
let cutoff[2] = 120e6
echo READY reject_step_range_failed_cutoff
.include benches/step_range.inc
.endc

.end
