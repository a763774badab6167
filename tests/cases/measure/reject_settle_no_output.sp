* Castor-GMC measurement test: settling without an output vector
* ============================================================================
* reject_settle_no_output.sp   settle.inc must fail without output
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
echo READY reject_settle_no_output
.include benches/settle.inc
.endc

.end
