* Castor-GMC measurement test: the same frequencies in reverse order
* ============================================================================
* code_steps_falling.sp   code_steps.inc, steps of -16.7 %, +11.1 %, -9.1 %
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let frequency = vector(4)
let frequency[0] = 118.8e6
let frequency[1] = 99e6
let frequency[2] = 110e6
let frequency[3] = 100e6
.include benches/code_steps.inc

* verdict
let expected = vector(3)
let expected[0] = 100 * (99 / 118.8 - 1)
let expected[1] = 100 * (110 / 99 - 1)
let expected[2] = 100 * (100 / 110 - 1)
let error = vecmax(abs(steps - expected))
let range_error = abs(step_max_pct - (100 * (110 / 99 - 1))) + abs(step_min_pct - (100 * (99 / 118.8 - 1)))
if length(steps) = 3 and error < 1e-6 and range_error < 1e-6
  echo PASS code_steps_falling
else
  echo FAIL code_steps_falling steps $&steps, largest $&step_max_pct, smallest $&step_min_pct
end
.endc

.end
