* Castor-GMC filter bench: pass and stop tones after wake-up
* ============================================================================
* filter.sp   Whole circuit, 20 MHz and 600 MHz in one transient
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/macro_drive.inc

* pd falls 0.15 ns after the clock edge at 8 ns, the worst phase
.param tpd = 8.2n
.csparam tpd = {tpd}

vdd    vdd  0   {vdd}
vpds   pds  0   pwl(0 {vdd} {tpd-50p} {vdd} {tpd+50p} 0)
rpd    pds  pd  50

.include benches/sequencer.inc
vreq   calreq 0 0

* two tones of 100 mVpp differential each
vpass  vin  vmid dc 0 ac 1 sin(0 50m 20meg)
vstop  vmid 0   dc 0 sin(0 50m 600meg)

.control
set noaskquit
.include benches/find_code.inc

.include benches/sequencer_run.inc
* The 30 ps maximum step gives 55 steps a period of the stop tone. A longer
* step lets gear damp that tone and flatters the rejection. The 10 ps print
* step only sets the grid that linearize fills.
save outp outn inp inn ready
tran 10p 110n 0 30p
meas tran readied when v(ready)=0.6 rise=1
let ready_ns = (readied - tpd) * 1e9
echo ready_ns = $&ready_ns

* one 20 MHz period after READY, which holds 30 periods of 600 MHz
linearize outp outn inp inn
let dt = time[1] - time[0]
let first = floor(60e-9 / dt + 0.5)
let last = first + floor(50e-9 / dt + 0.5) - 1
let t = time[$&first,$&last]
let output = v(outp)[$&first,$&last] - v(outn)[$&first,$&last]
let input = v(inp)[$&first,$&last] - v(inn)[$&first,$&last]
let omega = 2 * pi * 20e6
let signal = output
.include benches/tone.inc
let pass_gain_db = 20 * log10(amplitude)
let signal = input
.include benches/tone.inc
let pass_gain_db = pass_gain_db - 20 * log10(amplitude)

let omega = 2 * pi * 600e6
let signal = output
.include benches/tone.inc
let stop_gain_db = 20 * log10(amplitude)
let signal = input
.include benches/tone.inc
let stop_gain_db = stop_gain_db - 20 * log10(amplitude)

let stop_rejection_db = pass_gain_db - stop_gain_db
echo pass_gain_db = $&pass_gain_db
echo stop_gain_db = $&stop_gain_db
echo stop_rejection_db = $&stop_rejection_db
.endc
.end
