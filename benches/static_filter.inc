* ============================================================================
* static_filter.inc   Whole filter with static controls and its driver
* ============================================================================
* The bench adds the differential source vin. The code pins are driven by
* ve3 to ve0, which set_code.inc changes.

.include benches/macro_drive.inc

* supply and static controls
.include benches/static_controls.inc

* Operating point start near VCM. Without it the first Newton pass fails at
* nearly every code and ngspice falls back to gmin stepping, which takes about nine
* times the iterations. The nodes are released once the pass converges.
.nodeset v(inp)={0.47*vdd} v(inn)={0.47*vdd} v(vcm)={0.47*vdd}
+        v(outp)={0.47*vdd} v(outn)={0.47*vdd}
+        v(xdut.xcore.xp)={0.47*vdd} v(xdut.xcore.xn)={0.47*vdd}
