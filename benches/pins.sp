* Castor-GMC pins bench: input capacitance of the digital pins
* ============================================================================
* pins.sp   Capacitance of EN4 to EN0, PRE, MID_EN and CAL at code 15
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/static_filter.inc

vin    vin  0   dc 0 ac 0

.control
set noaskquit
let supply = @vdd[dc]
let code = 15
.include benches/set_code.inc

* Each pin in turn carries 1 V of ac on its static level. The source's current
* leads its voltage by 90 degrees, so the capacitance is -Im(i) / w.
foreach pin ve4 ve3 ve2 ve1 ve0 vpre vmid vcal
  alter $pin ac = 1
  ac lin 1 1e6 1e6
  let farad = -imag(i($pin)) / (2 * pi * 1e6)
  let femtofarad = farad * 1e15
  echo pin_cap_ff = $&femtofarad pin $pin
  alter $pin ac = 0
  destroy all
end
.endc
.end
