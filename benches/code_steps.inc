* ============================================================================
* code_steps.inc   Steps between the frequencies of adjacent codes
* ============================================================================
* Control lines. Needs the vector frequency, one cutoff or unity-gain
* frequency a code in code order. Prints step_pct once for each pair of
* adjacent codes, then step_max_pct and step_min_pct, and leaves the steps in
* code order in the vector steps.
* A frequency that is not positive stops the run: the measures leave -1
* where they failed.

let step_count = length(frequency) - 1
if step_count < 1
  echo Error: code_steps.inc needs at least two frequencies
  quit 1
end
if vecmin(frequency) <= 0
  echo Error: code_steps.inc found a frequency that is not positive
  quit 1
end

let steps = vector(step_count)
let step_index = 1
while step_index <= step_count
  let step_pct = 100 * (frequency[step_index] / frequency[step_index - 1] - 1)
  let steps[step_index - 1] = step_pct
  echo step_pct = $&step_pct
  let step_index = step_index + 1
end

let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
echo step_max_pct = $&step_max_pct
echo step_min_pct = $&step_min_pct
