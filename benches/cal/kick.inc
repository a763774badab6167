* ============================================================================
* kick.inc   Oscillation from a differential kick, clock measures
* ============================================================================
* Control lines. Needs the vectors supply, code and run_end, the source
* vcal and vdd and the node calclk; the deck holds the kick source. Prints
* clock_edges, clock_mhz, amplitude_mv, start_ns and supply_ua, the supply
* current over the last five periods.

.include benches/set_code.inc
alter vcal dc = $&supply

* Maximum step from 100 ps at code 0 to 50 ps at code 15, over 70 steps a
* period at every corner
let longest = 100e-12 - 50e-12 * code / 15
save outp outn calclk vdd#branch
tran 20p $&run_end 0 $&longest
let output = v(outp) - v(outn)

* rising edges of the clock pin
let threshold = supply / 2
let times = vector(400) * 0
let count = 0
let edge = 1
dowhile edge > 0
  let edge = -1
  let next = count + 1
  meas tran edge when v(calclk)=$&threshold rise=$&next
  if edge > 0
    let times[count] = edge
    let count = count + 1
  end
  if count >= 400
    let edge = -1
  end
end
echo clock_edges = $&count

* Steady from the first edge after which every period lies within 2% of
* the mean of the last five. Without eight edges the clock never steadied,
* and start_ns is printed as the run's length.
let start_ns = run_end * 1e9
let clock_mhz = 0
let amplitude_mv = 0
let supply_ua = 0
if count >= 8
  let last = count - 1
  let first = last - 5
  let final = (times[last] - times[first]) / 5
  let clock_mhz = 1e-6 / final
  let k = last
  let steady = times[last]
  dowhile k >= 1
    let period = times[k] - times[k - 1]
    if abs(period / final - 1) > 0.02
      let k = 0
    else
      let steady = times[k - 1]
      let k = k - 1
    end
  end
  let start_ns = (steady - kick_at) * 1e9
  let from = times[first]
  let to = times[last]
  meas tran high max output from=$&from to=$&to
  meas tran low min output from=$&from to=$&to
  let amplitude_mv = (high - low) / 2 * 1e3
  meas tran drawn avg i(vdd) from=$&from to=$&to
  let supply_ua = -drawn * 1e6
end
echo clock_mhz = $&clock_mhz
echo amplitude_mv = $&amplitude_mv
echo start_ns = $&start_ns
echo supply_ua = $&supply_ua
