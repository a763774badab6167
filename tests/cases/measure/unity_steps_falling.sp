* Castor-GMC measurement test: the same frequencies in reverse order
* ============================================================================
* unity_steps_falling.sp   unity_steps.inc, steps of -16.7 %, +11.1 %, -9.1 %
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let unity = vector(4)
let unity[0] = 118.8e6
let unity[1] = 99e6
let unity[2] = 110e6
let unity[3] = 100e6
.include benches/unity_steps.inc

* verdict
let expected = vector(3)
let expected[0] = 100 * (99 / 118.8 - 1)
let expected[1] = 100 * (110 / 99 - 1)
let expected[2] = 100 * (100 / 110 - 1)
let error = vecmax(abs(steps - expected))
if length(steps) = 3 and error < 1e-6
  echo PASS unity_steps_falling
else
  echo FAIL unity_steps_falling steps $&steps
end
.endc

.end
