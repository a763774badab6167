* Castor-GMC offset bench: output offset of one mismatch sample
* ============================================================================
* offset.sp   Differential output offset at the best code
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/static_filter.inc

* differential source
vin    vin  0   dc 0 ac 1

.control
set noaskquit
save outp outn
.include benches/find_code.inc
op
let offset_mv = (v(outp) - v(outn)) * 1e3
echo offset_mv = $&offset_mv
.endc
.end
