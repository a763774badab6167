* Castor-GMC measurement test: settling of an output still moving
* ============================================================================
* reject_settle_unsettled.sp   settle.inc must fail on a slow RC
* ============================================================================

* tau = 1 us, so the output drifts by 30 % across the final window
vstep  in   0    pwl(0 0 10n 0 10.001n 1)
r1     in   out  1k
c1     out  0    1n

.control
set num_threads=1
tran 10p 80n
let start = 10e-9
let final_from = 60e-9
let final_to = 80e-9
let output = v(out)
echo READY reject_settle_unsettled
.include benches/settle.inc
echo settle_ns = $&settle_ns
.endc

.end
