* Castor-GMC model bench: step response of the transistors
* ============================================================================
* step.sp   100 mV differential step at the code in use
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc
.include noise_code.inc

* 100 mV at 1 ns with 50 ps edges
vin    vin  0   dc 0 pulse(0 0.1 1n 50p 50p 1u 2u)

.csparam noise_code = {noise_code}

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter
let supply = @vdd[dc]
let code = noise_code
.include benches/set_code.inc

* the response holds nothing above 1 GHz, so 50 ps steps resolve it
save outp outn
tran 50p 31n
let output = v(outp) - v(outn)
set wr_singlescale
wrdata step.txt output
.endc
.end
