* ============================================================================
* set_code.inc   Puts the code in vector code on ve3 to ve0
* ============================================================================
* Needs the vector supply, the dc value of the source vdd.

let level3 = supply * floor(code / 8)
let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
let level0 = supply * (code - 2 * floor(code / 2))
alter ve3 dc = $&level3
alter ve2 dc = $&level2
alter ve1 dc = $&level1
alter ve0 dc = $&level0
