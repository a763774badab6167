* ============================================================================
* cutoff_sparse.inc   -3 dB frequency from 20 points a decade
* ============================================================================
* Control lines, after an ac analysis from 1 MHz that reaches the stopband.
* Sets passband_db (gain at 1 MHz), peaking_db and cutoff_hz, the last fall
* through passband less 3 dB, as cutoff.inc does.
* Between the two points either side of the fall, the excess loss
* 10^(loss/10) - 1 is taken as a power of frequency, which is exact for a
* Butterworth response. At 20 points a decade this errs by about 0.03%, as a
* straight line in gain does at 50. Where the point before the fall lies
* above the passband (peaking), the straight line is kept.

let cutoff_hz = -1
let gain = db(v(outp) - v(outn))
meas ac passband_db find gain at=1e6
meas ac highest_db max gain
let peaking_db = highest_db - passband_db
let level = passband_db - 3
meas ac cutoff_hz when gain=$&level fall=last

* power law between the points either side of the fall
if cutoff_hz > 0
  let hz = real(frequency)
  let below = hz le cutoff_hz
  let fall_index = floor(mean(below) * length(below) + 0.5) - 1
  let excess_low = 10^((passband_db - gain[fall_index]) / 10) - 1
  let excess_high = 10^((passband_db - gain[fall_index + 1]) / 10) - 1
  if excess_low > 0
    let power = ln(hz[fall_index + 1] / hz[fall_index]) / ln(excess_high / excess_low)
    let cutoff_hz = hz[fall_index] * exp(power * ln((10^0.3 - 1) / excess_low))
  end
end
