* ============================================================================
* static_controls.inc   Supply and static control pins at code 0
* ============================================================================
* The code pins are driven by ve3 to ve0, which set_code.inc changes.

vdd    vdd  0   {vdd}
vmid   mid  0   {vdd}
vpre   pre  0   0
ve4    e4   0   {vdd}
ve3    e3   0   0
ve2    e2   0   0
ve1    e1   0   0
ve0    e0   0   0
vcal   cal  0   0
