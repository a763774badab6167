* Castor-GMC ac bench: cutoff at every code, noise at the best code
* ============================================================================
* ac.sp   Cutoff, tuning steps, peaking and noise of the whole filter
* ============================================================================

* Sparse 1.3, not KLU, which breaks .noise
.include benches/static_filter.inc

* differential source
vin    vin  0   dc 0 ac 1

.control
set noaskquit
let supply = @vdd[dc]
let target = 150e6
let cutoff = vector(16)
let code = 0

* cutoff at every code, responses appended to response.txt for the plot
set appendwrite
set wr_singlescale
let index = 0
while index < 16
  let code = index
.include benches/set_code.inc
  ac dec 20 1e6 2e9
.include benches/cutoff_sparse.inc
  let cutoff[index] = cutoff_hz
  let megahertz = cutoff_hz / 1e6
  echo cutoff_mhz = $&megahertz code $&index
  echo passband_db = $&passband_db code $&index
  echo peaking_db = $&peaking_db
  wrdata response.txt gain
  destroy all
  let index = index + 1
end

* tuning steps
let frequency = cutoff
.include benches/code_steps.inc

* best code
let best = 0
let error = 100 * abs(cutoff[0] / target - 1)
let index = 1
while index < 16
  let trial = 100 * abs(cutoff[index] / target - 1)
  if trial < error
    let error = trial
    let best = index
  end
  let index = index + 1
end
echo best_code = $&best
echo cutoff_error_pct = $&error

* noise at the best code, source resistors included
let code = best
.include benches/set_code.inc
noise v(outp,outn) vin dec 20 1e6 1e9
setplot noise2
let total = onoise_total * 1e6
echo noise_uv = $&total
.endc
.end
