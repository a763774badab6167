* Castor-GMC hd3 blocks record: HD3 of one diagnostic run
* ============================================================================
* hd3_blocks_tone.sp   Fundamental over third harmonic, 300 mVpp, 50 ps step
* ============================================================================

.include header.spice
.include cells.spice
.include netlist/castor_gm.spice
.include netlist/castor_cmfb.spice
.include circuit.inc
.include benches/static_controls.inc

* 300 mVpp differential at 30 MHz
vin    vin  0   dc 0 ac 1 sin(0 150m 30meg)

.control
set noaskquit
let supply = @vdd[dc]
.include code.inc
.include benches/set_code.inc

* small-signal response at the tone and at its third harmonic
ac lin 1 30e6 30e6
let response = v(outp) - v(outn)
print response
destroy all
ac lin 1 90e6 90e6
let harmonic_response = v(outp) - v(outn)
print harmonic_response
destroy all

save outp outn
tran 50p 166.67n

* the last two periods, after the start-up transient
linearize outp outn
let dt = time[1] - time[0]
let last = length(time) - 2
let first = last - floor(66.667e-9 / dt + 0.5) + 1
let t = time[$&first,$&last]
let output = v(outp)[$&first,$&last] - v(outn)[$&first,$&last]
let signal = output
let omega = 2 * pi * 30e6
.include benches/tone.inc
let suppression_db = 20 * log10(amplitude)
let omega = 3 * omega
.include benches/tone.inc
let suppression_db = suppression_db - 20 * log10(amplitude)
echo suppression_db = $&suppression_db
.endc
.end
