* Castor-GMC measurement test: largest step after the smallest
* ============================================================================
* code_steps_largest_last.sp   code_steps.inc on steps of 10, 2 and 15%
* ============================================================================

v1     a    0    1
r1     a    0    1k

.control
set num_threads=1
op
let frequency = vector(4)
let frequency[0] = 100e6
let frequency[1] = 110e6
let frequency[2] = 112.2e6
let frequency[3] = 129.03e6
.include benches/code_steps.inc

* verdict: 15.0% largest, 2.0% smallest
if abs(step_max_pct - 15.0) < 0.01 and abs(step_min_pct - 2.0) < 0.01
  echo PASS code_steps_largest_last
else
  echo FAIL code_steps_largest_last largest $&step_max_pct expected 15.0, smallest $&step_min_pct expected 2.0
end
.endc

.end
