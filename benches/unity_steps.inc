* ============================================================================
* unity_steps.inc   Steps between the unity frequencies of adjacent codes
* ============================================================================
* Control lines. Needs the vector unity, one unity-gain frequency a code in
* code order. Prints step_pct once for each pair of adjacent codes and leaves
* the same values, in code order, in the vector steps.

let step_count = length(unity) - 1
if step_count < 1
  echo Error: unity_steps.inc needs at least two frequencies
  quit 1
end
if vecmin(unity) <= 0
  echo Error: unity_steps.inc found a frequency that is not positive
  quit 1
end

let steps = vector(step_count)
let index = 1
while index <= step_count
  let step_pct = 100 * (unity[index] / unity[index - 1] - 1)
  let steps[index - 1] = step_pct
  echo step_pct = $&step_pct
  let index = index + 1
end
