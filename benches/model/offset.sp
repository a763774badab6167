* Castor-GMC model bench: output offset of one mismatch sample
* ============================================================================
* offset.sp   Differential output offset at the code in use
* ============================================================================

.include header_mismatch.spice
.include cells.spice
.include benches/model/filter.inc
.include noise_code.inc

vin    vin  0   dc 0

* The nominal run leaves its solution here for the samples, whose operating
* point then needs no gmin stepping.
.include offset_nodeset.inc

.csparam noise_code = {noise_code}

.control
set noaskquit
let supply = @vdd[dc]
let code = noise_code
.include benches/set_code.inc
op
let offset_mv = (v(outp) - v(outn)) * 1e3
echo offset_mv = $&offset_mv
wrnodev offset.op
.endc
.end
