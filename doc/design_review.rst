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
       capacitance is the same in both states. g_H stays at 9 g0. The unit
       length was chosen from the corner runs of the ac bench.
     - ``ac`` bench at all five corners (rows cutoff, step_max, step_rise),
       and the ``integ`` block bench, which prints the node capacitance and
       unity frequency of castor_integ at codes 0 and 15 at every corner
       (``make integ``, part of ``make test``, note 3.6).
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
     - The model takes C(A) = C0 + (9 + A) Cu from block benches at each
       corner.
     - Not built yet: row model_cutoff is pending.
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
     - Icarus smoke test ``make rtl-test`` (1 ns pd pulse between clock
       edges). The self-checking bench around the model is pending.
   * - 8
     - Transmission gates were not budgeted for noise and excess phase.
     - Moderate
     - Gates widened to 0.6 um per finger (note 3.2).
     - Rows noise and peaking.
   * - 9
     - The longest bench exceeded its CPU budget.
     - Moderate
     - Codes are found by bisection, both tones share one transient, and
       codes are set with ``alter`` so the circuit is never parsed again.
     - The CI time is recorded in the README.

2 Second review of the plan
===========================

A second reading of the plan raised the case below. The model is not built
yet, so the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Status
   * - 1
     - The model is given no noise or offset, and no row would notice a
       model that prints 0 uVrms and 0 mV while its cutoff agrees.
     - Not built yet. The model must take its output noise and offset from
       the transistor benches at each corner, and its bench must fail when
       the model's noise or offset disagrees with the transistor figures.
       Listed in signoff/pending as model-noise-offset.

3 Design notes
==============

Each design failure met while building is kept here with its cause and fix.

3.1 Parameter named ln
----------------------

The first sizing deck stopped with "Undefined parameter [l]" in the kit's
model cards. A deck parameter was called ``ln``, which ngspice reads as the
natural logarithm. Parameters now use whole words.

3.2 Noise at ss_cold
--------------------

With 0.3 um input transmission gates the noise at ss_cold was 434 uVrms
against 400 uVrms. At 1.14 V and 0 C the gates barely conduct at mid-rail,
and their on-resistance noise reaches the inverter gate unfiltered. The gates
were widened to 0.6 um per finger and the dummy gate loads to 0.82 um, which
brought the noise to about 300 uVrms at ss_cold at the cost of 2.6 fF per
finger of node capacitance.

3.3 Mid-rail start-up at ss_cold
--------------------------------

With 50 unit fingers (0.25 mA) VCM took 21.2 ns to settle from 0 V at
ss_cold against the 20 ns row. The settling tail is set by about 4 pF of
precharge load over the generator's own gm. The generator now has 80 fingers
(0.4 mA at tt).

3.4 d_cosim with Icarus in a multi-analysis deck
------------------------------------------------

The wake bench searches its code with .ac before the transient. With Icarus
(ivlng) every analysis after the first printed "This VVP simulation has
already run and can not be reused" and the sequencer lost its ports. The
sequencer is now built for d_cosim with Verilator through ngspice's vlnggen,
which restarts cleanly. vlnggen names its library after a ``.v`` source, so
the SystemVerilog build comes out as ``.so`` and the Makefile renames it.

3.5 Differential vectors in control-mode measures
-------------------------------------------------

``meas ac ... vdb(outp,outn)`` inside a control block found no vector. The
benches form ``db(v(outp) - v(outn))`` as a vector first and measure that.

3.6 Unit length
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

3.7 xschem subcircuit parameters
--------------------------------

xschem writes a cell's parameters on its ``.subckt`` line only when it
netlists the cell below a parent. tools/netlist_cell.sh netlists each leaf
cell under a one-instance parent and keeps the cell's own subcircuit.

3.8 Settling on a drifting output
---------------------------------

The first settle measure took the last entry into the 1% band around the
average of the final window. Its test with a slow RC (tau = 1 us) showed that
a drifting output always crosses that average, so a settle time was reported
for an output that had not settled. The measure now also requires the error
to stay in the band from that entry to the end of the window, and prints an
error otherwise.

3.9 Saved vectors and .noise
----------------------------

A ``save outp outn`` line in the ac bench, meant to cut memory, stopped the
.noise analysis with "no data saved for Noise analysis". The ac bench keeps
the default save list.
