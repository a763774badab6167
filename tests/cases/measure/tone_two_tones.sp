* Castor-GMC measurement test: amplitudes of two summed tones
* ============================================================================
* tone_two_tones.sp   tone.inc on 20 MHz and 600 MHz in both orders
* ============================================================================

* large pass tone, small stop tone
vlow1  a    mida sin(0 0.3  20meg  0 0 30)
vhigh1 mida 0    sin(0 0.03 600meg 0 0 -70)
ra     a    0    1k

* the same amplitudes swapped
vlow2  b    midb sin(0 0.03 20meg  0 0 -110)
vhigh2 midb 0    sin(0 0.3  600meg 0 0 45)
rb     b    0    1k

.control
set num_threads=1
save a b
tran 10p 60n

* one 20 MHz period without its end point
linearize a b
let dt = time[1] - time[0]
let first = floor(5e-9 / dt + 0.5)
let last = first + floor(50e-9 / dt + 0.5) - 1
let t = time[$&first,$&last]
let pass_omega = 2 * pi * 20e6
let stop_omega = 2 * pi * 600e6

* source amplitudes
let source = @vlow1[sin]
let low1 = source[1]
let source = @vhigh1[sin]
let high1 = source[1]
let source = @vlow2[sin]
let low2 = source[1]
let source = @vhigh2[sin]
let high2 = source[1]

* large pass tone, small stop tone
let signal = v(a)[$&first,$&last]
let omega = pass_omega

* amplitude is cleared before every include because a let that fails keeps
* the previous result
let amplitude = 0
.include benches/tone.inc
let measured = amplitude
if abs(amplitude / low1 - 1) < 0.005
  echo PASS tone_large_pass
else
  echo FAIL tone_large_pass amplitude $&amplitude V expected $&low1 V
end
let omega = stop_omega
let amplitude = 0
.include benches/tone.inc
if abs(amplitude / high1 - 1) < 0.005
  echo PASS tone_small_stop
else
  echo FAIL tone_small_stop amplitude $&amplitude V expected $&high1 V
end

* inverted signal
let signal = -v(a)[$&first,$&last]
let omega = pass_omega
let amplitude = 0
.include benches/tone.inc
if abs(amplitude / low1 - 1) < 0.005 and abs(amplitude / measured - 1) < 1e-9
  echo PASS tone_inverted
else
  echo FAIL tone_inverted amplitude $&amplitude V, upright $&measured V, expected $&low1 V
end

* small pass tone, large stop tone
let signal = v(b)[$&first,$&last]
let omega = pass_omega
let amplitude = 0
.include benches/tone.inc
if abs(amplitude / low2 - 1) < 0.005
  echo PASS tone_small_pass
else
  echo FAIL tone_small_pass amplitude $&amplitude V expected $&low2 V
end
let omega = stop_omega
let amplitude = 0
.include benches/tone.inc
if abs(amplitude / high2 - 1) < 0.005
  echo PASS tone_large_stop
else
  echo FAIL tone_large_stop amplitude $&amplitude V expected $&high2 V
end
.endc

.end
