* Castor-GMC ac bench: cutoff at every code, noise at the best code
* ============================================================================
* ac.sp   Cutoff, tuning steps, peaking and noise of the whole filter
* ============================================================================

.include netlist/castor_gm.spice
.include netlist/castor_integ.spice
.include netlist/castor_cmfb.spice
.include netlist/castor_gmc.spice

* supply and static controls
vdd    vdd  0   {vdd}
vmid   mid  0   {vdd}
vpre   pre  0   0
ve4    e4   0   {vdd}
ve3    e3   0   0
ve2    e2   0   0
ve1    e1   0   0
ve0    e0   0   0

* driver: balanced source on the macro's VCM, 500 ohm per side
vin    vin  0   dc 0 ac 1
evcm   cm   0   vcm 0 1
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

xdut   inp inn outp outn vcm e4 e3 e2 e1 e0 pre mid vdd 0 castor_gmc

* ADC sampling input
cadcp  outp 0   0.1p
cadcn  outn 0   0.1p

.control
set noaskquit
let supply = @vdd[dc]
let target = 150e6
let cutoff = vector(16)

* cutoff at every code, responses appended to response.txt for the plot
set appendwrite
set wr_singlescale
save outp outn
let index = 0
while index < 16
  let level3 = supply * floor(index / 8)
  let level2 = supply * (floor(index / 4) - 2 * floor(index / 8))
  let level1 = supply * (floor(index / 2) - 2 * floor(index / 4))
  let level0 = supply * (index - 2 * floor(index / 2))
  alter ve3 dc = $&level3
  alter ve2 dc = $&level2
  alter ve1 dc = $&level1
  alter ve0 dc = $&level0
  ac dec 50 1e6 2e9
.include benches/cutoff.inc
  let cutoff[index] = cutoff_hz
  let megahertz = cutoff_hz / 1e6
  echo cutoff_mhz = $&megahertz code $&index
  echo passband_db = $&passband_db code $&index
  echo peaking_db = $&peaking_db
  wrdata response.txt gain
  destroy all
  let index = index + 1
end

* tuning steps
let index = 1
while index < 16
  let step = 100 * (cutoff[index] / cutoff[index - 1] - 1)
  echo step_pct = $&step
  let index = index + 1
end

* best code
let best = 0
let error = 100 * abs(cutoff[0] / target - 1)
let index = 1
while index < 16
  let trial = 100 * abs(cutoff[index] / target - 1)
  if trial < error
    let error = trial
    let best = index
  end
  let index = index + 1
end
echo best_code = $&best
echo cutoff_error_pct = $&error

* noise at the best code, source resistors included
let level3 = supply * floor(best / 8)
let level2 = supply * (floor(best / 4) - 2 * floor(best / 8))
let level1 = supply * (floor(best / 2) - 2 * floor(best / 4))
let level0 = supply * (best - 2 * floor(best / 2))
alter ve3 dc = $&level3
alter ve2 dc = $&level2
alter ve1 dc = $&level1
alter ve0 dc = $&level0
noise v(outp,outn) vin dec 20 1e6 1e9
setplot noise2
let total = onoise_total * 1e6
echo noise_uv = $&total
.endc
.end
