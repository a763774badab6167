* Castor-GMC model bench: transistor cutoff at every code
* ============================================================================
* reference.sp   Filter -3 dB frequency at all 16 codes
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc

vin    vin  0   dc 0 ac 1

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter
let supply = @vdd[dc]
let code = 0
let index = 0
while index < 16
  let code = index
.include benches/set_code.inc
  * 25 points a decade place the -3 dB crossing within 0.11% of a Butterworth's
  ac dec 25 1e6 1e9
.include benches/cutoff.inc
  let megahertz = cutoff_hz / 1e6
  echo transistor_cutoff_mhz = $&megahertz code $&index
  destroy all
  let index = index + 1
end
.endc
.end
