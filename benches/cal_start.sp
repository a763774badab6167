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
let run_end = 80e-9
.include benches/cal/kick.inc
.endc
.end
