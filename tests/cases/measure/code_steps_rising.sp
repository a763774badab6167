* Castor-GMC measurement test: steps of unequal unity frequencies
* ============================================================================
* code_steps_rising.sp   code_steps.inc, steps of +10 %, -10 % and +20 %
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let frequency = vector(4)
let frequency[0] = 100e6
let frequency[1] = 110e6
let frequency[2] = 99e6
let frequency[3] = 118.8e6
.include benches/code_steps.inc

* verdict
let expected = vector(3)
let expected[0] = 10
let expected[1] = -10
let expected[2] = 20
let error = vecmax(abs(steps - expected))
let range_error = abs(step_max_pct - (20)) + abs(step_min_pct - (-10))
if length(steps) = 3 and error < 1e-6 and range_error < 1e-6
  echo PASS code_steps_rising
else
  echo FAIL code_steps_rising steps $&steps, largest $&step_max_pct, smallest $&step_min_pct
end
.endc

.end
