* Castor-GMC measurement test: cutoff of a 150 MHz Butterworth stand-in
* ============================================================================
* cutoff_sparse_butterworth_150.sp   cutoff_sparse.inc on an ideal 150 MHz biquad
* ============================================================================

.param f0 = 150meg
.param q  = 0.70710678
.param r  = 100
.param w0 = {6.283185307179586 * f0}

* differential drive, one RLC low-pass per side
vinp   inp  0    dc 0 ac 0.5
vinn   inn  0    dc 0 ac 0.5 180
rp     inp  mp   {r}
lp     mp   outp {q * r / w0}
cp     outp 0    {1 / (w0 * q * r)}
rn     inn  mn   {r}
ln     mn   outn {q * r / w0}
cn     outn 0    {1 / (w0 * q * r)}

.control
set num_threads=1
ac dec 20 1e6 2e9
.include benches/cutoff_sparse.inc

* analytic response
let natural = 1 / (2 * pi * sqrt(@lp[inductance] * @cp[capacitance]))
let quality = sqrt(@lp[inductance] / @cp[capacitance]) / @rp[resistance]
let shape = 1 / quality^2 - 2
let u = (sqrt(shape^2 + 4 * (10^0.3 - 1)) - shape) / 2
let expected_hz = natural * sqrt(u)
let x = 1e6 / natural
let expected_db = -10 * log10((1 - x^2)^2 + x^2 / quality^2)

* verdict
let cutoff_error = abs(cutoff_hz / expected_hz - 1)
let passband_error = abs(passband_db - expected_db)
if cutoff_error < 2e-4 and peaking_db < 0.05 and passband_error < 0.01
  echo PASS cutoff_sparse_butterworth_150
else
  echo FAIL cutoff_sparse_butterworth_150 cutoff $&cutoff_hz Hz expected $&expected_hz Hz, peaking $&peaking_db dB, passband $&passband_db dB
end
.endc

.end
