* Castor-GMC model bench: filter output noise
* ============================================================================
* noise.sp   Output noise density of the filter at the code in use
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc
.include noise_code.inc

vin    vin  0   dc 0 ac 1

.csparam noise_code = {noise_code}

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter

let supply = @vdd[dc]
let code = noise_code
.include benches/set_code.inc

* source resistors included
noise v(outp,outn) vin dec 20 1e6 1e9
setplot noise1
set wr_singlescale
wrdata noise_density.txt onoise_spectrum
.endc
.end
