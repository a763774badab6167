* Castor-GMC model bench: transistor cutoff at every code
* ============================================================================
* reference.sp   Filter -3 dB frequency at all 16 codes
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc

.control
set noaskquit
let supply = @vdd[dc]
let code = 0
let index = 0
while index < 16
  let code = index
.include benches/set_code.inc
  ac dec 50 1e6 2e9
.include benches/cutoff.inc
  let megahertz = cutoff_hz / 1e6
  echo transistor_cutoff_mhz = $&megahertz code $&index
  destroy all
  let index = index + 1
end
.endc
.end
