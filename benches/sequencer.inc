* ============================================================================
* sequencer.inc   castor_seq through d_cosim, driving the macro pins
* ============================================================================
* Needs the nodes clk, rst_n, pd and calreq. Drives e4 to e0, pre, mid and
* cal through 200 ohm, takes the code from the sources ve3 to ve0 and the
* calibration clock from calclk. Background runs are off.
*
* For the code search the pins are held through 1 ohm by ve4 to ve0, vepre
* vemid and vecal at the levels of a finished wake-up, so that .ac runs on the same
* circuit. sequencer_run.inc lifts those resistors to 1 Tohm before the
* transient.

* ----------------------------------------------------------------------------
* Bridges
* ----------------------------------------------------------------------------

* One threshold at mid-supply, so that an edge never passes through an
* unknown state, which a four-state model would see as two clock edges.
.model to_digital adc_bridge in_low     = {vdd/2}  in_high    = {vdd/2}
+                            rise_delay = 50p      fall_delay = 50p

.model to_analog  dac_bridge out_low    = 0        out_high   = {vdd}
+                            out_undef  = {vdd/2}  input_load = 1f
+                            t_rise     = 100p     t_fall     = 100p

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

.model sequencer  d_cosim    simulation = "$ROOT/build/rtl/castor_seq_cosim.so"
+                            delay      = 50p

ain  [clk rst_n pd code3 code2 code1 code0 bgen calreq calclk]
+    [clk_d rst_n_d pd_d code3_d code2_d code1_d code0_d bgen_d calreq_d osc_d] to_digital

* d_cosim takes the first node of each list as the MSB of din and dout
aseq [code3_d code2_d code1_d code0_d pd_d rst_n_d clk_d bgen_d calreq_d osc_d]
+    [ready_d mid_d pre_d en4_d en3_d en2_d en1_d en0_d busy_d cal_d] sequencer

aready  [ready_d] [ready] to_analog
aen4    [en4_d]   [en4s]  to_analog
aen3    [en3_d]   [en3s]  to_analog
aen2    [en2_d]   [en2s]  to_analog
aen1    [en1_d]   [en1s]  to_analog
aen0    [en0_d]   [en0s]  to_analog
apre    [pre_d]   [pres]  to_analog
amid    [mid_d]   [mids]  to_analog
acal    [cal_d]   [cals]  to_analog

* logic output impedance
ren4   en4s e4  200
ren3   en3s e3  200
ren2   en2s e2  200
ren1   en1s e1  200
ren0   en0s e0  200
rpre   pres pre 200
rmid   mids mid 200
rcal   cals cal 200

* ----------------------------------------------------------------------------
* Clock, reset and code
* ----------------------------------------------------------------------------

vclks  clks 0   pulse(0 {vdd} 0 100p 100p 1.9n 4n)
rclk   clks clk 50
vrst   rst_n 0  pwl(0 0 2n 0 2.1n {vdd})
ecode3 code3 0  ve3s 0 1
ecode2 code2 0  ve2s 0 1
ecode1 code1 0  ve1s 0 1
ecode0 code0 0  ve0s 0 1
vbgen  bgen  0  0

* ----------------------------------------------------------------------------
* Search drivers
* ----------------------------------------------------------------------------

ve4    ve4s  0  {vdd}
ve3    ve3s  0  0
ve2    ve2s  0  0
ve1    ve1s  0  0
ve0    ve0s  0  0
vepre  vepres 0 0
vemid  vemids 0 {vdd}
rs4    ve4s  e4   1
rs3    ve3s  e3   1
rs2    ve2s  e2   1
rs1    ve1s  e1   1
rs0    ve0s  e0   1
rspre  vepres pre 1
rsmid  vemids mid 1
vecal  vecals 0 0
rscal  vecals cal 1
