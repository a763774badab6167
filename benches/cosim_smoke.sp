Castor-GMC sequencer through d_cosim, smoke run

* ============================================================================
* cosim_smoke.sp   castor_seq wake-up through d_cosim
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param vdd    = 1.2
.param period = 4n
.param edge   = 100p

* pd falls 0.2 ns after the clock edge at 20 ns, the worst phase. A 1 ns pd
* pulse at 80.5 ns, between two edges, then restarts the sequence.
vclk   clk   0  pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
vrst   rst_n 0  pwl(0 0  2n 0  2.1n {vdd})
vpd    pd    0  pwl(0 {vdd}  20.2n {vdd}  20.3n 0  80.5n 0  80.6n {vdd}
+                   81.5n {vdd}  81.6n 0)
vcode3 code3 0  {vdd}
vcode2 code2 0  0
vcode1 code1 0  0
vcode0 code0 0  {vdd}

* ----------------------------------------------------------------------------
* Bridges and sequencer
* ----------------------------------------------------------------------------

* One threshold at mid-supply, so that an edge never passes through an
* unknown state, which a four-state model would see as two clock edges.
.model to_digital adc_bridge in_low     = {vdd/2}  in_high    = {vdd/2}
+                            rise_delay = 50p      fall_delay = 50p
.model to_analog  dac_bridge out_low    = 0        out_high   = {vdd}
+                            out_undef  = {vdd/2}  input_load = 1f
+                            t_rise     = 100p     t_fall     = 100p

* The image path is resolved against the folder that ngspice runs in.
.model sequencer  d_cosim    simulation = "build/rtl/castor_seq_cosim.so"
+                            delay      = 50p

ain  [clk rst_n pd code3 code2 code1 code0 bg_en cal_req osc]
+    [clk_d rst_n_d pd_d code3_d code2_d code1_d code0_d bg_en_d cal_req_d osc_d] to_digital

* d_cosim takes the first node of each list as the MSB of din and dout
aseq [code3_d code2_d code1_d code0_d pd_d rst_n_d clk_d bg_en_d cal_req_d osc_d]
+    [ready_d mid_en_d pre_d en4_d en3_d en2_d en1_d en0_d cal_busy_d cal_d] sequencer

aout [ready_d mid_en_d pre_d en4_d en3_d en2_d en1_d en0_d cal_busy_d cal_d]
+    [ready mid_en pre en4 en3 en2 en1 en0 cal_busy cal] to_analog

* no calibration in this deck
vbg    bg_en   0 0
vreq   cal_req 0 0
vosc   osc     0 0

* ----------------------------------------------------------------------------
* Run and checks
* ----------------------------------------------------------------------------

.control
set num_threads=1
option noinit
save clk pd ready mid_en pre en4 en3 en2 en1 en0
tran 10p 130n

* Preset to -1 because a failed measure leaves the old value in place
let t_pd_fall     = -1
let t_mid_en_rise = -1
let t_pre_fall    = -1
let t_en4_rise    = -1
let t_ready_rise  = -1
let t_ready_drop  = -1
let t_pulse_end   = -1
let t_ready_again = -1
let en_code       = -1
let en3_level     = -1
let en2_level     = -1
let en1_level     = -1
let en0_level     = -1

meas tran t_pd_fall     when v(pd)=0.6     fall=1
meas tran t_mid_en_rise when v(mid_en)=0.6 rise=1
meas tran t_pre_fall    when v(pre)=0.6    fall=1
meas tran t_en4_rise    when v(en4)=0.6    rise=1
meas tran t_ready_rise  when v(ready)=0.6  rise=1
meas tran t_ready_drop  when v(ready)=0.6  fall=1
meas tran t_pulse_end   when v(pd)=0.6     fall=2
meas tran t_ready_again when v(ready)=0.6  rise=2

meas tran en3_level find v(en3) at=70n
meas tran en2_level find v(en2) at=70n
meas tran en1_level find v(en1) at=70n
meas tran en0_level find v(en0) at=70n

let ready_ns        = t_ready_rise * 1e9
let ready_after_pd  = (t_ready_rise - t_pd_fall) * 1e9
let pre_after_pd    = (t_pre_fall - t_pd_fall) * 1e9
let mid_en_after_pd = (t_mid_en_rise - t_pd_fall) * 1e9
let restart_ready   = (t_ready_again - t_pulse_end) * 1e9
let en_code = 8*(en3_level gt 0.6) + 4*(en2_level gt 0.6) + 2*(en1_level gt 0.6) + (en0_level gt 0.6)

print ready_ns ready_after_pd pre_after_pd mid_en_after_pd restart_ready en_code

* Every measure must exist and the sequence must keep its order and limits
let bad = 0
if t_pd_fall lt 0 | t_mid_en_rise lt 0 | t_pre_fall lt 0 | t_en4_rise lt 0
  let bad = 1
end
if t_ready_rise lt 0 | t_ready_drop lt 0 | t_pulse_end lt 0 | t_ready_again lt 0
  let bad = 1
end
if mid_en_after_pd gt 0.5 | pre_after_pd gt 20.5 | ready_after_pd gt 44
  let bad = 1
end
if t_ready_rise lt t_en4_rise | restart_ready gt 44 | en_code ne 9
  let bad = 1
end
if bad gt 0
  echo "cosim_smoke: FAIL"
  quit 1
end
echo "cosim_smoke: PASS"
quit 0
.endc

.end
