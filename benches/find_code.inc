* ============================================================================
* find_code.inc   Code search by bisection on the cutoff
* ============================================================================
* Control lines for a bench's .control block. The bench drives the code pins
* from the sources ve3 to ve0, has an ac source vin and outputs outp and outn.
* Leaves the best code on those sources and in the vector best. It must come
* before any other analysis, because its state vectors live in the plot that
* is current when it starts.
* Codes are set with alter, so the circuit is never parsed again.

let supply = @vdd[dc]
let target = 150e6
let low = 0
let high = 15
let best = 0
let miss = 1e99
let trial = 0
let step = 0
let code = 0

* Bisection on the gain at the target. The cutoff is below the target
* exactly when that gain is under the 1 MHz gain less 3 dB, so only the last
* two codes need a whole sweep. ngspice 45 returns a single point for ac lin
* 2, so three points are asked for and the last one is checked.
while step < 4
  let trial = floor((low + high) / 2)
  let code = trial
.include benches/set_code.inc
  ac lin 3 1e6 $&target
  let gain = db(v(outp) - v(outn))
  let top = length(gain) - 1
  if abs(frequency[top] / target - 1) > 1e-9
    echo Error: find_code.inc has no ac point at the target
    quit 1
  end
  if gain[top] < gain[0] - 3
    let low = trial + 1
  else
    let high = trial
  end
  destroy all
  let step = step + 1
end

* the two codes either side of the crossing
let step = 0
while step < 2
  let trial = low - 1 + step
  if trial >= 0
    let code = trial
.include benches/set_code.inc
    ac dec 20 1e6 2e9
.include benches/cutoff_sparse.inc
    if abs(cutoff_hz / target - 1) < miss
      let miss = abs(cutoff_hz / target - 1)
      let best = trial
    end
    destroy all
  end
  let step = step + 1
end

* best code on the pins
let code = best
.include benches/set_code.inc
echo best_code = $&best
