* ============================================================================
* castor_core.spice   Drawn filter core
* ============================================================================
* G1's inputs are pins of their own, so that a testbench can open the
* common-mode loop there. Internal code lines carry a _buf suffix because
* ngspice ignores case, and en4 would otherwise be the pin EN4.
*
* With CAL high the filter is its own oscillator for calibration: Gin is off,
* GD takes its input from the other side, and the squarer drives CAL_CLK. GD
* keeps its 1.38 units of common-mode conductance at Y in both modes, and the
* calibration part adds 0.76, so the common-mode loop cannot latch.

.subckt castor_core INP INN OUTP OUTN FBP FBN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN CAL CAL_CLK VDD VSS

* digital input buffers
xb4     EN4    en4_buf    VDD VSS castor_buf
xb3     EN3    en3_buf    VDD VSS castor_buf
xb2     EN2    en2_buf    VDD VSS castor_buf
xb1     EN1    en1_buf    VDD VSS castor_buf
xb0     EN0    en0_buf    VDD VSS castor_buf
xbpre   PRE    pre_buf    VDD VSS castor_buf
xbmid   MID_EN mid_en_buf VDD VSS castor_buf
xbcal   CAL    cal_buf    VDD VSS castor_buf

* Gin's code lines, low while calibrating, and those of the crossed damping,
* low unless calibrating. xcalb inverts cal_buf.
xgt4    en4_buf cal_buf  gin4_buf VDD VSS castor_gate
xgt3    en3_buf cal_buf  gin3_buf VDD VSS castor_gate
xgt2    en2_buf cal_buf  gin2_buf VDD VSS castor_gate
xgt1    en1_buf cal_buf  gin1_buf VDD VSS castor_gate
xgt0    en0_buf cal_buf  gin0_buf VDD VSS castor_gate
xcalb   VDD     cal_buf  calb_buf VDD VSS castor_gate
xgx4    en4_buf calb_buf gdx4_buf VDD VSS castor_gate
xgx3    en3_buf calb_buf gdx3_buf VDD VSS castor_gate
xgx2    en2_buf calb_buf gdx2_buf VDD VSS castor_gate
xgx1    en1_buf calb_buf gdx1_buf VDD VSS castor_gate
xgx0    en0_buf calb_buf gdx0_buf VDD VSS castor_gate

* input transconductor
xgin    INP INN XP XN gin4_buf gin3_buf gin2_buf gin1_buf gin0_buf VDD VSS castor_gm ws=1

* first integrator, fed back from the output with its sides crossed. Its
* outputs are on X, which needs no MIM.
xint1   FBP FBN XN XP en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_gm ws=1

* second integrator
xint2   XP XN OUTP OUTN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_integ

* damping transconductor, input tied to output
xgd     OUTP OUTN OUTP OUTN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_gm ws=1.38

* Crossed damping, on only while calibrating. It outweighs GD by 0.62 units
* at every code, which the losses at ss_cold and ff_hot need (design notes,
* calibration method).
xgdx    OUTN OUTP OUTP OUTN gdx4_buf gdx3_buf gdx2_buf gdx1_buf gdx0_buf VDD VSS castor_gmx ws=2.0

* common-mode control at X
xcmfb   XP XN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_cmfb

* mid-rail generator and precharge
xmid    mid_en_buf pre_buf VCM XP XN OUTP OUTN VDD VSS castor_midrail

* calibration clock, off unless calibrating
xsq     OUTP OUTN cal_buf CAL_CLK VDD VSS castor_squarer

.ends castor_core
