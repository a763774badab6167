* Castor-GMC measurement test: largest step before the smallest
* ============================================================================
* code_steps_largest_first.sp   code_steps.inc with a 20% step, then a fall of 10%
* ============================================================================

v1     a    0    1
r1     a    0    1k

.control
set num_threads=1
op
let frequency = vector(4)
let frequency[0] = 50e6
let frequency[1] = 60e6
let frequency[2] = 54e6
let frequency[3] = 56.7e6
.include benches/code_steps.inc

* verdict: 20% largest, -10% smallest, so a lost sign is caught
if abs(step_max_pct - 20.0) < 0.01 and abs(step_min_pct + 10.0) < 0.01
  echo PASS code_steps_largest_first
else
  echo FAIL code_steps_largest_first largest $&step_max_pct expected 20.0, smallest $&step_min_pct expected -10.0
end
.endc

.end
