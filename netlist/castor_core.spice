* ============================================================================
* castor_core.spice   Drawn filter core
* ============================================================================
* G1's inputs are pins of their own, so that a testbench can open the
* common-mode loop there. Internal code lines carry a _buf suffix because
* ngspice ignores case, and en4 would otherwise be the pin EN4.

.subckt castor_core INP INN OUTP OUTN FBP FBN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN VDD VSS

* digital input buffers
xb4     EN4    en4_buf    VDD VSS castor_buf
xb3     EN3    en3_buf    VDD VSS castor_buf
xb2     EN2    en2_buf    VDD VSS castor_buf
xb1     EN1    en1_buf    VDD VSS castor_buf
xb0     EN0    en0_buf    VDD VSS castor_buf
xbpre   PRE    pre_buf    VDD VSS castor_buf
xbmid   MID_EN mid_en_buf VDD VSS castor_buf

* input transconductor
xgin    INP INN XP XN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_gm ws=1

* first integrator, fed back from the output with its sides crossed. Its
* outputs are on X, which needs no MIM.
xint1   FBP FBN XN XP en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_gm ws=1

* second integrator
xint2   XP XN OUTP OUTN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_integ

* damping transconductor, input tied to output
xgd     OUTP OUTN OUTP OUTN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_gm ws=1.38

* common-mode control at X
xcmfb   XP XN en4_buf en3_buf en2_buf en1_buf en0_buf VDD VSS castor_cmfb

* mid-rail generator and precharge
xmid    mid_en_buf pre_buf VCM XP XN OUTP OUTN VDD VSS castor_midrail

.ends castor_core
