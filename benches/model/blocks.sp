* Castor-GMC model bench: model parameters from the transistors
* ============================================================================
* blocks.sp   Transconductance, node capacitance and output noise
* ============================================================================

.include header.spice
.include cells.spice
.include benches/model/filter.inc
.include noise_code.inc

* current injected at Y, for the capacitance of node X in place
iyj    outn outp dc 0 ac 0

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
let code = 0
let gm = 0
foreach setting 0 15
  let code = $setting
.include benches/set_code.inc

  * transconductance at 1 MHz
  alter vin ac = 0
  alter iyj ac = 0
  ac lin 1 1e6 1e6
  let gm = mag(i(vop) - i(von))
  let gm_us = gm * 1e6
  echo gm_us = $&gm_us code $setting
  destroy all

  * Node X in the closed loop, driven from Y through G1, whose sides are
  * crossed: V(Y) / V(X) = Y(X) / gm, so the capacitance carries every load
  * that X sees in the filter.
  alter iyj ac = 1
  ac lin 1 150e6 150e6
  let admittance = gm * (v(outp) - v(outn)) / (v(xdut.xcore.xp) - v(xdut.xcore.xn))
  let node_c_ff = imag(admittance) / (2 * pi * 150e6) * 1e15
  echo node_c_ff = $&node_c_ff code $setting
  destroy all
end

* large-signal transfer of the transconductor alone, at the code in use
alter vin ac = 1
alter iyj ac = 0
let code = noise_code
.include benches/set_code.inc
dc vgm -0.3 0.3 0.01
let current = i(vop) - i(von)
set wr_singlescale
wrdata transfer.txt current
destroy all

* output noise at the same code, source resistors included
noise v(outp,outn) vin dec 20 1e6 1e9
setplot noise2
let total = onoise_total * 1e6
echo noise_uv = $&total

* density for the datasheet
setplot noise1
set wr_singlescale
wrdata noise_density.txt onoise_spectrum
.endc
.end
