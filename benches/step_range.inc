* ============================================================================
* step_range.inc   Largest and smallest step of a cutoff vector
* ============================================================================
* Control lines. Needs the vector cutoff, one -3 dB frequency a code in
* code order, and prints step_max_pct and step_min_pct once.
* A cutoff that is not positive stops the run: cutoff.inc leaves -1 where
* its measure failed.

let step_count = length(cutoff) - 1
if step_count < 1
  echo Error: step_range.inc needs at least two cutoffs
  quit 1
end
if vecmin(cutoff) <= 0
  echo Error: step_range.inc found a cutoff that is not positive
  quit 1
end

let step_max_pct = -1e99
let step_min_pct = 1e99
let index = 1
while index <= step_count
  let step = 100 * (cutoff[index] / cutoff[index - 1] - 1)
  if step > step_max_pct
    let step_max_pct = step
  end
  if step < step_min_pct
    let step_min_pct = step
  end
  let index = index + 1
end
echo step_max_pct = $&step_max_pct
echo step_min_pct = $&step_min_pct
