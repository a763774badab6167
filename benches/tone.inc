* ============================================================================
* tone.inc   Amplitude of one tone by correlation
* ============================================================================
* Control lines. Takes the vectors signal and t, uniformly sampled over a
* whole number of periods, and the angular frequency omega. Sets amplitude.

let amplitude = 2 * sqrt(mean(signal * cos(omega * t))^2 + mean(signal * sin(omega * t))^2)
