* ============================================================================
* cutoff.inc   -3 dB frequency of the differential output
* ============================================================================
* Control lines, after an ac analysis from 1 MHz that reaches the stopband.
* Sets passband_db (gain at 1 MHz), peaking_db and cutoff_hz, the last fall
* through passband less 3 dB.

let cutoff_hz = -1
let gain = db(v(outp) - v(outn))
meas ac passband_db find gain at=1e6
meas ac highest_db max gain
let peaking_db = highest_db - passband_db
let level = passband_db - 3
meas ac cutoff_hz when gain=$&level fall=last
