* Castor-GMC model bench: third harmonic of the transistors
* ============================================================================
* hd3.sp   300 mVpp differential at 30 MHz, at the code in use
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc
.include noise_code.inc

vin    vin  0   dc 0 sin(0 150m 30meg)

.csparam noise_code = {noise_code}

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter

let supply = @vdd[dc]
let code = noise_code
.include benches/set_code.inc

* as the hd3 bench: 200 ps steps, the last two of three periods
save outp outn
tran 10p 100n 0 200p
linearize outp outn
let dt = time[1] - time[0]
let last = length(time) - 2
let first = last - floor(66.667e-9 / dt + 0.5) + 1
let t = time[$&first,$&last]
let signal = v(outp)[$&first,$&last] - v(outn)[$&first,$&last]
let omega = 2 * pi * 30e6
.include benches/tone.inc
let suppression_db = 20 * log10(amplitude)
let omega = 3 * omega
.include benches/tone.inc
let suppression_db = suppression_db - 20 * log10(amplitude)
echo transistor_hd3_db = $&suppression_db
.endc
.end
