* ============================================================================
* settle.inc   Settling time to 1% of the final value
* ============================================================================
* Control lines, after a transient. Takes the vector output, the event time
* start and the window final_from to final_to over which the output is at its
* final value. Sets final and settle_ns, the last time that the error enters
* the 1% band, counted from start.

let final = 0
let settled = -1
meas tran final avg output from=$&final_from to=$&final_to
let error = abs(output - final) / abs(final)
meas tran settled when error=0.01 fall=last
let settle_ns = (settled - start) * 1e9

* A drifting output crosses its own window average, so the band must also
* hold from the crossing to the end of the window.
meas tran band_error max error from=$&settled to=$&final_to
if band_error > 0.0105
  echo Error: settle.inc: the output leaves the 1% band after it settles
end
