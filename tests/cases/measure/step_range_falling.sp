* Castor-GMC measurement test: largest step before the smallest
* ============================================================================
* step_range_falling.sp   step_range.inc with a 20% step, then a fall of 10%
* ============================================================================

v1     a    0    1
r1     a    0    1k

.control
set num_threads=1
op
let cutoff = vector(4)
let cutoff[0] = 50e6
let cutoff[1] = 60e6
let cutoff[2] = 54e6
let cutoff[3] = 56.7e6
.include benches/step_range.inc

* verdict: 20% largest, -10% smallest, so a lost sign is caught
if abs(step_max_pct - 20.0) < 0.01 and abs(step_min_pct + 10.0) < 0.01
  echo PASS step_range_falling
else
  echo FAIL step_range_falling largest $&step_max_pct expected 20.0, smallest $&step_min_pct expected -10.0
end
.endc

.end
