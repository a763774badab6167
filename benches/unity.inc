* ============================================================================
* unity.inc   Unity-gain frequency of the differential output
* ============================================================================
* Control lines, after an ac analysis of a 1 V differential drive that starts
* below the unity-gain frequency. Sets unity_hz, the first fall of the gain
* of v(outp) - v(outn) through 0 dB, and stops the run where there is none.

let unity_hz = -1
let gain = db(v(outp) - v(outn))
meas ac unity_hz when gain=0 fall=1
if unity_hz <= 0
  echo Error: unity.inc found no fall of the gain through 0 dB
  quit 1
end
