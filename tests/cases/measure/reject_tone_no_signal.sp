* Castor-GMC measurement test: tone amplitude without a signal
* ============================================================================
* reject_tone_no_signal.sp   tone.inc must fail without a signal vector
* ============================================================================

vlow   a    mid  sin(0 0.3  20meg  0 0 30)
vhigh  mid  0    sin(0 0.03 600meg 0 0 -70)
ra     a    0    1k

.control
set num_threads=1
save a
tran 10p 60n
linearize a
let dt = time[1] - time[0]
let first = floor(5e-9 / dt + 0.5)
let last = first + floor(50e-9 / dt + 0.5) - 1
let t = time[$&first,$&last]
let omega = 2 * pi * 20e6
echo READY reject_tone_no_signal
.include benches/tone.inc
.endc

.end
