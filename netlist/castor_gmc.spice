* ============================================================================
* castor_gmc.spice   Castor-GMC second-order gm-C low-pass filter
* ============================================================================

* ----------------------------------------------------------------------------
* Core: G1's inputs are pins of their own, so that a testbench can open the
* common-mode loop there
* ----------------------------------------------------------------------------

.subckt castor_core INP INN OUTP OUTN FBP FBN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN VDD VSS

* digital input buffers
xb4     EN4    en4     VDD VSS castor_buf
xb3     EN3    en3     VDD VSS castor_buf
xb2     EN2    en2     VDD VSS castor_buf
xb1     EN1    en1     VDD VSS castor_buf
xb0     EN0    en0     VDD VSS castor_buf
xbpre   PRE    pre     VDD VSS castor_buf
xbmid   MID_EN mid_en  VDD VSS castor_buf

* input transconductor
xgin    INP INN XP XN en4 en3 en2 en1 en0 VDD VSS castor_gm ws=1

* first integrator, fed back from the output with its sides crossed
xint1   FBP FBN XN XP en4 en3 en2 en1 en0 VDD VSS castor_integ

* second integrator
xint2   XP XN OUTP OUTN en4 en3 en2 en1 en0 VDD VSS castor_integ

* damping transconductor, input tied to output
xgd     OUTP OUTN OUTP OUTN en4 en3 en2 en1 en0 VDD VSS castor_gm ws=1.38

* common-mode control at X
xcmfb   XP XN en4 en3 en2 en1 en0 VDD VSS castor_cmfb

* mid-rail generator and precharge
xmid    mid_en pre VCM XP XN OUTP OUTN VDD VSS castor_midrail

* X trim, stands in for the ADC load that Y carries
xctp    XP VSS cap_cmim w=8u l=8u
xctn    XN VSS cap_cmim w=8u l=8u

* Estimated wire loads of the nets between blocks. The two integrators are
* drawn and extracted, so their own wiring is no longer estimated here, and
* each code line keeps 20 fF for its run to the four schematic transconductors.
cwxp    XP     VSS 20f
cwxn    XN     VSS 20f
cwyp    OUTP   VSS 20f
cwyn    OUTN   VSS 20f
cwe4    en4    VSS 20f
cwe3    en3    VSS 20f
cwe2    en2    VSS 20f
cwe1    en1    VSS 20f
cwe0    en0    VSS 20f
cwpre   pre    VSS 30f
cwmid   mid_en VSS 10f

.ends castor_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt castor_gmc INP INN OUTP OUTN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN VDD VSS
xcore   INP INN OUTP OUTN OUTP OUTN VCM EN4 EN3 EN2 EN1 EN0 PRE MID_EN VDD VSS castor_core
.ends castor_gmc
