* Castor-GMC model bench: large-signal transfer of the input transconductor
* ============================================================================
* distortion.sp   Gin against its gate and drain voltages
* ============================================================================

.include header.spice
.include cells.spice
.include noise_code.inc

* supply and static controls
.include benches/static_controls.inc

* mid-rail generator as in the filter, precharge switches open on its output
xmid   mid pre vcm vcm vcm vcm vcm vdd 0 castor_midrail
evcm   cm   0   vcm 0 1

* Gin from the balanced source through 500 ohm per side, its outputs held
* about VCM by vdrain
vgate  vgate  0   dc 0
einp   sp     cm  vgate 0 0.5
einn   sn     cm  vgate 0 -0.5
rsp    sp     inp 500
rsn    sn     inn 500
vdrain vdrain 0   dc 0
eop    op     cm  vdrain 0 0.5
eon    on     cm  vdrain 0 -0.5
vop    op     gop 0
von    on     gon 0
xgin   inp inn gop gon e4 e3 e2 e1 e0 vdd 0 castor_gin

.csparam noise_code = {noise_code}

.control
set noaskquit

* Newton from zero never converges here, so gmin stepping starts at once
option noopiter

set wr_singlescale
let supply = @vdd[dc]
let code = noise_code
.include benches/set_code.inc
echo code = $&code

* Gin: differential output current against gate and drain voltage, one
* gate sweep a drain step
unset appendwrite
let drain = -0.4
while drain < 0.401
  alter vdrain dc = $&drain
  dc vgate -0.3 0.3 0.01
  let current = i(vop) - i(von)
  let drain_v = 0 * current + $&drain
  wrdata gin_transfer.txt drain_v current
  set appendwrite
  destroy all
  let drain = drain + 0.05
end
.endc
.end
