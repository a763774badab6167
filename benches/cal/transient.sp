* Castor-GMC calibration bench: oscillation in time at one code
* ============================================================================
* transient.sp   Clock frequency from a differential kick
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc
.include transient_code.inc
.csparam transient_code = {transient_code}

vin    vin  0   dc 0

* the kick of the calibration start bench
ikick  outn outp pulse(0 20u 2n 50p 50p 1n 1)

.control
set noaskquit
option noopiter
let supply = @vdd[dc]
let code = transient_code
let kick_at = 2e-9
let run_end = 80e-9
.include benches/cal/kick.inc
.endc
.end
