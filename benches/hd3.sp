* Castor-GMC hd3 bench: third harmonic at 30 MHz
* ============================================================================
* hd3.sp   Fundamental over third harmonic, 300 mVpp differential
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/static_filter.inc

* 300 mVpp differential at 30 MHz
vin    vin  0   dc 0 ac 1 sin(0 150m 30meg)

.control
set noaskquit
.include benches/find_code.inc

* The 200 ps maximum step gives over 50 steps a period of the third
* harmonic. The 10 ps print step only sets the grid that linearize fills.
save outp outn
tran 10p 100n 0 200p

* the last two periods, after one period of start-up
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
