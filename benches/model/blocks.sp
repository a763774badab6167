* Castor-GMC model bench: transfer of one transconductor and filter noise
* ============================================================================
* blocks.sp   castor_gm transfer and the filter's output noise
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc
.include noise_code.inc

* one transconductor alone, inputs at VCM and outputs held there
vgm    vgm  0   dc 0 ac 1
egp    gp   cm  vgm 0 0.5
egn    gn   cm  vgm 0 -0.5
xgm    gp gn gop gon e4 e3 e2 e1 e0 vdd 0 castor_gm ws=1
vop    gop  cm  0
von    gon  cm  0

.csparam noise_code = {noise_code}

.control
set noaskquit
let supply = @vdd[dc]
let code = noise_code
.include benches/set_code.inc

* large-signal transfer at the code in use
dc vgm -0.3 0.3 0.01
let current = i(vop) - i(von)
set wr_singlescale
wrdata transfer.txt current
destroy all

* filter output noise density, source resistors included
noise v(outp,outn) vin dec 20 1e6 1e9
setplot noise1
wrdata noise_density.txt onoise_spectrum
.endc
.end
