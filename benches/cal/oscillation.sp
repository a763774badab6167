* Castor-GMC calibration bench: oscillation frequency at every code
* ============================================================================
* oscillation.sp   Zero susceptance at Y in calibration mode
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc

vin    vin  0   dc 0

* differential test current into Y
iinj   outn outp dc 0 ac 1

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter
let supply = @vdd[dc]
alter vcal dc = $&supply
let index = 0
while index < 16
  let code = index
.include benches/set_code.inc
  * 100 points a decade put the zero within 0.05% by interpolation
  ac dec 100 30e6 1e9
  let admittance = 1 / (v(outp) - v(outn))
  let susceptance = imag(admittance)
  let conductance = real(admittance)
  let zero_hz = -1
  meas ac zero_hz when susceptance=0 cross=1
  meas ac zero_conductance find conductance at=zero_hz
  let megahertz = zero_hz / 1e6
  let microsiemens = zero_conductance * 1e6
  echo oscillation_mhz = $&megahertz code $&index
  echo start_conductance_us = $&microsiemens code $&index
  destroy all
  let index = index + 1
end
.endc
.end
