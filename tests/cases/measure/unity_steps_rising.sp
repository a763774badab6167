* Castor-GMC measurement test: steps of unequal unity frequencies
* ============================================================================
* unity_steps_rising.sp   unity_steps.inc, steps of +10 %, -10 % and +20 %
* ============================================================================

* a resistor for the operating point that the control lines need
r1     a    0    1k
i1     0    a    dc 1m

.control
set num_threads=1
op
let unity = vector(4)
let unity[0] = 100e6
let unity[1] = 110e6
let unity[2] = 99e6
let unity[3] = 118.8e6
.include benches/unity_steps.inc

* verdict
let expected = vector(3)
let expected[0] = 10
let expected[1] = -10
let expected[2] = 20
let error = vecmax(abs(steps - expected))
if length(steps) = 3 and error < 1e-6
  echo PASS unity_steps_rising
else
  echo FAIL unity_steps_rising steps $&steps
end
.endc

.end
