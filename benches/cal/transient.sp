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
* long enough for eight periods after the start at code 0 and ss_cold
let run_end = 180e-9 - 5e-9 * code
.include benches/cal/kick.inc
.endc
.end
