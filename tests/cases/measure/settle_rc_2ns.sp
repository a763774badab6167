* Castor-GMC measurement test: settling of a 2 ns RC step
* ============================================================================
* settle_rc_2ns.sp   settle.inc on an ideal RC, rising step
* ============================================================================

vstep  in   0    pwl(0 0 10n 0 10.001n 1)
r1     in   out  1k
c1     out  0    2p

.control
set num_threads=1
tran 10p 80n
let start = 10e-9
let final_from = 60e-9
let final_to = 80e-9
let output = v(out)
.include benches/settle.inc

* analytic settling to 1 %
let expected_ns = @r1[resistance] * @c1[capacitance] * ln(100) * 1e9
let expected_final = 1

* verdict
if abs(settle_ns / expected_ns - 1) < 0.02 and abs(final / expected_final - 1) < 0.001
  echo PASS settle_rc_2ns
else
  echo FAIL settle_rc_2ns settle $&settle_ns ns expected $&expected_ns ns, final $&final V
end
.endc

.end
