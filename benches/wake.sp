* Castor-GMC wake bench: whole circuit wake-up with the sequencer
* ============================================================================
* wake.sp   Output settling and READY after the pd fall
* ============================================================================

* KLU, since Sparse 1.3 reorders the matrix at every analysis
.options klu

.include benches/macro_drive.inc

* pd falls 0.15 ns after the clock edge at 8 ns, the worst phase
.param tpd    = 8.2n
.csparam tpd = {tpd}

* A calibration request at treq starts a run in power-down, and a kick at
* tkick starts its oscillation, since the devices are silent in transient.
* The default times lie past the end of the run.
.param treq  = 1
.param tkick = 1
vreq   calreq 0 pwl(0 0 {treq} 0 {treq+100p} {vdd} {treq+8n} {vdd} {treq+8.1n} 0)
ikick  outn outp pulse(0 20u {tkick} 50p 50p 1n 1)

vdd    vdd  0   {vdd}
vpds   pds  0   pwl(0 {vdd} {tpd-50p} {vdd} {tpd+50p} 0)
rpd    pds  pd  50

.include benches/sequencer.inc

* 100 mV held across the inputs
vin    vin  0   dc 0.1 ac 1

* after a long power-down the floating nodes may sit at a rail
.ic v(vcm)=0 v(outp)=0 v(outn)=0 v(xdut.xcore.xp)=0 v(xdut.xcore.xn)=0

.control
set noaskquit
.include benches/find_code.inc

.include benches/sequencer_run.inc
* 200 ps maximum step, over 30 steps a period at the 150 MHz cutoff
save outp outn ready pre vcm cal xdut.xcore.xp xdut.xcore.xn
let run_end = tpd + 92e-9
tran 20p $&run_end 0 200p
let output = v(outp) - v(outn)
let start = tpd
let final_from = tpd + 82e-9
let final_to = run_end
.include benches/settle.inc
meas tran readied when v(ready)=0.6 rise=1
let ready_ns = (readied - start) * 1e9
let ready_margin_ns = ready_ns - settle_ns
let final_mv = final * 1e3
echo final_mv = $&final_mv
echo settle_ns = $&settle_ns
echo ready_ns = $&ready_ns
echo ready_margin_ns = $&ready_margin_ns

* waveforms for the datasheet
set wr_singlescale
wrdata wake.txt output v(ready) v(pre) v(vcm)

* X at the precharge release, printed for the record: at ss_cold X is still
* short of VCM, and only its common mode may be left behind
let x_diff = v(xdut.xcore.xp) - v(xdut.xcore.xn)
let x_common = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2 - v(vcm)
meas tran released when v(pre)=0.6 fall=1
meas tran x_diff_at find x_diff at=released
meas tran x_common_at find x_common at=released
let x_diff_mv = x_diff_at * 1e3
let x_common_mv = x_common_at * 1e3
echo x_diff_mv = $&x_diff_mv
echo x_common_mv = $&x_common_mv

* The calibration pin and the output's swing over the 20 ns before the pd
* fall, printed for the record: with a run aborted they show the run's phase
let before = tpd - 20e-9
if before > 0
  meas tran cal_before find v(cal) at=tpd
  meas tran swing_high max output from=$&before to=tpd
  meas tran swing_low min output from=$&before to=tpd
  let run_swing_mv = (swing_high - swing_low) / 2 * 1e3
  echo cal_at_pd_v = $&cal_before
  echo run_swing_mv = $&run_swing_mv
end
.endc
.end
