* Castor-GMC steps bench: largest and smallest tuning step
* ============================================================================
* steps.sp   Cutoff at every code, then the largest and smallest step
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/static_filter.inc

* differential source
vin    vin  0   dc 0 ac 1

.control
set noaskquit
save outp outn
let supply = @vdd[dc]
let cutoff = vector(16)
let code = 0

* cutoff at every code
let code_index = 0
while code_index < 16
  let code = code_index
.include benches/set_code.inc
  ac dec 20 1e6 2e9
.include benches/cutoff_sparse.inc
  let cutoff[code_index] = cutoff_hz
  destroy all
  let code_index = code_index + 1
end

let frequency = cutoff
.include benches/code_steps.inc
.endc
.end
