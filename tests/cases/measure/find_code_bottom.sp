* Castor-GMC measurement test: code search, every code over target
* ============================================================================
* find_code_bottom.sp   find_code.inc on a coded RC, code 0 wins
* ============================================================================

.param rbase = 1000

vdd    vdd  0    1.2
vin    in   0    dc 0 ac 1
vout   outn 0    0
ve3    e3   0    0
ve2    e2   0    0
ve1    e1   0    0
ve0    e0   0    0

* conductance (9 + code) / (9 rbase) into 1 pF
rbase  in   outp {rbase}
bcode  in   outp i = v(in, outp) * (8 * v(e3) + 4 * v(e2) + 2 * v(e1) + v(e0)) / (9 * rbase * v(vdd))
cout   outp 0    1p

.control
set num_threads=1
.include benches/find_code.inc

* analytic cutoff of every code at the 3 dB level
let supply = @vdd[dc]
let shift = sqrt(10^0.3 - 1)
let expected = -1
let nearest = 1e99
let code = 0
while code < 16
  let conductance = (9 + code) / (9 * @rbase[resistance])
  let corner = shift * conductance / (2 * pi * @cout[capacitance])
  if abs(corner / 150e6 - 1) < nearest
    let nearest = abs(corner / 150e6 - 1)
    let expected = code
  end
  let code = code + 1
end

* code left on the pins
let pins = (8 * @ve3[dc] + 4 * @ve2[dc] + 2 * @ve1[dc] + @ve0[dc]) / supply

* verdict, with the analytic code pinned so that the case stays on its side
* of the 150 MHz crossing
if best = expected and abs(pins - expected) < 0.01 and expected = 0
  echo PASS find_code_bottom
else
  echo FAIL find_code_bottom best $&best expected $&expected, pins at $&pins
end
.endc

.end
