* Castor-GMC midrail bench: VCM start-up from either rail
* ============================================================================
* midrail.sp   Mid-rail generator start-up with X, Y and VCM at a rail
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include netlist/castor_gm.spice
.include netlist/castor_gmx.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_core.spice
.include netlist/castor_gmc.spice

.param level = 0
.param start = 'level*vdd'
.param ton = 2n

* supply and controls, 100 ohm drivers with 100 ps edges
vdd    vdd  0   {vdd}
vmid   mids 0   pwl(0 0 {ton} 0 {ton+100p} {vdd})
rmid   mids mid 100
vpre   pres 0   pwl(0 0 {ton} 0 {ton+100p} {vdd})
rpre   pres pre 100
ve     e    0   0

* driver at the macro's VCM
evcm   cm   0   vcm 0 1
rsp    cm   inp 500
rsn    cm   inn 500

xdut   inp inn outp outn vcm e e e e e pre mid e calclk vdd 0 castor_gmc
cclk   calclk 0   10f

cadcp  outp 0   0.1p
cadcn  outn 0   0.1p

* every node that floats in power-down starts at the same rail
.ic v(vcm)={start} v(outp)={start} v(outn)={start} v(xdut.xcore.xp)={start} v(xdut.xcore.xn)={start}

.control
set noaskquit
save vcm xdut.xcore.xp outp
foreach level 0 1
  alterparam level = $level
  reset
  * 200 ps maximum step against a start-up of 10 ns to 20 ns
  tran 50p 60n 0 200p
  let start = 2e-9
  let final_from = 50e-9
  let final_to = 60e-9
  let output = v(xdut.xcore.xp)
.include benches/settle.inc
  echo precharge_x_ns = $&settle_ns
  let output = v(vcm)
.include benches/settle.inc
  echo start_ns = $&settle_ns
  echo vcm_v = $&final
  destroy all
end
.endc
.end
