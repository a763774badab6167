* Castor-GMC measurement test: cutoff beyond the end of the sweep
* ============================================================================
* reject_cutoff_sparse_flat.sp   cutoff_sparse.inc must fail without a 3 dB fall
* ============================================================================

* the 20 GHz corner lies far above the 2 GHz end of the sweep
.param f0 = 20g
.param q  = 0.70710678
.param r  = 100
.param w0 = {6.283185307179586 * f0}

* differential drive, one RLC low-pass per side
vinp   inp  0    dc 0 ac 0.5
vinn   inn  0    dc 0 ac 0.5 180
rp     inp  mp   {r}
lp     mp   outp {q * r / w0}
cp     outp 0    {1 / (w0 * q * r)}
rn     inn  mn   {r}
ln     mn   outn {q * r / w0}
cn     outn 0    {1 / (w0 * q * r)}

.control
set num_threads=1
ac dec 20 1e6 2e9
echo READY reject_cutoff_sparse_flat
.include benches/cutoff_sparse.inc
.endc

.end
