==========================================
Castor-GMC design review and design notes
==========================================

1 Review of the plan
====================

The plan was reviewed before design work by readers who had only the
specification and the plan, working by hand calculation. The table below
holds each finding with the fix that the design carries and the bench or row
that covers it. Rows named in the last column run in CI through
``signoff run signoff/castor_gmc.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate capacitance that grows with the code compresses the tuning
       range from 2.67 to about 2.2, so ss corners at code 15 and ff_cold at
       code 0 leave the 139.5 to 160.5 MHz window.
     - Serious
     - Every DTA cell switches in a dummy gate load when disabled. The dummy
       is a MOS capacitor on the cell input whose channel is inverted when
       the cell is off and depleted when it is on, sized so that the input
       capacitance is the same in both states. g_H stayed at 9 g0 here and
       was later raised to 12 g0 for mismatch (section 3, finding 1). The
       unit length was chosen from the corner runs of the ac bench.
     - ``ac`` bench at all five corners (rows cutoff, step_max, step_rise),
       and the ``integ`` block bench, which prints the node capacitance and
       unity frequency of castor_integ at codes 0 and 15 at every corner
       (``make integ``, part of ``make test``, note 4.6). With the
       integrator drawn, ``integ`` prints the extracted node capacitance.
   * - 2
     - The mid-rail generator settles too slowly at the slow corners, so VCM
       still moves when the precharge ends.
     - Serious
     - The generator is 80 unit fingers (0.4 mA at tt), and mid_en and pre
       rise on the raw fall of pd, before the synchroniser.
     - ``midrail`` bench at all five corners, VCM, X and Y starting together
       at 0 V and at VDD (row midrail_start).
   * - 3
     - A model with one capacitance per corner misses the 4% cutoff
       agreement.
     - Serious
     - The model takes gm(A) = g_H + A g0 from castor_gm and
       C(A) = C0 + (g_H/g0 + A) Cu from node X of the filter in place, both
       at codes 0 and 15 and at the same corner (note 4.16).
     - Row model_cutoff at every corner: met at tt, ss_hot, ff_cold and
       ff_hot, missed at ss_cold (6.97%) and pending with three recorded
       attempts (note 4.16).
   * - 4
     - The noise budget left out flicker noise, the source and the MIM
       corner.
     - Serious
     - C is about 1 pF per node and side, the source resistors stay noisy in
       the bench, and the input transmission gates were widened to 0.6 um
       per finger after their on-resistance noise gave 434 uV at ss_cold.
     - ``ac`` bench .noise at all five corners (rows noise, noise_typical).
   * - 5
     - Output offset margin at ff_hot, where the lowest codes are used.
     - Moderate
     - Offset is taken at the code that each corner and sample selects.
     - ``offset`` bench, 30 mismatch samples at tt, ss_cold and ff_hot
       (row offset).
   * - 6
     - READY had 3% to 13% margin with default bridge delays.
     - Moderate
     - Precharge starts on the raw pd fall, counts of 3 and 5 cycles, every
       bridge delay set, pd released 0.15 ns after a clock edge.
     - ``wake`` bench at all five corners (rows wake_settle, wake_ready,
       ready_after_settle).
   * - 7
     - A short pd pulse could leave READY high over a disturbed output.
     - Moderate
     - pd clears the state and presets the synchroniser asynchronously.
     - Row sequencer_bench: the self-checking bench around the model
       (tests/rtl/seq_model_tb.sv) sends pd pulses shorter than a clock
       cycle, in the precharge, in the settle count and while READY is
       high, and checks that each restarts the whole sequence. The planted
       fault seq_ready_early is caught by it. Row reset_test covers reset.
   * - 8
     - Transmission gates were not budgeted for noise and excess phase.
     - Moderate
     - Gates widened to 0.6 um per finger (note 4.2).
     - Rows noise and peaking.
   * - 9
     - The longest bench exceeded its CPU budget.
     - Moderate
     - Codes are found by bisection, both tones share one transient, and
       codes are set with ``alter`` so the circuit is never parsed again.
     - The CI time is recorded in the README.

2 Second review of the plan
===========================

A second reading of the plan raised the case below, with what now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Status
   * - 1
     - The model is given no noise or offset, and no row would notice a
       model that prints 0 uVrms and 0 mV while its cutoff agrees.
     - The model takes its output noise from the transistors' .noise and
       its offset sigma from 10 transistor mismatch samples at each corner.
       The model bench measures both from the model's own simulated output
       and fails above 20% (project rows model_noise and model_offset, at
       every corner).

3 Review of the whole circuit at typical
=======================================

The first landing was read again as a design review, with a clean-clone run,
the wake transient at ss_cold, crossing runs and a 30-sample mismatch run of
the ac bench at ss_cold. The table holds each finding with its fix and the
row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Tuning steps under mismatch. At ss_cold, 11 of 30 samples had a
       largest step above 12%, and 3 sigma reached 14.1%.
     - Serious
     - g_H raised from 9 to 12 unit fingers and the input gates widened from
       0.6 um to 0.9 um per finger, after three recorded attempts (note
       4.10). The unit area alone did not help.
     - ``steps`` bench, project rows step_max_mismatch and step_min_mismatch
       (30 samples at tt and ss_cold, 3 sigma), and the drawn integrator's row
       integ_step_max on its extracted netlist.
   * - 2
     - X reaches 1% of VCM at 25.9 ns at ss_cold while PRE falls at 20 ns,
       and the enable edge kicks X by about 0.1 V.
     - Moderate
     - The precharge count is kept. Both sides of X move together, so only
       the common mode is left behind (note 4.11).
     - ``wake`` bench at all five corners prints X's differential and
       common-mode error at the PRE fall, and row wake_settle holds the
       differential output.
   * - 3
     - Carry steps are larger than their neighbours (7 to 8 at tt).
     - Minor
     - None needed for the rows. The carry error grows with the per-cell
       parasitics of the input gates and with the drawn gate nets (note
       4.12).
     - Rows step_max and step_max_mismatch. The long record of each step
       against its ideal value uses the model, which is not built yet.
   * - 4
     - The integ block bench judges nothing.
     - Minor
     - The drawn integrator's configuration takes its step row from a bench
       of castor_integ alone over all 16 codes.
     - Row integ_step_max of ``signoff run signoff/castor_integ.toml``.
   * - 5
     - The wake and filter benches stated the pd fall time twice.
     - Minor
     - Both read the one parameter tpd through ``.csparam``.
     - Rows wake_ready and function at every corner.

4 Design notes
==============

Each design failure met while building is kept here with its cause and fix.

4.1 Parameter named ln
----------------------

The first sizing deck stopped with "Undefined parameter [l]" in the kit's
model cards. A deck parameter was called ``ln``, which ngspice reads as the
natural logarithm. Parameters now use whole words.

4.2 Noise at ss_cold
--------------------

With 0.3 um input transmission gates the noise at ss_cold was 434 uVrms
against 400 uVrms. At 1.14 V and 0 C the gates barely conduct at mid-rail,
and their on-resistance noise reaches the inverter gate unfiltered. The gates
were widened to 0.6 um per finger and the dummy gate loads to 0.82 um, which
brought the noise to about 300 uVrms at ss_cold at the cost of 2.6 fF per
finger of node capacitance.

4.3 Mid-rail start-up at ss_cold
--------------------------------

With 50 unit fingers (0.25 mA) VCM took 21.2 ns to settle from 0 V at
ss_cold against the 20 ns row. The settling tail is set by about 4 pF of
precharge load over the generator's own gm. The generator now has 80 fingers
(0.4 mA at tt).

4.4 d_cosim with Icarus in a multi-analysis deck
------------------------------------------------

The wake bench searches its code with .ac before the transient. With Icarus
(ivlng) every analysis after the first printed "This VVP simulation has
already run and can not be reused" and the sequencer lost its ports. The
sequencer is now built for d_cosim with Verilator through ngspice's vlnggen,
which restarts cleanly. vlnggen names its library after a ``.v`` source, so
the SystemVerilog build comes out as ``.so`` and the Makefile renames it.

4.5 Differential vectors in control-mode measures
-------------------------------------------------

``meas ac ... vdb(outp,outn)`` inside a control block found no vector. The
benches form ``db(v(outp) - v(outn))`` as a vector first and measure that.

4.6 Unit length
---------------

The unit finger was chosen from the ``integ`` bench run at all five corners
for three unit lengths, with castor_dta's unit parameters overridden by hand
outside CI (widths set for about 67 uS a finger at tt). The table gives the
fixed-code spread of the unity frequency at code 0 (fastest over slowest
corner) and the node capacitance at tt. The window of 139.5 MHz to 160.5 MHz
tolerates a spread of 3.07 with the 2.67 tuning range.

.. list-table::
   :header-rows: 1

   * - Unit (L, Wn, Wp)
     - Spread at code 0
     - Node C at code 0, tt
     - Node C at code 15, tt
   * - 0.35 um, 0.18 um, 0.63 um
     - 2.48
     - 964 fF
     - 1032 fF
   * - 0.5 um, 0.21 um, 0.74 um
     - 2.32
     - 1098 fF
     - 1157 fF
   * - 0.8 um, 0.3 um, 1.05 um
     - 2.19
     - 1480 fF
     - 1576 fF

L = 0.5 um was kept. The 0.8 um unit has the smallest spread but puts 1.5 pF
on each node, so the same cutoff needs about 35% more current, while 0.5 um
leaves margin at both ends of the window at about 1.1 pF. The dummy loads
were sized for the 0.5 um unit, which is why the other two lengths show 7%
more capacitance at code 15.

4.7 xschem subcircuit parameters
--------------------------------

xschem writes a cell's parameters on its ``.subckt`` line only when it
netlists the cell below a parent. tools/netlist_cell.sh netlists each leaf
cell under a one-instance parent and keeps the cell's own subcircuit.

4.8 Settling on a drifting output
---------------------------------

The first settle measure took the last entry into the 1% band around the
average of the final window. Its test with a slow RC (tau = 1 us) showed that
a drifting output always crosses that average, so a settle time was reported
for an output that had not settled. The measure now also requires the error
to stay in the band from that entry to the end of the window, and prints an
error otherwise.

4.9 Saved vectors and .noise
----------------------------

A ``save outp outn`` line in the ac bench, meant to cut memory, stopped the
.noise analysis with "no data saved for Noise analysis". The ac bench keeps
the default save list.

4.10 Tuning steps under mismatch
--------------------------------

With g_H = 9 g0 the largest step at ss_cold was 11.83% mean and 0.76% sigma
over 30 samples, 14.1% at 3 sigma, against 12%. Each attempt below was run
with ``signoff sim signoff/castor_gmc.toml steps --corner ss_cold --samples
30`` in a scratch copy of the project, on the schematic, with the MIM
resized where needed to keep the cutoff window. The figures are the largest
step over the 16 codes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Mean
     - Sigma
     - 3 sigma
   * - g_H = 9 g0, as landed
     - 11.83%
     - 0.76%
     - 14.11%
   * - 1: g_H = 11 g0
     - 9.77%
     - 0.67%
     - 11.77%
   * - 2: g_H = 11 g0, unit widths 1.5 times and length 1.15 times
     - 10.06%
     - 0.83%
     - 12.54%
   * - 3: g_H = 11 g0, input gates 1.2 um
     - 8.96%
     - 0.56%
     - 10.62%
   * - 4: g_H = 12 g0, input gates 0.9 um, dummies 0.95 um (kept)
     - 8.73%
     - 0.66%
     - 10.70%

Attempt 1 met the row with no margin, and attempt 2 made it worse although
the unit area grew by 1.7 times. Runs with the mismatch of one device group
switched off (``mm_ok=0`` on the netlisted cell, at ss_cold) explained it.
The sigma of the largest step fell from 0.67% to 0.28% without the inverter
NMOS mismatch, to 0.47% without the PMOS and to 0.46% without the input
transmission gates. At 1.14 V and 0 C the gates barely conduct at mid-rail,
so their on-resistance mismatch moves each cell's phase at the cutoff, and a
larger unit gate load makes that worse. Wider gates (attempt 3) helped but
added node capacitance that no longer fitted the window, because their
channel capacitance is seen only when a cell is on. The design keeps g_H = 12
g0 with 0.9 um gates and dummies resized to 0.95 um. The tuning range is then
2.25:1, and the window of 139.5 MHz to 160.5 MHz tolerates a fixed-code
spread of 2.59 against the measured 2.3.

With the integrator drawn and extracted, the same row gave 8.49% mean,
0.56% sigma and 10.17% at 3 sigma.

4.11 X at the end of the precharge
----------------------------------

At ss_cold the common mode of X is still 79 mV from VCM when PRE falls at
28.2 ns (pd falls at 8.2 ns), while its differential part is 0.01 mV. The
precharge ties both sides to the same node, so the state that the filter
starts from has no differential error, and the common-mode loop pulls X in
afterwards. The differential output settles within 1% by 27.7 ns at ss_cold,
so the precharge count of 3 cycles was kept. The wake bench prints
x_diff_mv and x_common_mv at every corner.

When pd falls just before a clock edge the precharge lasts only 16 ns, while
VCM needs 18.1 ns to reach 1% at ss_cold. The wake bench run with pd falling
0.05 ns before the edge at 8 ns (``--at tpd=7.95n``) gave a common-mode error
of 75.6 mV and a differential error of 0.06 mV at the PRE fall, an output
settled in 23.9 ns and READY 12.3 ns after it. The project's row
wake_settle_early keeps this case in CI.

4.12 Carry steps and per-cell parasitics
----------------------------------------

The step into code 8 was 7.3% mean at ss_cold, against an ideal 5.3% at
g_H = 12. The transconductance at 1 MHz is linear in the code to 0.1%, so
the excess comes from capacitance and phase. Each cell that turns on adds a
fixed part to its input node (the outer junctions of the input gates and the
gate-side switches) besides its per-finger part, so three small cells add
more than one large one. In the drawn integrator each gate net also carries
18 fF to 25 fF of wiring, which the dummy loads do not replicate. The rows
hold with this, so the dummies were not resized for it.

4.13 Cutoff window after extraction
-----------------------------------

The extracted integrator has about 7% less unity frequency than its
schematic at code 0 and about 9% less at code 15, from its wiring. With the
schematic's MIM of 11.4 um the fastest code-15 cutoff at ss_hot fell to
135.4 MHz, below the 139.5 MHz window. The MIM was reduced to 6.5 um, which
centres the window: 148.8 MHz at code 0 at ff_cold and 150.5 MHz at code 15
at ss_hot, about 8% inside each end.

4.14 Drawing the integrator
---------------------------

The failures met while drawing castor_integ, each with its fix:

- The MIM top plate was open in LVS, because its TopMetal1 strap missed the
  via pad. The strap now covers the pad.
- NW.e failed at the ends of the well-tie rail, which ended flush with the
  NWell edge. The rail is inset by 0.4 um.
- The integ_alone bench found no unity crossing, because an unbounded
  input common-mode servo ran away. The servo is leaky and bounded to 0.25 V.
- With g_H = 12 each half row holds an odd number of fingers and ends on a
  drain, so the two halves cannot share a source at the axis. A diffusion
  break at the axis is guarded by one dummy a side with all its terminals on
  its output, which LVS drops.
- The output tracks were first extended to the axis for every finger count,
  which shorted OUTP to OUTN. They are extended only where the diffusion
  breaks.
- The first planted layout fault would have stopped Magic rather than fail
  LVS, because Tcl's foreach pads a shorter list with empty values. The
  fault now drops the last contact from both lists.

4.15 Wire estimates of the schematic transconductors
----------------------------------------------------

The drawn integrator carries 116 fF of wiring on each input net and 20 fF
on each output net. Scaled by width to Gin, GD and the common-mode pairs,
which stay schematic, that is about 250 fF more on X and 210 fF more on Y
than the 20 fF estimates. Each attempt below was run in a scratch copy with
those estimates, the X trim MIM removed (X and Y then carry about the same
load) and the integrator drawn and extracted at the new sizes, with
``signoff sim signoff/castor_gmc.toml BENCH --corner C --samples 0``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 0, ff_cold
     - Code 15, ss_hot
     - Other figures
   * - Sizes as signed off, estimates raised
     - 130.3 MHz
     - 130.6 MHz
     - the window is missed at ss_hot
   * - Unit widths 1.3 times (input gates and dummies too)
     - 134.1 MHz
     - 138.9 MHz
     - the window is missed at ss_hot
   * - Unit widths 1.4 times, L 0.45 um, MIM 11 um
     - 148.5 MHz
     - 150.9 MHz
     - 3.30 mW at tt, noise 197 uVrms at ss_cold, mid-rail start 25.2 ns
       at ss_cold

The last attempt holds the window with 8% at each end, but the larger X and
Y slow the mid-rail start past its 20 ns row, and the 40% more generator
current that would restore it takes the top-code power past 3.5 mW. The
signed-off design therefore keeps its 20 fF estimates, and the gap stays
listed until the other transconductors are drawn. A layout that feeds the
binary cells from a short input spine, rather than along the whole
common-centroid row, is the first thing to try there.

4.16 Model cutoff at ss_cold
---------------------------

The model is a two-integrator loop with the design's Q of 0.707 and gain of
one, gm(A) = g_H + A g0 from castor_gm at 1 MHz, and C(A) = C0 + (g_H/g0 +
A) Cu from codes 0 and 15. Its cutoff agrees with the transistors within
4% at tt, ss_hot, ff_cold and ff_hot, and misses at ss_cold, where the
transistors run faster than the model by 3.0% to 7.0% (worst 6.97% at code
12). At ss_cold the input transmission gates have the least overdrive, so
their lag into the inverter gates is largest (about 190 ps against 50 ps at
tt, from the phase of G2 in place at 150 MHz). The lag raises the filter's
Q there, and ss_cold is the only corner with passband peaking (0.033 dB).
The model keeps the design Q on purpose, because a damping ratio taken from
the transistors would hide the damping fault that the row must catch. Four
ways of giving the model its capacitance were tried. Only the second was a
run of the model bench at all five corners. The others were computed with
the model's equations from the transistor benches' own figures.

1. Capacitance from castor_integ alone (integ bench, node capacitance from
   the unity frequency with the 500 ohm source) at tt: the model came out
   5.3% fast at code 0 and 1.0% slow at code 15. Dropped.
2. Capacitance of node X in place in the closed filter, from the ratio of
   V(Y) to V(X) with a current driven into Y (kept, benches/model/blocks.sp):
   worst 2.36% at tt, 3.80% at ss_hot, 3.16% at ff_cold, 2.74% at ff_hot and
   6.97% at ss_cold.
3. As 2, with a first-order lag on G1, G2 and GD set from the phase of G2 in
   place: the model became 3% to 10% fast at tt and 6% to 19% fast at
   ss_cold. Dropped.
4. As 2, with the residual conductance of node X taken from the same run
   (-0.022 gm at ss_cold, +0.052 gm at ff_hot): ss_cold moved to 4.8% to
   8.0%. Dropped.

Taking Q = 1/1.38 from the drawn damping width, without the output
conductance that the design counts in, moves every corner up by 2.4%: ss_cold
would then meet the row and ff_cold would miss it (5.3% at code 15). The row
stays in signoff/pending with its best figure. A circuit fix would widen the
input transmission gates to cut their lag at ss_cold, which reopens the
noise, the node capacitance and the steps under mismatch, and was not done
in this change.

4.17 Model passband read with its own offset
--------------------------------------------

The first model cutoff run put code 0 at 120 MHz where gm/C gave 108 MHz.
The testbench took the passband gain from one 50 mV step, and the model's
seeded output offset of a few millivolts entered that gain by up to 10%, so
the -3 dB level moved. The passband is now read from steps of both signs,
which cancels the offset, and the cutoff testbench runs at 10 mV with the
noise off.

4.18 A fault aimed at a pending row
-----------------------------------

The damping fault was first aimed at model_cutoff, which fails at ss_cold
without any fault and stays pending, so the fault could not turn a passing
row into a failing one. The fault was then aimed at model_cutoff_met, the
project's row of the same figure at the four corners where it was met, and
moved it to 27% or more. Since the two-port model (note 4.20) meets
model_cutoff at every corner, the fault is aimed at model_cutoff again and
model_cutoff_met is removed.

4.19 Logic benches in the extraction check
------------------------------------------

The first clean-clone run with the sequencer, reset and flow benches failed
in tools/check_extracted.sh, because those runs simulate no analog block
and their netlists hold no castor_integ. The check now takes the names of
such benches and leaves their runs out, and two test cases cover it.

4.20 Model from the transconductors' two-ports
----------------------------------------------

The model now builds nodes X and Y from the two-port of each transconductor,
taken at each corner by benches/model/twoport.sp with the input and output
held at VCM: y21 gives gm and a lag tau, y11 its capacitance and a lossy
part Cb behind a second lag tau11, y12 the Miller capacitance Cm and y22 the
output conductance and capacitance. The input transconductor's y21 is taken
through the 500 ohm source, so its lag carries the input network. The rest
of each node (trim MIM, wire estimates, ADC load and the precharge switches)
is measured in the same deck. Nothing is taken from the filter's own
response. The attempts below were made in scratch folders: attempts 1 to 5
compose the measured admittances or the lumped model in Python against the
transistors' cutoff at every code, and the last is the model bench itself.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst cutoff error
     - Finding
   * - 1. Admittances of castor_gm at ws 1, scaled by the design's width
       ratios (GD 1.38, pairs 0.72 and 0.83)
     - 4.3% slow at tt
     - The passband gain came out 1.016 against the transistors' 0.989.
       The unit finger is 0.21 um wide, so gm does not scale with width:
       GD draws 34 uS less than 1.38 units and the pairs' residual at X
       changes sign.
   * - 2. As 1, with each block biased at its node's voltage in the filter
     - 4.2% slow at tt
     - The bias is not the cause.
   * - 3. Admittances of each width measured on its own (1, 1.38, 0.72,
       0.83 and the extracted castor_integ), exact at every frequency
     - 0.83% at tt
     - The composition holds. This is the form the model keeps.
   * - 4. Lumped as the model (gm, tau, Cb from the real part of y11 behind
       tau), tables at codes 0 and 15 interpolated
     - 2.96% tt, 2.45% ss_cold, 3.41% ff_cold
     - The cells' parasitics do not scale with the code. Superposing the
       single-bit codes was worse (3.71% at tt), because the extracted
       integrator's input capacitance is not additive over its cells. The
       model takes a table of all 16 codes instead, 0.47% at tt.
   * - 5. As 4 with 16-code tables, Cb taken behind the lag of y21
     - not usable
     - At ff_cold Cb of the damping cell exceeds its whole input
       capacitance, so C_Y came out at -152 fF and the model is unstable.
       The lossy part of y11 gets its own lag tau11 (86 ps against 46 ps for
       y21 at tt), fitted from y11 alone: 0.57% tt, 1.40% ss_cold, 1.37%
       ff_cold.
   * - 6. Model bench, the model in Icarus
     - 0.67% tt, 1.25% ss_cold
     - Kept. All five corners are in the sign-off run (README section 3).

The damping fault still moves the figure because the widths are the bench
deck's own (ws=1.38 for GD), not read from the netlist that the fault
patches.

4.21 Offset by prediction
-------------------------

The offset parameter is the sigma of 30 transistor mismatch samples (seeds
1 to 30), and the row compares the model's sigma with 30 samples of seeds
31 to 60. Each sample is its own ngspice run of the filter at the code in
use. An operating point from zero needs gmin stepping, so the nominal run
writes its solution and the samples start from it as .nodeset (4 s a sample,
3.5 s of which is the expansion of the kit's mismatch subcircuits; ten
filters in one deck took no less per sample).

Two 30-sample estimates of one sigma differ by about 19% at one standard
deviation (each scatters by 1/sqrt(2 x 29), 13%), so a 20% row on their
ratio fails in roughly a quarter of the draws with an exact model. One seed
draws the same mismatch at every corner, so the three corners are one draw,
not three. Scratch runs of the statistics bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma, seeds 1 to 30
     - Sigma, seeds 31 to 60
     - Model against seeds 31 to 60
   * - tt
     - 4.67 mV
     - 3.45 mV
     - 32.5%
   * - ss_cold
     - 3.80 mV
     - 3.36 mV
     - 10.7%
   * - ff_hot
     - 4.57 mV
     - 3.31 mV
     - 35.1%

The judged set itself sits low. Even the best estimate of the true sigma
that the 60 samples give, their pooled sigma (4.08 mV at tt, 3.96 mV at
ff_hot), would be 18.3% and 19.6% away from seeds 31 to 60 there, so a
model that knew the true sigma would sit at the limit. The row is kept at
20% and stands in signoff/pending while it misses. No other seeds were
tried, because choosing seeds until the row passes would show nothing. More samples on both sides would tighten it (120 each give
about 9%), at 4 s a sample.

Note 4.35 replaces this scheme.

4.22 Noise by prediction
------------------------

The model's noise comes from each width's own output current noise
(.noise of castor_gm and castor_integ with the output held, fitted to a
white floor with a flicker corner of about 3.3 MHz at tt) summed at X and
Y, and from the source resistors. It is judged against the filter's .noise
in three bands from the model's own 10 us record. The flicker term is a sum
of first-order processes. With poles a decade apart the lowest band came
out 5.5% low at tt, with poles a half decade apart 0.4%, so the half-decade
spacing is kept. A 10 us record gives about 90 frequency bins in the lowest
band, so that band's figure itself scatters by about 10%.

4.23 Operating points of the model bench
----------------------------------------

Every operating point of the filter, and of the two-port deck, fails Newton
from zero and finishes in gmin stepping. The model bench's decks set
``option noopiter`` so that gmin stepping starts at once. The reference
deck's 16-code sweep went from 26.9 s to 15.8 s with identical cutoffs. The
reference sweep also runs at 25 points a decade to 1 GHz, which places a
Butterworth's -3 dB crossing within 0.11%.

4.24 Input buffers tied to their outputs
----------------------------------------

ngspice does not distinguish case, so in castor_core the internal nets
en4 to en0, pre and mid_en are the same nodes as the pins EN4 to EN0, PRE
and MID_EN, and every castor_buf has its input tied to its output. The
benches therefore drive the code lines and the precharge directly. Both
ends of each buffer sit at the same logic level, so no current flows
through it at rest, but the buffers do not isolate the pins as intended.
The circuit was not changed in this work. The fix is to rename the internal
nets, which moves the wake timing and the code lines' load and reruns every
row.

4.25 HD3 by block
-----------------

The filter's HD3 at 300 mVpp and 30 MHz is set by no single block. A
diagnostic copy of the filter with blocks replaced by linear equivalents
(ideal VCCS, VCVS, CCCS and capacitors with each block's admittance matrix at
30 MHz, measured in place, for this diagnosis only) gave the figures below at
tt, code 6, extracted integrators, 50 ps maximum step (``make hd3-blocks``,
doc/records/hd3_blocks.rst). With every block on transistors the copy gives
48.68 dB, the hd3 bench's own figure at that step.

.. list-table::
   :header-rows: 1

   * - Block
     - HD3, block linear (dB)
     - HD3, block alone on transistors (dB)
   * - Gin
     - 53.51
     - 56.79
   * - Input transmission gates of Gin
     - 48.67
     - 77.06
   * - G1
     - 48.46
     - 68.39
   * - G2
     - 49.55
     - 57.87
   * - GD
     - 48.46
     - 71.68
   * - Common-mode pairs
     - 53.50
     - 53.91
   * - castor_midrail
     - 48.68
     - 76.04

The common-mode pairs carry the largest share, Gin the next and G2 follows.
With Gin and the pairs both linear the filter gives 58.10 dB, and with every
block linear 76.04 dB. The input transmission gates and the 500 ohm source
play no part.

The cause common to these blocks is the inverter's dependence on its own
output voltage. The distortion bench (benches/model/distortion.sp) sweeps
the input transconductor against its differential gate voltage v and output
voltage d, and at tt, code 6, its current is

  i = gm (v + 0.028 d - 0.100 v^3 + 0.069 v^2 d - 0.033 v d^2 + 0.004 d^3)

over |v| <= 0.2 V and |d| <= 0.3 V. The earlier model's K3 was the v^3 term
alone, taken with the output held at VCM. X swings 1.4 times the input and
in antiphase with Gin's gate, so Gin's v^2 d and v d^2 terms raise its third
harmonic by about 10 dB. The pairs' linear currents cancel by design, but
their cubic terms do not: the self-loaded pair has d = v and the
cross-coupled pair d = -v, which leaves about 0.13 gm per V^2 at X.

The model now applies the cubic part of that sweep to every transconductor,
each with its own gate and output (note 4.20 and the model's header), so the
pairs' term follows from their widths. Scratch trials of the earlier model
gave 60.15 dB with K3 alone, 50.53 dB with Gin's and the pairs' terms only,
and 49.06 dB with the sweep on every term. The model bench at tt gives
49.73 dB against the transistors' 48.29 dB (hd3 transient at a 200 ps
maximum step), so the project row model_hd3 holds the difference to 3 dB.
The coefficients are taken at the code in use at each corner and applied at
every code, and the transistors' HD3 runs at tt only.

4.26 CI within its CPU budget
-----------------------------

The CI run is held to 7,200 CPU seconds, the user plus system time of every
process it starts, so that it still fits the 120 minutes of a 2-core machine
once the core is drawn whole and every filter bench holds about twice the
devices. ``.ci/run`` prints the total beside the wall time on its last line,
for example ``CI time: 1234 s wall, 5678 s CPU``.

Most of the benches' time went into work that no figure needs. Nearly every
operating point of the whole filter failed its first Newton pass and fell
back to gmin stepping, about 190 iterations where a start near VCM converges
in about 20, and the steps and offset benches solve 16 and 7 operating points
in each of their 60 and 90 mismatch samples. Sparse 1.3 reordered the
4,700-equation matrix at every analysis (0.12 s each). The transients were
held to a 10 ps or 20 ps maximum step, while their highest frequencies need
only 30 ps to 200 ps.

The benches with static controls (ac, steps, offset, hd3, cm and both integ
benches) now start every operating point from a ``.nodeset`` of the nodes at
VCM (inputs, X, Y and VCM, all at 0.47 VDD), which is released once the first
pass converges. The changed benches solve with KLU in place of Sparse 1.3,
except the ac bench, whose .noise KLU breaks. Each transient keeps its print
step, which sets the grid that ``linearize`` fills, and takes a maximum step
from the highest frequency its figure needs. The code search reads the gain at
150 MHz alone during its bisection and sweeps only the two codes either side
of the crossing. The cutoff of the ac and steps benches and of the search is
read from 20 points a decade by cutoff_sparse.inc, which interpolates the
excess loss as a power of frequency. Against a sweep of 200 points a decade it
errs by up to 0.03% at tt and ss_cold and 0.05% at ff_cold, where the straight
line of cutoff.inc at 50 points a decade errs by up to 0.03%. cutoff.inc is
unchanged, and the model bench still reads it.

The CPU time of each bench is given below. Each figure comes from one
``signoff sim signoff/castor_gmc.toml BENCH --corner tt`` under
``/usr/bin/time -v``, with the extracted castor_integ and every other block
from its schematic, and includes about 3 s that signoff spends extracting
castor_integ before each call. The steps and offset benches are given for one
mismatch sample, before from two samples and after from 30, less those 3 s.
The runs in CI count every corner and sample of every row, the planted fault
gm_bit_swap (the ac bench again at five corners) and the five runs of
``make integ``.

.. list-table::
   :header-rows: 1
   :widths: 20 32 10 10 8 10 10

   * - Bench
     - Change
     - CPU s a run, before
     - CPU s a run, after
     - Runs in CI
     - CPU s in CI, before
     - CPU s in CI, after
   * - ac
     - Start near VCM, 20 points a decade
     - 31.4
     - 14.9
     - 10
     - 314
     - 149
   * - steps
     - Start near VCM, KLU, 20 points a decade
     - 26.3
     - 9.5
     - 60
     - 1,578
     - 570
   * - offset
     - Start near VCM, KLU, search
     - 16.3
     - 6.0
     - 90
     - 1,467
     - 540
   * - filter
     - KLU, maximum step 30 ps (was 10 ps), search
     - 354.7
     - 146.6
     - 5
     - 1,774
     - 733
   * - wake
     - KLU, maximum step 200 ps (was 20 ps), search
     - 147.3
     - 44.6
     - 6
     - 884
     - 268
   * - hd3
     - Start near VCM, KLU, maximum step 200 ps (was 10 ps), 100 ns (was
       166.67 ns), search
     - 474.6
     - 22.6
     - 1
     - 475
     - 23
   * - midrail
     - KLU, maximum step 200 ps (was 50 ps)
     - 74.8
     - 33.8
     - 5
     - 374
     - 169
   * - cm
     - Start near VCM, KLU
     - 32.7
     - 12.0
     - 5
     - 164
     - 60
   * - integ, castor_gmc
     - Start near VCM, KLU
     - 8.2
     - 6.1
     - 5
     - 41
     - 30
   * - integ, castor_integ
     - Start near VCM, KLU
     - 32.0
     - 6.3
     - 5
     - 160
     - 32
   * - pd
     - None (power-down current comes from a transient)
     - 18.6
     - 18.6
     - 5
     - 93
     - 93
   * - power
     - None
     - 11.9
     - 11.9
     - 1
     - 12
     - 12
   * - Total
     -
     -
     -
     -
     - 7,334
     - 2,678

The slow corners cost more than tt, before the change more so. One steps
sample at ss_cold took 34.3 s before and 12.7 s after (without KLU), one
midrail run at ss_cold 90.0 s and 38.5 s, and one filter run at ff_hot
382.7 s and 167.8 s. With these, the benches and faults of the two
configurations take about 2,900 CPU seconds after the change, against 8,000
to 8,800 before. The whole sign-off of castor_integ (its bench at five
corners, DRC, LVS, extraction and its fault) took 47 CPU seconds.

Every figure that a changed bench prints is compared below, from the same
``signoff sim`` runs at tt unless the row names another corner. Runs at
another corner were made after the change with ``signoff sim``, and before it
with ngspice on the same deck with the old maximum step or the old control
block put back. They were made before KLU was added, which changed no figure
at tt. No figure moved by more than a tenth of its margin to its
limit at that corner. KLU and the start near VCM left every figure the same
to the printed digit, and the cm bench, both integ benches and the offset
bench gave the same figures as before.

.. list-table::
   :header-rows: 1
   :widths: 12 40 14 14 12

   * - Bench
     - Figure
     - Before
     - After
     - Tenth of margin
   * - ac
     - Cutoff error of the best code (%)
     - 1.683
     - 1.679
     - 0.53
   * - ac
     - Largest step (%)
     - 7.839
     - 7.812
     - 0.42
   * - ac
     - Smallest step (%)
     - 2.523
     - 2.514
     - 0.20
   * - ac
     - Smallest step at ff_cold (%)
     - 2.305
     - 2.267
     - 0.18
   * - ac
     - Largest step at ff_cold (%)
     - 7.656
     - 7.609
     - 0.43
   * - ac
     - Smallest step at ss_cold (%)
     - 2.374
     - 2.407
     - 0.19
   * - ac
     - Noise at the best code (uVrms)
     - 207.02
     - 207.02
     - 9.3
   * - ac
     - Peaking at ss_cold (dB)
     - 0.0333
     - 0.0332
     - 0.097
   * - ac
     - Best code at tt, ss_cold, ss_hot, ff_cold and ff_hot
     - 6, 13, 15, 0, 3
     - 6, 13, 15, 0, 3
     -
   * - steps
     - Largest step, 3 sigma of 30 samples (%)
     - 9.799
     - 9.785
     - 0.22
   * - steps
     - Smallest step, 3 sigma of 30 samples (%)
     - 2.184
     - 2.181
     - 0.17
   * - steps
     - Smallest step of sample 1 at ss_cold (%)
     - 2.016
     - 2.036
     - 0.13
   * - offset
     - Output offset of samples 1, 2, 22 and 29 (mV)
     - -3.536, -3.135, 5.905, -1.464
     - -3.536, -3.135, 5.905, -1.464
     - 1.1
   * - filter
     - Gain at 20 MHz (dB)
     - -0.1114
     - -0.1114
     - 0.089
   * - filter
     - 20 MHz gain less 600 MHz gain (dB)
     - 22.530
     - 22.590
     - 0.25
   * - filter
     - 20 MHz gain less 600 MHz gain at ff_hot (dB)
     - 22.134
     - 22.192
     - 0.21
   * - wake
     - Settling after pd release (ns)
     - 26.929
     - 26.958
     - 3.3
   * - wake
     - READY after pd release (ns)
     - 40.00
     - 40.02
     - 2.0
   * - wake
     - READY less settling time (ns)
     - 13.071
     - 13.062
     - 1.3
   * - wake
     - Settling with the shortest precharge, run at tt (ns)
     - 23.199
     - 23.208
     - 3.7
   * - hd3
     - Fundamental over third harmonic (dB)
     - 48.276
     - 48.289
     - 0.83
   * - midrail
     - VCM start-up to 1% (ns)
     - 9.365
     - 9.339
     - 1.06
   * - midrail
     - VCM start-up to 1% at ss_cold (ns)
     - 18.068
     - 18.043
     - 0.19

The figures printed for the record and judged by no row moved as little.
The ready time of the filter bench went from 40.005 ns to 40.025 ns, the X
precharge time of the midrail bench from 11.07 ns to 11.04 ns, and the common
mode of X at the precharge release in the wake bench from 71.19 mV to
71.16 mV.

A longer step lets gear integration damp the 600 MHz tone of the filter
bench, which flatters the rejection by 0.04 dB at 25 ps, 0.06 dB at 30 ps,
0.08 dB at 35 ps and 0.17 dB at 50 ps, all at tt. At 30 ps the error stays
under a third of a tenth of the margin at ff_hot, the corner where the
rejection is lowest.

The steps samples use the same 30 seeds before and after. The offset bench
picked the same code and gave the same offset in every sample that was run
both ways, and its 3 sigma over 30 samples at tt is 14.04 mV. The search can
pick another code than before only where its two candidates lie within about
0.05% of the same distance from 150 MHz, and either code is then as near as
the other. In the 30 samples at tt the nearest such pairs differed by
0.2 and 0.4 percentage points (samples 29 and 22, both run both ways) and the
next by 1.3 points, and at the five corners without mismatch by 1.9 points or
more.

The [spice] options of the castor_gmc configuration stay
``method=gear reltol=1e-4``. KLU cannot go there because of the .noise of the
ac bench. The option noopiter, which skips the first Newton pass, halves the
operating point where gmin stepping cannot be avoided, but it also skips the
pass that the start near VCM lets converge: the ac bench then took 846
iterations in place of 340.

Not run: the steps and offset benches with all 30 samples at ss_cold, the
offset bench at ff_hot, the wake and hd3 benches at any corner but tt, and
the whole CI. The model bench was left out, since it is being rebuilt.

The clean-clone CI run at commit b391087 took 5,158 CPU seconds and 1,043 s
of wall time, within the budget. The two model benches take about 2,100 of
those seconds (notes 4.20 to 4.23), and the 330 mismatch-sample runs of the
steps, offset and statistics benches about 1,800, most of it the expansion
of the kit's mismatch subcircuits. A core drawn whole, with about twice the
devices in every filter bench, would bring the total to roughly 10,000 CPU
seconds at today's steps and sample counts. The budget therefore does not
yet leave that room, and the drawing work must bring savings of its own.

4.27 Input buffers isolated
---------------------------

The internal code lines of castor_core are now en4_buf to en0_buf, pre_buf
and mid_en_buf, which no pin matches in any case, so each castor_buf drives
its line and the pins see only a buffer input. The pins bench puts 1 V of ac
at 1 MHz on one pin at a time, at code 15 and tt, and takes the capacitance
from the source's current. On the netlist before the rename it read the
switch gates of every cell on the line: 667 fF on EN4, 494 fF on EN3,
317 fF on EN2, 233 fF on EN1, 168 fF on EN0, 61 fF on PRE and 41 fF on
MID_EN (``signoff sim signoff/castor_gmc.toml pins --corner tt`` on the
schematic levels of commit 399d98a). After the rename the schematic reads
1.99 fF on every code pin and MID_EN and 2.26 fF on PRE, one buffer's input.
The project row pin_cap holds the largest to 20 fF at tt. On the drawn core,
with each pin's wire, the clean-clone run of note 4.34 read 4.38 fF on EN4
and 3.68 fF to 3.80 fF on the other pins.

The buffers now add their delay to the wake-up. At ss_cold the schematic
core (before it was drawn) settled 28.96 ns after the pd fall, against
27.7 ns with the pins on the lines, and the drawn core settles in 29.02 ns
in the same run.

4.28 Power budget for the third order
-------------------------------------

The widths of the drawn core are fixed against the 3.5 mW row with the third
order counted in. At tt and code 15 the transconductors draw 1.95 mW of the
2.43 mW, and the third order adds two units of width to the 5.93 units of
the second order, so the transconductors then draw 7.93 / 5.93 = 1.34 times
as much. With 0.48 mW for the mid-rail generator and the buffers, the
transconductors of the second order may draw at most
(3.5 - 0.48) / 1.34 = 2.26 mW, or 1.16 times their present width. The
window is therefore re-centred on the capacitance of X first, and gm is
raised only within that factor.

4.29 Parallel fingers merged at extraction
------------------------------------------

signoff extracts a drawn block finger by finger, so castor_integ held 484
MOS devices against about 120 in its schematic, and the whole core 3,172.
``tools/merge_fingers.py`` rewrites Magic's netlist with every group of
fingers that share model, gate, bulk, source and drain nets (in either
order), width and length as one kit device with m equal to the count. The
junction areas and perimeters of the group are summed and divided by m, so
the junction capacitance is unchanged, and every wiring capacitor is kept.
Fingers for which Magic writes no junction area (the dummy loads) are
merged only with each other, because the kit then computes their areas
itself. The castor_gmc configuration simulates the merged netlists of
castor_core and castor_integ through the cell key ``extracted``, and signoff
checks that each still matches its schematic and holds Magic's capacitance
(676.5 fF of 676.5 fF on castor_integ). The drawn blocks' own sign-offs
still simulate Magic's netlist.

The kit draws the threshold and mobility mismatch of a device with m copies
as 1/sqrt(m w l), as for separate fingers, but it takes the absolute width
and length draws (4 nm and 2 nm) once for the whole group. The merged
netlist is therefore pessimistic for the step rows under mismatch. Every
mismatch bench of the castor_gmc configuration (steps, offset and the
statistics bench) runs merged. The table compares both netlists on the
integrator drawn alone (before the whole core was drawn), from
``signoff sim`` runs under ``/usr/bin/time -v`` with 30 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Row and corner
     - Finger by finger
     - Merged
   * - step_max_mismatch at ss_cold, 3 sigma (12% max)
     - 10.23%
     - 10.14%
   * - step_min_mismatch at ss_cold, 3 sigma (0.5% min)
     - 1.79%
     - 1.68%
   * - step_max_mismatch at tt
     - 9.88%
     - 9.65%
   * - step_min_mismatch at tt
     - 2.15%
     - 2.16%
   * - offset at ff_hot, 3 sigma (25 mV max)
     - 14.43 mV
     - 13.91 mV

The draws differ between the two netlists, so only the statistics compare,
and a 30-sample sigma is known to about 13%. Runs without mismatch gave the
same figures to the printed digit (ac at tt and ss_cold, filter at tt, wake
at ss_cold). The same runs took 487 CPU seconds merged against 1,053 s
finger by finger.

4.30 Floorplan of the drawn core
--------------------------------

castor_core is drawn by ``layout/castor_core.tcl`` on the drawing procedures
of ``layout/castor_lib.tcl``, which ``layout/castor_integ.tcl`` shares. The
sizes are typed in the scripts and LVS checks them against the schematic
levels. Every block is centred on one vertical axis with its P side on the
left and its N side mirrored on the right, and neighbouring blocks share
their substrate tie rails. The blocks are stacked as listed below, from the
bottom, in a core of 114.0 um by 302.25 um (34,457 um2).

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - Buffer row
     - The seven castor_buf, the X and Y precharge switches and the mid-rail
       generator (its 80-finger inverter drawn as two slices of 40)
   * - GD
     - Damping transconductor, 1.38 units
   * - int2
     - castor_integ, X to Y
   * - int1
     - castor_integ, FBP and FBN to X, sides crossed
   * - Cross pair
     - Common-mode control, 0.83 units
   * - Self pair
     - Common-mode control, 0.72 units
   * - Gin
     - Input transconductor, with the X trim capacitors in its MIM slot

The code lines run up the axis on Metal5, where every block's enable lines
meet. X and Y run on Metal5 spines 3 um and 5 um either side of the axis,
and FBP and FBN beside Y, so no input net runs the length of a row between
blocks. Each block's output is taken at the inner join of its output
tracks, and int1 and the cross pair cross the axis to the other side's X
spine. The digital pins and VCM sit on Metal3 along the bottom edge, FBP and
OUTP (FBN and OUTN) side by side at the middle of the core so that the
macro's tie between them is short, and INP and INN on Gin's input lines.
XP, XN and the buffered code lines are labelled in the top cell, so benches
probe them by name. The farthest N+ point lies 15.8 um from a substrate tie
(``make lub``).

The estimates made before drawing and the extracted wiring (every capacitor
on the net, from ``signoff extract signoff/castor_core.toml castor_core``)
are compared below, for the first drawing (commit d1ed9e9) and for the
present one, whose transconductor tiles sit over the centre of their half
rows and whose cells have the sizes of note 4.31. The floorplan's share is
the core's net less the same nets of the blocks drawn alone, taken on the
second drawing (commit 23cf9c2). The estimates of the code lines, PRE's and
MID_EN's lines and VCM were made after the first drawing.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - First drawing
     - Present drawing
     - Floorplan share
   * - XP, XN
     - 390 fF
     - 446 fF, 442 fF
     - 377 fF, 372 fF
     - 40 fF
   * - OUTP, OUTN
     - 215 fF
     - 183 fF, 182 fF
     - 159 fF, 158 fF
     - 21 fF
   * - FBP, FBN
     - 120 fF
     - 119 fF
     - 96 fF
     - 2 fF
   * - INP, INN
     - 116 fF
     - 117 fF
     - 94 fF
     - 0 fF
   * - en4_buf to en0_buf
     - 180 fF to 250 fF
     - 243 fF to 353 fF
     - 177 fF to 357 fF
     -
   * - pre_buf, mid_en_buf
     - 10 fF
     - 21 fF, 14 fF
     - 21 fF, 14 fF
     -
   * - VCM
     - 20 fF
     - 117 fF
     - 117 fF
     -

The estimate scaled each block's input net by its width, while the
coupling on an input net follows the finger count instead (109 fF on the
self pair's input against 116 fF at one unit in the first drawing). Most of
an input net's wiring is coupling to the cell's own gate nets (GN and GP)
through the transmission gates' strips, and each gate net carried 18 fF to
30 fF of wiring in the first drawing, 9 fF to 27 fF in the second,
nearly independent of the cell's size.

The failures met while drawing the core, each with its fix:

- The buffer row's pins came out with an instance prefix after flattening
  (castor_misc_0.EN4), so the row is drawn in the top cell.
- INP and INN were dropped because their labels sat only on the Gin
  instance's metal. A short piece of top-cell Metal4 now lies under each.
- The kit's generator draws widths on a 10 nm grid, so the self pair's PMOS
  finger came out at 0.54 um against 0.5328 um and the cross pair's NMOS at
  0.18 um against 0.1743 um, which LVS refused. Such fingers are drawn one
  grid step narrower with their diffusion grown 5 nm on the side away from
  the gate contact, which keeps every width within 0.5%.
- That 5 nm strip broke the poly end-cap rule (Gat.c, 504 places) and the
  N-well enclosure (NW.c, 4 places), so poly and N-well are grown by the
  same 5 nm.
- With the tiles over the centre of each half row, the one-finger cell's
  tile line landed over its finger and left a gate track under the Metal2
  minimum area (M2.d). Short tracks are lengthened.
- The 12-finger tile's input line came within 0.14 um of the core's VDD
  strap (M3.b), so the core's half width went from 55 um to 57 um.

4.31 Cutoff window on the drawn core
------------------------------------

With the drawn core first extracted into the filter benches the top code
could not reach the window at the slow corners. Each attempt below was run
with ``signoff sim`` on a configuration that lists castor_core with its layout,
at the corners named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 15, ss_hot
     - Code 0, ff_cold
     - Power, tt
     - Mid-rail start, ss_cold
     - Steps, worst corner
   * - 1, first drawing (commit d1ed9e9)
     - 107.0 MHz
     - 111.5 MHz
     - 2.43 mW
     - 23.05 ns
     - 0.40% to 9.49% (ff_cold)
   * - 2, tiles over the centre of each half row, small cells beside them
       (commit 23cf9c2)
     - 105.0 MHz
     - 115.0 MHz
     - 2.43 mW
     - 22.44 ns
     - 2.06% to 9.80% (ss_hot)

The second drawing cut the gate-net wiring by a third and made the steps
regular again (the first drawing's step from code 12 to 13 was 0.40%,
because enabling the one-finger cell adds its gate nets' 36 fF behind the
transmission gates against 4 fF of gate), but the level did not move. The
node is dominated by what sits behind the transmission gates of the three
transconductors whose inputs are on X (int2 and the two common-mode pairs).
The figures below come from copies of the ss_hot run of attempt 2 with the
extracted netlist edited, and give the code-0 and code-15 cutoffs.

.. list-table::
   :header-rows: 1

   * - Edit of the extracted netlist
     - Code 0
     - Code 15
   * - None
     - 48.7 MHz
     - 105.0 MHz
   * - X MIM removed (trim and int1's)
     - 55.0 MHz
     - 117.8 MHz
   * - Every MIM removed
     - 54.8 MHz
     - 117.1 MHz
   * - X MIM and gate-net wiring removed
     - 62.7 MHz
     - 141.6 MHz
   * - X MIM and the rest of X's wiring removed
     - 65.9 MHz
     - 139.5 MHz
   * - X MIM, gate-net and X wiring removed
     - 76.5 MHz
     - 172.4 MHz
   * - X MIM removed, transmission gates at half width
     - 61.1 MHz
     - 136.8 MHz
   * - X MIM removed, unit length 0.4 um with 0.8 times the width
     - 63.7 MHz
     - 129.0 MHz
   * - Both of the last two
     - 71.8 MHz
     - 152.5 MHz

Neither MIM can restore the window alone, and a wider unit cannot either,
because the wiring and junctions grow with it. The levers that remain are in
the cell: narrower transmission gates, a dummy load per cell that includes
its gate-net wiring so that the node stays constant with the code (the
largest step was the carry into code 8, where three cells' gate nets leave
and one arrives), and a shorter unit.

The next attempts changed the cell, each run with the same ac, power and
midrail benches on the drawn core and continuing the table above. Each
switched cell's dummy became 0.95 um a finger plus a fixed part a cell, and
the code-15 cutoff at ss_hot and the code-0 cutoff at ff_cold moved as
below. A dash marks a figure that was not run for that attempt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Code 15, ss_hot
     - Code 0, ff_cold
     - Power, tt
     - Mid-rail start, ss_cold
     - Largest step
   * - 3, X trim MIM removed
     - 112.70 MHz
     - 121.63 MHz
     - -
     - -
     - 10.11%
   * - 4, and each switched dummy 1.0 um larger
     - 110.14 MHz
     - 112.74 MHz
     - 2.435 mW
     - -
     - 7.95%
   * - 5, and unit length 0.43 um
     - 127.01 MHz
     - 135.06 MHz
     - 2.612 mW
     - -
     - 7.91%
   * - 6, unit length 0.40 um, dummies 1.5 um larger
     - 134.02 MHz
     - 142.14 MHz
     - 2.694 mW
     - -
     - 7.86%
   * - 7, and int1's MIM removed
     - 140.67 MHz
     - 147.50 MHz
     - -
     - -
     - 7.83%
   * - 8, unit length 0.38 um
     - 147.10 MHz
     - 156.53 MHz
     - 2.750 mW
     - -
     - 8.03%
   * - 9, unit length 0.38 um, X trim MIM of 3.5 um
     - 144.94 MHz
     - 154.68 MHz
     - 2.750 mW
     - 20.47 ns
     - 8.06%
   * - 10, as 9 with the dummies 1.0 um larger still
     - 146.56 MHz
     - 159.83 MHz
     - -
     - 19.94 ns
     - 8.36%
   * - 11, as 9 with g_H's dummy 0.6 um a finger
     - 147.69 MHz
     - 157.70 MHz
     - -
     - 19.32 ns
     - 7.67%
   * - 12, kept: unit length 0.39 um, no X MIM, g_H's dummy 0.6 um a
       finger, switched dummies 0.95 um a finger plus 1.5 um
     - 146.64 MHz
     - 154.89 MHz
     - 2.722 mW
     - 19.39 ns
     - 8.10%

A unit length of 0.385 um was tried as well, but the kit's generator draws
lengths on a 10 nm grid and drew 0.39 um, which LVS refused against the
schematic. The kept design puts the best code within 3.3% of 150 MHz at
every corner. The shorter unit has about 18% more gm at the same width,
which is what lifts the top code, and its current stays within the power
left for the third order (about 2.74 mW for the whole filter, note 4.28). The fixed part of each
switched dummy stands in for what a cell adds to its input apart from its
fingers (gate-net wiring and the outer junctions of its input gates), so the
carry steps stay even. g_H is on whenever the filter runs, so its dummy only
adds precharge load, and a smaller one brings the mid-rail start back under
20 ns. With X's MIM gone, int1 is a transconductor without a capacitor of
its own (X's capacitance is that of the three transconductor inputs, the two
outputs and the wiring), while int2 keeps castor_integ's MIM on Y beside the
ADC load.

The transmission gates were kept at 0.9 um a finger. The plan's budget for
their on-resistance, 0.15/gm of their cell at ss_hot, was not met before this
change and is not met after it: measured on one finger at ss_hot with the
input at the mid-rail, R_on gm is about 0.59 at the old sizes and about
0.70 now, because the shorter unit has more gm. The noise, peaking and
model rows, which that budget was set to protect, are met.

4.32 Metal area taken as junction area in the extraction
--------------------------------------------------------

In the netlists that signoff extracts with Magic, one device on each net
carries a junction area and perimeter far beyond its own diffusion: in
castor_core a 0.15 um guard dummy on X has as = 189.97 um2 and
ps = 1,552.6 um, a dummy on each output 82.87 um2, and in castor_integ a
device on each output 13.76 um2 and 122.8 um. These values are exactly the
Metal1 area and perimeter that Magic's extraction file (flat.ext) records
for the same net (resistance class of 110 mohm/sq, 7,598,788 and 310,522 in
its units on X of the core, 550,588 and 24,566 on an output of castor_integ),
while the net's own diffusion is a small fraction of that. The drawn blocks
therefore carry spurious junction capacitance on their signal nets, which
every figure of the drawn core and of the drawn integrator includes. The
error makes the drawn circuit slower than it is, never faster.

Two measurements show its size. On a copy of the ss_hot ac run of the drawn
core (attempt 2 of note 4.31), with each such area and perimeter replaced by
those of the device's other terminal, code 15 rose from 105.0 MHz to
119.1 MHz and code 0 from 48.7 MHz to 55.8 MHz, and with the X MIM removed
as well to 135.1 MHz and 63.8 MHz. Node X of the drawn core in place, driven
with Y held at VCM at tt, holds 1.78 pF at code 15, against 1.64 pF for the
blocks drawn alone and joined with the same wiring between them.

The project does not correct the extracted netlists. ``tools/merge_fingers.py``
keeps every junction area as Magic writes it, so the figures stay on the
pessimistic side, and the cutoff window of the drawn core (note 4.31) is met
with the error in place. The figures above were taken on the drawing of
attempt 2, before the cell was changed.

4.33 Model on the drawn core
----------------------------

The model bench takes every transconductor's two-port from a layout:
castor_integ as drawn, and Gin, GD and the two common-mode pairs each drawn
alone by ``layout/castor_blocks.tcl`` with the same procedures and widths as
in the core. The rest of nodes X and Y (the mid-rail generator's switches,
the wiring between the blocks, the junction error of note 4.32 and, for Y,
the ADC load) comes from the drawn core in place. The extracted core sits in
the two-port deck with sources on X and Y: the first pass drives X
differentially with Y held at VCM, the second the other way round, and the
rest of a node is its admittance at 1 MHz less that of the blocks drawn
alone, at every code.
A first version read the rest from the capacitors of the extracted netlist,
net by net, and left the model 8.1% to 9.0% fast at tt, because it missed
the junction error. With the rest taken in place the model's cutoff is
within 0.22% of the transistors at tt and 0.38% at ss_cold
(``signoff sim signoff/castor_gmc.toml model``).

G1 no longer has a MIM, so the model puts the unit transconductor's output
(castor_gin drawn alone) on X twice, for Gin and G1, and castor_integ's
output, with its MIM, on Y. Its gm, lag and input load are still
castor_integ's, whose transconductor is the same drawing.

The damping fault now changes the core's damping transconductor in its
schematic and its layout alike. The model takes GD drawn alone at its design
width, so a wrong width in the core moves the transistors and not the model.
The tests of the model bench compared their known answers within a tolerance
of 1e-3 absolute, which no femtofarad or picosecond figure could miss. They
now compare relative to the expected value.

4.34 CPU budget of each bench on the drawn core
-----------------------------------------------

The clean-clone CI run at commit 8549ea3 took 4,596 CPU seconds and 1,148 s
of wall time, with every filter bench on the extracted core. The CPU time of
each bench is given below, from one ``signoff sim signoff/castor_gmc.toml
BENCH --corner tt`` under ``/usr/bin/time`` (user plus system time, signoff's
extraction included), and the number of runs that the CI makes of it. The
steps and offset benches were run with two samples, so their figure a run is
an estimate for one sample. The CI's share is the product, which at the slow
corners runs higher than at tt. The budget column is what each bench may
take in CI, so that the whole run stays within 7,200 CPU seconds with the
calibration benches added.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s a run at tt
     - Runs in CI
     - CPU s in CI, estimate
     - Budget in CI
   * - ac
     - 14.6
     - 10 (5 corners, gm_bit_swap at 5)
     - 150
     - 250
   * - steps
     - about 7 a sample
     - 60 samples
     - 420
     - 500
   * - offset
     - about 5 a sample
     - 90 samples
     - 450
     - 500
   * - filter
     - 72.3
     - 5
     - 360
     - 450
   * - wake
     - 53.5
     - 6
     - 320
     - 400
   * - hd3, power, pins
     - 14.8, 9.3, 8.4
     - 1 each
     - 32
     - 50
   * - midrail, cm, pd
     - 19.8, 8.9, 11.8
     - 5 each
     - 200
     - 250
   * - model
     - 146.0
     - 10 (5 corners, damping_ratio_swap at 5)
     - 1,460
     - 1,600
   * - model_stats
     - 298.8 (tt, with 60 mismatch samples)
     - 5
     - 1,100
     - 1,200
   * - castor_core and castor_integ sign-offs, builds, logic, flow and tests
     -
     -
     - not measured apart
     - 900

The estimates of the benches add up to about 4,500 CPU seconds against the
4,596 s of the whole run, which also holds the other items of the last row,
so the estimates taken from tt run high. The budgets add up to 6,100 CPU
seconds, which leaves about 1,100 s for the
calibration benches (oscillation start from a defined kick at the extreme
corners, the calibrated cutoff, and the calibration logic bench). The model
bench takes the largest share, because its two-port deck holds the drawn
core as well as every transconductor drawn alone, and the damping fault
runs it again at every corner. The run was not repeated on 2 cores. At
4,596 CPU seconds it needs at least 38 minutes there, within CI's 120.

4.35 Offset from the block benches
----------------------------------

The model no longer carries the sigma of filter samples. Each transconductor
width that the core uses (castor_gin 1.0, castor_gd 1.38, castor_gc_self 0.72
and castor_gc_cross 0.83, each drawn alone and extracted) is held with input
and output at VCM at the code in use, and the sigma of its differential
output current over mismatch samples of that block alone is the model's
OFFSET_UNIT, OFFSET_DAMP, OFFSET_SELF or OFFSET_CROSS. The model draws one
current for each of its six transconductors (Gin, G1 and the two
common-mode pairs at X, G2 and GD at Y) from a hash of SEED and the
transconductor's number, and the output offset follows from the node
equations at DC, y = (G_res i_Y - gm i_X) / (gm^2 + G_res G_Y). At tt the
gains are -691 V/A at X and 15 V/A at Y.

A whole extracted block costs about 0.85 s a copy to parse, since ngspice
takes about 2.6 ms a kit device, so 200 copies a width would take about
700 s a corner. With input and output at VCM only the inverter fingers of
the cells that are on carry current, so each copy holds those fingers as
extracted (48 at code 0, 68 at code 5, 108 at code 15), found from the
netlist's structure with checks that fail on anything else. Scratch runs of
10 copies showed the cut deck and the whole block giving the same currents
to six digits (castor_gin code 5 at tt, castor_gc_cross code 15 at ss_hot),
and the rest of the block moving the current by under 0.2 nA at tt and
13 nA at ff_hot code 0, against sigmas of 3.4 uA and 4.5 uA. The kit draws
each instance on its own (neighbouring copies correlate at 0.05 in 400),
and the bench fails if two copies print the same current. One deck a width
runs under one .op with KLU, with its own seed: 101 for castor_gin, 102 for
castor_gd, 103 for castor_gc_self and 104 for castor_gc_cross. The copies
follow each width's share of the output variance (100, 20, 40 and 40), which
puts the predicted sigma's own scatter at 5.3% to 5.5%.

The filter samples that judge the model simulate castor_core with parallel
fingers merged, whose absolute width and length draws the kit takes once a
merged device. 400 copies of each width finger by finger (seeds 201 to 204)
against 1,000 merged (seeds 211 to 214) gave merged sigmas 1.12, 1.13, 1.03
and 1.04 times the finger-by-finger ones, each to about 4%, so 13.66 mV of
output offset (3 sigma) finger by finger against 14.77 mV merged at tt,
while the 60 merged filter samples gave 14.70 mV. The judged set therefore
lies about 8% above a model that follows the drawn fingers, which the model
keeps, and that accounts for most of the 11% to 12% at ss_cold and ff_hot.
The noise figures moved by another draw of the generator, because the
offset no longer takes the noise generator's first draw.

On the core with calibration mode and before the mid-rail boost the
statistics bench gave 1.09% at tt, 20.9% at ss_cold and 0.41% at ff_hot: the
model's sigmas were 14.95 mV, 10.23 mV and 15.18 mV at 3 sigma, and the
filter samples 15.12 mV, 12.94 mV and 15.11 mV. The added devices shift the
kit's draw sequence, so the 60 samples are another draw each time the
netlist changes. With the boost (note 4.40) the clean-clone CI run gives
11.9% at tt, 7.5% at ss_cold and 14.3% at ff_hot (model 14.31 mV, 11.12 mV
and 14.38 mV, filter 16.24 mV, 12.03 mV and 16.78 mV), and the row is met.
The figure moves by several points with each new draw, while the model's
own sigma moves by under 3%, so the row's margin is smaller than its
figures suggest. No seed was changed to pass it.

4.36 Model speed
----------------

The model bench prints the CPU seconds of the transistors' step and the
model's on the agreement record: 8.03 s against 0.318 s at tt, a ratio of
25.3, and 23.3 at ss_cold, in the runs of this work. The step testbench
spends 110 ns on the wake-up before its 31 ns record, so the ratio
understates the model's speed on a long record. ``make model-speed`` records
the model's error and CPU time at integration steps of 10 ps, 20 ps and
40 ps (doc/records/model_speed.rst). At 20 ps the step stays within 0.08% of
the 10 ps step at every corner and code at half the CPU. At 40 ps it stays
within 0.25% except at ff_hot, where code 0 gives 0.50% and code 8 diverges,
because the shortest lags at the fast corners are about 20 ps.

The bench's step figure runs without the cubic terms, which move the
step's final value by 0.9% at ss_cold, so its 0.89% there is worse than the
record's 0.16% with the full parameters.

4.37 Calibration method
-----------------------

The method was worked through the model's node equations first
(``doc/cal_method.py``, record doc/records/cal_method.rst): GD split into a
self-loaded part and a crossed part behind a swap, both on the code, the
crossed part heavier by 0.14 units as the plan had it. At each corner and
code the frequency where Y's susceptance in calibration is zero is the
small-signal oscillation, and the conductance there its start margin. The
ratio of that frequency to the -3 dB frequency came out at 1.030 to 1.054 at
tt, 0.975 to 1.010 at ss_cold, 1.025 to 1.036 at ss_hot, 1.032 to 1.110 at
ff_cold and 1.020 to 1.078 at ff_hot. One target at the centre of the ratios
of the codes within 10% of 150 MHz (155 counts) gave calibrated cutoffs from
-4.25% (ff_hot) to +3.13% (ff_cold), and a bound of ratio, half step and
resolution of 4.3% to 6.7%, so the method fitted the window with the
equations. They also showed no start at ff_hot: the conductance at the zero
of susceptance stays 0.16 g0 to 0.32 g0 short at every code, so the excess
went to 0.28 units (0.83 g0 at ff_hot code 0) and then, as the transistors
showed, further.

Three attempts followed on transistors before the circuit was fixed.

1. GD split 0.55 and 0.83, the crossed part behind a swap of 6 um and
   12 um switches (schematic core). At ss_cold code 0 the conductance at
   the zero of susceptance stayed positive (+22 uS), and code 15 far more
   (+239 uS), so the losses there are about twice those of the equations.
   Losses rise with frequency, through the lossy gate loads behind the
   input switches.
2. GD split 0.38 and 1.00 (excess 0.62), on the first drawing of the
   calibration core. Code 15 at ss_cold still did not start (+93 uS). The
   same netlist with the swap's switches four times wider gave -333 uS and
   moved code 15's oscillation by 12%: at ss_cold the swap's switches sit
   at mid-rail with little overdrive, and their lag took the crossed part's
   gain. The split could not be drawn either: a castor_gm below ws 0.714 has
   NMOS fingers under the kit's 0.15 um.
3. GD whole behind the swap (excess 1.38, schematic). The loop ran rail to
   rail as a relaxation oscillator at tt code 0, far from gm/C.

The circuit kept puts no switch in the signal path. GD stays one
self-loaded block of 1.38, and a crossed damping transconductor castor_gmx
of 2.0 units, on code lines of its own that are high only while
calibrating, outweighs it by 0.62 units at every code. Its cells switch
with their own input gates, as every transconductor's do, and carry the
least dummy that can be drawn (0.15 um a finger), so that in normal mode it
adds its drains and its open input gates to Y, not the 0.4 pF a side of
full dummies. An experiment on the drawn core before calibration (the
crossed block added in the netlist, off) moved the cutoff by +0.1% to +1.4%
and left 0.02 dB of peaking at ss_cold.

On the drawn core (signoff sim runs of the calibrated cutoff and start
benches, before the mid-rail boost of note 4.40; the clean-clone CI run
gives clock ratios within 0.3% of these) the oscillation at code 0 and code 15 starts at
every corner, the weakest conductance at the zero of susceptance being -159 uS
(ss_hot), and grows from the kick to a steady clock in 13 ns to 42 ns with
500 mV to 690 mV of differential amplitude at the squarer. The ratio of the
clock to the -3 dB frequency, from .ac and a transient at code 8, is 0.822
to 0.845 at tt, 0.886 to 0.953 at ss_cold, 0.838 to 0.882 at ss_hot, 0.826
to 0.842 at ff_cold and 0.822 to 0.827 at ff_hot. The oscillation runs below
gm/C because the crossed block's gates load Y while it runs. Near 150 MHz
the ratio lies between 0.824 (ff_hot) and 0.887 (ss_cold), and the target of
131 counts (a 128 MHz clock) sits at its centre, 0.856. ss_cold stands out
because its transient clock runs 11.6% above the small-signal zero, against
-6.6% to +0.7% elsewhere: the large swing speeds the slow, cold inverters.
With one target, half the step near the picked code and the count's
resolution, the bound is 3.7% + 1.8% + 0.3% = 5.8% at ss_cold, and the
calibrated cutoffs themselves are given by the cal_cutoff row.

4.38 Calibration circuit in the drawn core
------------------------------------------

The macro gains an input pin CAL, buffered by a castor_buf into cal_buf,
and an output pin CAL_CLK. Eleven castor_gate cells (Y = A and not M, a
NAND of A and the inverted M and the input buffer's output stage) make
Gin's code lines gin4_buf to gin0_buf, low while calibrating so that the
input cannot disturb the count, calb_buf (A tied to VDD), and the crossed
damping's lines gdx4_buf to gdx0_buf, high only while calibrating. Gin off
takes its gm from X but leaves its output capacitance, so X's capacitance
barely moves between the modes; the calibration's error is taken with it,
since every figure of the calibration is measured in calibration mode.
castor_squarer takes OUTP and OUTN into two inverters of the transconductor's
own ratio and length, whose threshold sits at VCM, behind a header and foot
that cut their current when cal_buf is low, with pull-downs that hold their
outputs low then. Two inverter stages restore the edges, a NAND latch set by
one side and reset by the other squares OUTP against OUTN, and an inverter
drives CAL_CLK. Off, it draws no current and CAL_CLK is low.

The drawing (layout/castor_core.tcl) puts a calibration row (the CAL
buffer, the eleven gates and the squarer) and castor_gmx under the buffer
row, so that X's wiring is exactly that of the core before: XP and XN carry
376.8 fF and 371.8 fF against 376.6 fF and 371.8 fF. Y carries 297.6 fF and
298.3 fF against 159.2 fF and 158.3 fF, 127 fF of it castor_gmx's own
(108.4 fF on an input and 19.0 fF on an output, drawn alone), the rest the
longer Y spines and the squarer's channels. The core measures 114.0 um by
377.1 um (43,018 um2) with 5,432 fF of wiring, against 114.0 um by
302.25 um and 4,000 fF before.

Two drawing failures are recorded. The first calibration row needed
60.34 um a side against 55.5 um, and its 16 tiles now sit 0.5 um apart, as
the transconductor blocks' tiles do. A GD split into two castor_gm blocks
(note 4.37) could not be drawn: below ws 0.714 the unit NMOS finger is
under the kit's 0.15 um (rule Act.a, 60 errors), so the split was replaced
by the crossed damping block.

4.39 Calibration logic and sequence
-----------------------------------

castor_cal (rtl/castor_cal.sv) divides CAL_CLK by 8 in its own domain,
synchronises the divided clock in two flops (the only crossing), and counts
its rising edges over a window of 2048 clock cycles after a settle of 64
cycles at each trial. The count is the clock frequency times 1.024 us, so
one count is 0.76% at the 128 MHz target. A 4-bit successive approximation
keeps a bit where the count is at most the target. The result c is the last
kept trial, and c + 1 is always among the rejected trials, so both sides of
the nearest choice are measured; where no bit is kept, code 0 gets a fifth
trial. Among the trials the one whose count is nearest the target is kept,
and a tie goes to the lower code.

castor_seq runs the calibration only while pd is high. A rising edge of
cal_req then starts a run, and with bg_en high the sequencer starts one
every BG_INTERVAL_CYCLES of power-down. A request during a burst is refused
and not held over. A run precharges for 5 cycles with the mid-rail
generator on, raises cal with en = {1, trial} for each trial, restores for
3 cycles with cal low and PRE high, commits the code and powers down. The
code on EN is the last committed one, or the code input before the first.
A fall of pd clears the run asynchronously through rst_n and pd (a timing
exception, like the wake-up's clear), so cal and the run's EN, PRE and
MID_EN drop at once and the wake-up starts as from power-down with the last
good code. The code is committed by a flop outside that clear, so an
aborted run leaves it whole.

The calibration bench (tests/rtl/cal_bench.sh, 848 checks) runs castor_cal
against every corner's table of the model at the full counts, with each code
the answer once and the target a quarter step off centre so that both sides
of the nearest choice are used, an oscillator at 340 MHz above the clock
(348 counts against 348.16 expected), and two exact ties. Around the model
at tt it runs a whole calibration, a request during a burst, a request held
through the end of a burst, the background interval to the cycle, and a pd
fall in the precharge, in each trial's settle and count and in the restore,
with READY 36 ns to 40 ns after each fall and the last good code on EN. The
planted fault cal_last_trial (the search keeps its last trial) gives 43
failures. The flow takes castor_cal inside castor_seq, with CAL_CLK's clock
at 2.83 ns (353 MHz) in an asynchronous group with clk, on a core of 180 um
square.

Four bench failures were met while the calibration benches were written,
each mended in the bench. The start bench's first runs (80 ns) were too
short for eight clock periods at code 0, and now run 180 ns less 5 ns a
code. The clock's edges are found one by one until a measure fails, and the
statistics bench at first failed on ngspice's report of that last measure,
so both command benches now pass over that one report and no other. The
calibrated cutoff testbench first held its reset low from time zero, which
gave the clears no edge and left the divider unknown, and then read the
picked code half a cycle before the edge that takes the last decision, one
code off at three corners; it now lowers the reset after time zero and
reads the code once busy falls.

4.40 Mid-rail start with calibration mode
-----------------------------------------

The mid-rail generator charges X and Y through the precharge switches, and
Y carries about 138 fF more a side with the crossed damping, so the start at
ss_cold went from 19.39 ns to 22.09 ns in the first CI run of calibration
mode (ss_cold_bcs 22.01 ns at the crossings), against 20 ns. A scratch run
on the extracted netlist with the generator's inverter, header and foot
scaled by 1.25 gave 19.25 ns, and by 1.5 gave 17.04 ns. A permanent 1.5
times would cost static power, which note 4.28 keeps for the third order,
so castor_midrail gains a boost of half the generator's size in parallel on
VCM (same ratio, so VCM holds), with its own header and foot switched by
PRE, which is high only with MID_EN in every sequence. The start at ss_cold
is then 17.33 ns with PRE held high as the midrail bench holds it. The
supply power at tt and code 15 is unchanged (2.72 mW, PRE low), and the
power-down current at ff_hot is 1.83 uA against 1.82 uA. The drawing puts
the boost inverter in the generator tile and its header and foot in a tile
of their own at the buffer row's end. A tile of its own for all four devices
needed 67.3 um a side against 55.5 um, and all four in the generator tile
made the row 40.45 um high, so both were dropped; the row kept is 31.91 um
high and the core 114.0 um by 382.4 um (43,616 um2).

4.41 CPU of the CI with calibration mode
----------------------------------------

The clean-clone CI run at commit 8cb1628 took 12,596 CPU seconds and 3256 s
of wall time, against 4,596 s before calibration mode, and so misses the
7,200 s budget of note 4.34. The run was not repeated on an idle machine or
on 2 cores, and its CPU was not split by bench. The run before it (commit
d7210bf, identical figures, other runs sharing the machine more heavily)
took 11,443 s. What was measured apart, with ``signoff sim`` on a shared
machine, is listed below. The cal_start bench takes 48 s to 70 s a run (four
runs in the rows and ten in the fault cal_cross_own_side, which fail fast
because nothing oscillates). The calibrated cutoff bench takes about 120 s
a corner (a transient at code 8, two .ac sweeps of 16 codes and an Icarus
search). The statistics bench gained the block offset decks (22 s to 44 s
a corner) and the calibration clock's .ac and transient (about 60 s a
corner). The wake bench runs three combinations at ss_cold instead of two.
Three circuit faults now rebuild the layouts with ``make all``. The core has
1,114 merged devices against 846, which slows every filter bench and the
model bench's two-port deck. Trimming is left open: the calibrated cutoff
bench and the statistics bench could share one transient deck's length with
a shorter run at the fast corners, cal_start could run its fault at one
code, and the mismatch samples could run at a longer step.

5 Review of the re-sized unit
=============================

The change of g_H to 12 g0, the 0.9 um input gates and the MIM re-centred
for the extracted integrator were reviewed by a reader who had no part in
them, by hand calculation from the figures of the sign-off runs. Nothing was
simulated in the review. The findings follow, with what was done.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The model's C(A) = C0 + (12 + A) Cu, fitted at codes 0 and 15,
       misses the per-cell capacitance (note 4.12) by up to 2.8% of the
       cutoff (ff_hot, code 5) and cannot show the carry steps.
     - Moderate
     - The model takes its capacitance at codes 0 and 15 from node X of
       the filter in place, which carries the per-cell parts (note 4.16).
       The fit between the two codes still misses the carry steps by up to
       1.6% at tt.
     - Row model_cutoff; the steps against their ideal values are in the
       model record (``make model-records``).
   * - 2
     - Gin, GD and the common-mode pairs stay schematic with 20 fF of wire
       estimate on X and Y. Scaled from the drawn integrator (116 fF on its
       input net and 20 fF on its output per transconductor width), they
       would add about 200 fF to each node and put the code-15 cutoff at
       ss_hot near 131 MHz, under the 139.5 MHz window.
     - Moderate
     - Not mended. Two scratch re-sizes for that load held the window but
       took the power or the mid-rail start past its row (note 4.15), and
       the estimate follows the drawn integrator's long common-centroid
       input net, which a layout of the other transconductors need not
       repeat. Listed in signoff/pending as wire-estimates.
     - None yet.
   * - 3
     - The crossings were run before the integrator was extracted.
     - Moderate
     - Run again on the extracted integrator, every row met.
     - doc/crossings.rst, ``make crossings``.
   * - 4
     - pd falling just before a clock edge gives 16 ns of precharge, while
       VCM needs 18.1 ns at ss_cold.
     - Minor
     - Only the common mode of X is left behind (note 4.11).
     - Project row wake_settle_early at ss_cold.
   * - 5
     - The largest nominal step is the carry into code 8 at tt (7.84%), not
       the first step at ss_cold, so the step row under mismatch ran at the
       wrong corner alone.
     - Minor
     - The rows step_max_mismatch and step_min_mismatch run at tt as well
       (9.80% at 3 sigma at tt).
     - Project rows step_max_mismatch and step_min_mismatch.
   * - 6
     - The nominal tuning range is now 2.25:1, against the 2.8:1 that the
       specification gives for g_H = 8.5 g0, and the plan's budget table
       still holds the g_H = 9 figures.
     - Minor
     - The range is no limit of the specification. The window holds with
       7.9% at each end, so the narrower range was accepted for the
       steps. The datasheet will state the range.
     - Row cutoff at all five corners.

6 Review after the specification was built
==========================================

The second and third landings were read again as a design review, with a
clean-clone run, a PRBS burst through the transistors and through the model,
and crossing runs. The findings below are those that this work closes, each
with its fix and the row or test that covers it. The plan findings on the
drawn core are left to that work, and findings 7 to 9, on the calibration
mode, are closed by it (notes 4.37 to 4.39).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model misses the transistors at ss_cold, 6.97% at code 12
       against 4%, the only corner with passband peaking.
     - Serious
     - The model builds X and Y from each transconductor width's own
       two-port, with a lag on each transconductor's input and a lossy part
       of its input load, taken at all 16 codes (notes 4.20 and 4.23).
     - Row model_cutoff at all five corners, with the damping fault aimed
       at it. The project's copy model_cutoff_met is removed.
   * - 2
     - The model is 0.16 ns to 0.23 ns early and under-damped in a PRBS
       burst, 7.2% to 10.9% of the peak away from the transistors.
     - Serious
     - As 1. The input transconductor's lag is taken through its 500 ohm
       source.
     - Project row model_step: a 100 mV step at the code in use through
       both, RMS difference with no time shift, 3% at every corner.
   * - 3
     - The model's noise and offset were compared with the very runs that
       sized them, and its white noise missed the flicker rise.
     - Moderate
     - Noise from each width's own output noise with its flicker corner,
       judged in three bands against the filter's .noise. Offset from 30
       samples, judged against 30 samples of other seeds (notes 4.21 and
       4.22).
     - Project rows model_noise (every corner) and model_offset (tt,
       ss_cold, ff_hot), both at 20%, in the statistics bench.
   * - 4
     - The model's HD3 is 60.1 dB against the transistors' 48.3 dB.
     - Moderate
     - The block that sets HD3 was found by linearising one block at a
       time; the input transconductor's sweep against gate and output
       voltage enters every transconductor term (note 4.25).
     - ``make hd3-blocks`` (doc/records/hd3_blocks.rst) and project row
       model_hd3 at tt, 3 dB.
   * - 5
     - CI used 14,060 CPU seconds, at least 117 minutes on two cores.
     - Serious
     - Each transient's step and each sweep's points follow what its figure
       needs, operating points start in gmin stepping, and the mismatch
       samples of the model run apart from the damping fault (notes 4.23
       and 4.26).
     - .ci/run prints the CPU seconds of the whole run beside its wall
       time; the budget is 7,200 s.
   * - 6
     - The leaf schematics were typed out by a script as floating devices
       with net labels.
     - Moderate
     - castor_dta, castor_buf and castor_midrail drawn in xschem with wires,
       pins at the edges and each size's reason beside its device. The
       script is removed, and the netlists that xschem writes are the same
       as before, device for device.
     - Every castor_gmc row and the LVS of castor_integ in CI;
       ``make schematic-plots`` draws doc/castor_*_sch.png.
   * - 7
     - Calibration with GD switched off would latch X and Y at opposite
       rails: the common-mode loop gain would rise from 0.42 to about 6.
     - Serious
     - GD stays on and self-loaded in calibration, and the crossed damping
       castor_gmx that makes the loop oscillate adds its own common-mode
       conductance, 3.38 units in all at Y. The common-mode loop gain in
       calibration is 0.17 at ss_cold (note 4.38).
     - Project row cal_cm_loop (cm bench in calibration mode, every
       corner); rows cal_start and cal_amplitude.
   * - 8
     - A 250 MHz counter cannot count the oscillator, which spans about
       60 MHz to 270 MHz on the drawn core and aliases above 125 MHz.
     - Serious
     - castor_cal divides by 8 in the oscillator's own domain, synchronises
       the divided clock in two flops and counts it over 2048 clock cycles
       (note 4.39).
     - Project row cal_bench (calibration bench, with the oscillator at
       340 MHz, above the clock); the flow with the oscillator clock
       constrained at 353 MHz.
   * - 9
     - Per-corner target counts would make every simulated calibration pass
       by construction.
     - Serious
     - One target count, 131, for every corner, at the centre of the ratio
       of the oscillation to the cutoff (note 4.37).
     - Project row cal_cutoff, the -3 dB frequency of the picked code on
       transistors at every corner.
   * - 10
     - An excess phase taken from one block alone overshoots: a lag on G1,
       G2 and GD from G2 in place made the model 6% to 19% fast at ss_cold.
     - Serious
     - As 1: every transconductor's own lag and lossy input load, and the
       conductances that cancel at X, enter the nodes together.
     - Row model_cutoff at all five corners.

7 Review of the model stage, and of the order of the rest
=========================================================

The model stage was read again as a design review. The findings below are
those that the drawing of the whole core and the calibration mode answer,
each with what was done and the row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The internal code lines of castor_core were the pins in ngspice,
       which ignores case, so every buffer had its input tied to its output
       and each code pin carried the switch gates of every cell on its line
       (667 fF on EN4).
     - Serious
     - Internal lines renamed en4_buf to en0_buf, pre_buf and mid_en_buf.
       Each pin now carries one buffer input, 2.0 fF on the schematic
       (note 4.27).
     - Project row pin_cap (20 fF at tt, pins bench); the LVS of
       castor_core, which matches the buffers in the layout.
   * - 2
     - The window held only on 20 fF of estimated wiring on X and Y.
     - Serious
     - castor_core is drawn whole (note 4.30) and every filter bench
       simulates its extracted netlist. Drawn, it first missed the window
       at the slow corners (code 15 at 105 MHz at ss_hot). The cell was
       changed over twelve recorded attempts: unit length 0.39 um, each
       switched cell's dummy sized for its own input load, no MIM on X
       (note 4.31). The best code is now within 3.3% of 150 MHz at every
       corner.
     - castor_core's row core_cutoff (its own sign-off) and every
       castor_gmc row on the extracted core.
   * - 3
     - The offset row could not decide its own limit: two 30-sample
       sigmas scatter by about 19%.
     - Moderate
     - The model's offset comes from each transconductor width drawn
       alone, one current a block at its node, and is judged against all
       60 filter samples (note 4.35).
     - Row model_offset at tt, ss_cold and ff_hot.
   * - 4
     - The calibration oscillator would not start at ff_hot with one unit
       of excess.
     - Serious
     - The model's equations with the plan's 0.14 units showed no start at
       ff_hot, and the transistors needed more than the equations. The
       crossed damping outweighs GD by 0.62 units at every code (note
       4.37, three recorded attempts).
     - Rows cal_start and cal_amplitude at codes 0 and 15 at ss_hot and
       ff_hot; the fault cal_cross_own_side reruns cal_start at every
       corner.
   * - 5
     - A target set at tt puts the calibrated cutoff out of the window at
       ss_cold.
     - Serious
     - The method was worked through the model's equations first and then
       on the transistors. On the drawn core the ratio of the oscillation
       to the cutoff near 150 MHz spans 0.824 to 0.887, and one target at
       its centre keeps every corner's calibrated cutoff within the window
       (note 4.37).
     - Row cal_cutoff at every corner; the crossings (doc/crossings.rst).
   * - 6
     - Background runs in power-down could not start, or could not be
       aborted by the pd fall of a burst.
     - Serious
     - The sequencer powers the filter for a run while pd is high, and a
       pd fall clears the run asynchronously and restores GD, Gin and the
       last good code, so the wake-up proceeds as from power-down (note
       4.39).
     - Row cal_bench (a pd fall in every phase of a run, READY within
       60 ns); project row wake_settle_run on transistors at ss_cold.
   * - 7
     - The core drawn whole doubles the devices of every filter bench and
       the CI outgrows its CPU budget.
     - Serious
     - Parallel fingers merged at extraction into one kit device each
       (castor_integ 484 fingers as 140 devices, castor_core 3,166 as
       846), with the same figures to the printed digit and the step rows
       under mismatch a little more pessimistic (note 4.29).
     - .ci/run prints the CPU seconds of the whole run; the castor_gmc
       configuration simulates the merged netlists.
   * - 8
     - Re-centring with gm leaves no power for the third order.
     - Serious
     - The power left for the second order's transconductors was set first
       (at most 2.26 mW, about 2.74 mW for the whole filter at tt, note
       4.28). The attempts re-centred on X before gm, and the shorter unit
       that closed the window draws 2.72 mW in all (note 4.31).
     - Row power_top; note 4.31.
   * - 9
     - Block offset samples seeded alike would err together.
     - Moderate
     - Each width has a seed of its own (101 to 104) and enough copies that
       the predicted sigma's own scatter is 5.3% to 5.5% (note 4.35).
     - Row model_offset.
   * - 10
     - The charge per calibration run was taken at tt.
     - Moderate
     - The charge and the leakage are taken at ff_hot on the drawn core,
       and the background interval follows from them (note 4.39).
     - The datasheet's calibration section, from the cal_start and pd
       benches at ff_hot in the sign-off run.
