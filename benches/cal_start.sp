* Castor-GMC calibration start bench: oscillation from a differential kick
* ============================================================================
* cal_start.sp   Amplitude at the squarer and time to a steady clock
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/static_filter.inc

.param cal_code = 0
.csparam cal_code = {cal_code}

vin    vin  0   dc 0

* A symmetric start grows only from round-off, because the devices are
* silent in transient, so 20 uA for 1 ns pushes OUTP up and OUTN down.
ikick  outn outp pulse(0 20u 2n 50p 50p 1n 1)

.control
set noaskquit
let supply = @vdd[dc]
let code = cal_code
let kick_at = 2e-9
* long enough for eight periods after the start at code 0 and ss_cold
let run_end = 180e-9 - 5e-9 * code
.include benches/cal/kick.inc
.endc
.end
