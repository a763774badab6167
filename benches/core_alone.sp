* Castor-GMC core bench: cutoff window of castor_core alone
* ============================================================================
* core_alone.sp   Cutoff of the code nearest 150 MHz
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
let error = 100 * miss
echo cutoff_error_pct = $&error
.endc
.end
