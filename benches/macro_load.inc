* ============================================================================
* macro_load.inc   Filter macro between its input driver and ADC load
* ============================================================================
* Needs castor_gmc and the cells below it. The bench adds the differential
* source vin and drives the control pins e4 to e0, pre, mid and cal.

* driver: balanced source on the macro's VCM, 500 ohm per side
evcm   cm   0   vcm 0 1
einp   sp   cm  vin 0 0.5
einn   sn   cm  vin 0 -0.5
rsp    sp   inp 500
rsn    sn   inn 500

xdut   inp inn outp outn vcm e4 e3 e2 e1 e0 pre mid cal calclk vdd 0 castor_gmc

* calibration logic input on the clock pin
cclk   calclk 0   10f

* ADC sampling input
cadcp  outp 0   0.1p
cadcn  outn 0   0.1p
