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

* four bisection steps, the two codes either side of the crossing, then
* the best one set on the pins
while step < 7
  if step < 4
    let trial = floor((low + high) / 2)
  else
    if step < 6
      let trial = low - 5 + step
    else
      let trial = best
    end
  end
  if trial >= 0
    let code = trial
.include benches/set_code.inc
  end
  if trial >= 0 and step < 6
    ac dec 50 1e6 2e9
.include benches/cutoff.inc
    if step < 4
      if cutoff_hz < target
        let low = trial + 1
      else
        let high = trial
      end
    else
      if abs(cutoff_hz / target - 1) < miss
        let miss = abs(cutoff_hz / target - 1)
        let best = trial
      end
    end
    destroy all
  end
  let step = step + 1
end
echo best_code = $&best
