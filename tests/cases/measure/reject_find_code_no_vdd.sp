* Castor-GMC measurement test: code search without a vdd source
* ============================================================================
* reject_find_code_no_vdd.sp   find_code.inc must fail without vdd
* ============================================================================

.param rbase = 1560

* the supply node is driven, but not by a source named vdd
vsup   vdd  0    1.2
vin    in   0    dc 0 ac 1
vout   outn 0    0
ve3    e3   0    0
ve2    e2   0    0
ve1    e1   0    0
ve0    e0   0    0

* conductance (9 + code) / (9 rbase) into 1 pF
rbase  in   outp {rbase}
bcode  in   outp i = v(in, outp) * (8 * v(e3) + 4 * v(e2) + 2 * v(e1) + v(e0)) / (9 * rbase * v(vdd))
cout   outp 0    1p

.control
set num_threads=1
echo READY reject_find_code_no_vdd
.include benches/find_code.inc
.endc

.end
