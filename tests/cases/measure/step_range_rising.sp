* Castor-GMC measurement test: largest step after the smallest
* ============================================================================
* step_range_rising.sp   step_range.inc on steps of 10, 2 and 15%
* ============================================================================

v1     a    0    1
r1     a    0    1k

.control
set num_threads=1
op
let cutoff = vector(4)
let cutoff[0] = 100e6
let cutoff[1] = 110e6
let cutoff[2] = 112.2e6
let cutoff[3] = 129.03e6
.include benches/step_range.inc

* verdict: 15.0% largest, 2.0% smallest
if abs(step_max_pct - 15.0) < 0.01 and abs(step_min_pct - 2.0) < 0.01
  echo PASS step_range_rising
else
  echo FAIL step_range_rising largest $&step_max_pct expected 15.0, smallest $&step_min_pct expected 2.0
end
.endc

.end
