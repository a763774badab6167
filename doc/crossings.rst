=============================
Castor-GMC corner crossings
=============================

1 Crossings
===========

The five corners of the specification (tt, ss_cold, ss_hot, ff_cold and
ff_hot) pair slow transistors with slow passives and the low supply, and fast
transistors with fast passives and the high supply. The crossings are the
other combinations that the supply range (1.14 V to 1.26 V) and the
temperature range (0 °C to 85 °C) allow. Each block's shortest bench is run
once at every crossing, outside CI, before the corners are taken as closed.

The crossing corners are defined in crossings/castor_gmc_crossings.toml,
which includes signoff/castor_gmc.toml and adds six corners. It is kept out
of signoff/, so CI never runs it. The slow, cold point at 1.14 V is the
specification's own ss_cold corner and is run under that name. The circuit
holds no HBT, so the hbt setting follows the MOS corner. The crossings are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 16 14

   * - Corner
     - MOS
     - Resistors and MIM
     - Temperature
     - Supply
   * - ss_cold
     - ss
     - wcs
     - 0 °C
     - 1.14 V
   * - ss_cold_1v26
     - ss
     - wcs
     - 0 °C
     - 1.26 V
   * - ff_hot_1v14
     - ff
     - bcs
     - 85 °C
     - 1.14 V
   * - ss_cold_bcs
     - ss
     - bcs
     - 0 °C
     - 1.14 V
   * - ss_hot_bcs
     - ss
     - bcs
     - 85 °C
     - 1.14 V
   * - ff_cold_wcs
     - ff
     - wcs
     - 0 °C
     - 1.26 V
   * - ff_hot_wcs
     - ff
     - wcs
     - 85 °C
     - 1.26 V

2 Runs
======

Every figure below comes from one run of ``make crossings`` on a clean
checkout of commit 552dcd7. The target runs each bench at each crossing with
its own output folder, three runs at a time, one thread each, and took 396 s.
Each figure was made by exactly this command, with the bench and the corner
of its table row::

   signoff sim crossings/castor_gmc_crossings.toml BENCH --corner CORNER --out build/crossings/CORNER/BENCH -j 1

The figures come from the schematic netlists. The summary line of every run
reads "Schematic of castor_buf, castor_midrail, castor_dta", and the levels
above these cells (castor_gm, castor_integ, castor_cmfb and castor_gmc) are
the hand-written netlists in netlist/ that the benches include. The drawn
and extracted castor_integ was not simulated. The benches run at the
crossings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Block
     - Bench
     - Rows of the specification
   * - DTA transconductors and integrators
     - ac
     - cutoff, step_max, step_rise, noise, peaking
   * - Common-mode loop (castor_cmfb)
     - cm
     - cm_loop
   * - Mid-rail generator (castor_midrail)
     - midrail
     - midrail_start
   * - Power-down and input buffers
     - pd
     - pd_current
   * - Wake-up sequencer with the whole circuit
     - wake
     - wake_settle, wake_ready, ready_after_settle

The steps, power, offset, filter, hd3 and integ benches, the mismatch
samples and the extracted integrator were not run at the crossings. Figures
are rounded to three significant digits.

3 Results
=========

3.1 Transconductors and integrators
-----------------------------------

The ac bench gave the figures below. The cutoff is that of the best code
against 150 MHz, and the steps are the largest and smallest of the 15 steps
between adjacent codes.

.. list-table::
   :header-rows: 1
   :widths: 18 13 13 13 14 13 16

   * - Corner
     - cutoff (max 7 %)
     - step_max (max 12 %)
     - step_rise (min 0.5 %)
     - noise (max 400 uVrms)
     - peaking (max 1 dB)
     - Status
   * - ss_cold
     - 1.12
     - 8.24
     - 3.41
     - 242
     - 0
     - met
   * - ss_cold_1v26
     - 1.42
     - 7.93
     - 3.28
     - 212
     - 0
     - met
   * - ff_hot_1v14
     - 2.67
     - 7.66
     - 3.03
     - 218
     - 0
     - met
   * - ss_cold_bcs
     - 0.0825
     - 8.21
     - 3.36
     - 247
     - 0
     - met
   * - ss_hot_bcs
     - 0.317
     - 7.93
     - 3.32
     - 244
     - 0
     - met
   * - ff_cold_wcs
     - 3.21
     - 7.53
     - 2.89
     - 189
     - 0
     - met
   * - ff_hot_wcs
     - 0.107
     - 7.62
     - 2.97
     - 212
     - 0
     - met

The 300 uVrms noise goal (noise_typical, a stretch row) is stated at typical
alone and gates nothing at the crossings. Because ``--corner`` takes the
place of each row's corners, signoff judged it at every crossing too, and
every noise figure above is below 300 uVrms.

3.2 Common-mode loop
--------------------

The cm bench gave the common-mode loop gain at 1 MHz, worst of the 16 codes,
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - cm_loop (max 0.7 V/V)
     - Status
   * - ss_cold
     - 0.424
     - met
   * - ss_cold_1v26
     - 0.422
     - met
   * - ff_hot_1v14
     - 0.403
     - met
   * - ss_cold_bcs
     - 0.424
     - met
   * - ss_hot_bcs
     - 0.419
     - met
   * - ff_cold_wcs
     - 0.408
     - met
   * - ff_hot_wcs
     - 0.400
     - met

3.3 Mid-rail generator
----------------------

The midrail bench gave the start-up time to 1 % of final, the worse of the
starts from either rail, listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - midrail_start (max 20 ns)
     - Status
   * - ss_cold
     - 18.1
     - met
   * - ss_cold_1v26
     - 11.6
     - met
   * - ff_hot_1v14
     - 7.90
     - met
   * - ss_cold_bcs
     - 17.4
     - met
   * - ss_hot_bcs
     - 14.4
     - met
   * - ff_cold_wcs
     - 6.39
     - met
   * - ff_hot_wcs
     - 6.82
     - met

3.4 Power-down
--------------

The pd bench gave the supply current in power-down listed below. At the
three cold slow crossings signoff did not judge the figure, and these runs
are counted as missed (section 4).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - pd_current (max 3 uA)
     - Status
   * - ss_cold
     - 0.000752
     - missed, not measured by signoff
   * - ss_cold_1v26
     - 0.00111
     - missed, not measured by signoff
   * - ff_hot_1v14
     - 1.27
     - met
   * - ss_cold_bcs
     - 0.000752
     - missed, not measured by signoff
   * - ss_hot_bcs
     - 0.0258
     - met
   * - ff_cold_wcs
     - 0.0534
     - met
   * - ff_hot_wcs
     - 1.36
     - met

3.5 Wake-up
-----------

The wake bench, with the sequencer in d_cosim and the whole circuit, gave the
times after the release of pd listed below.

.. list-table::
   :header-rows: 1
   :widths: 19 19 19 24 19

   * - Corner
     - wake_settle (max 60 ns)
     - wake_ready (max 60 ns)
     - ready_after_settle (min 0 ns)
     - Status
   * - ss_cold
     - 27.3
     - 40.0
     - 12.7
     - met
   * - ss_cold_1v26
     - 26.9
     - 40.0
     - 13.1
     - met
   * - ff_hot_1v14
     - 27.1
     - 40.0
     - 12.9
     - met
   * - ss_cold_bcs
     - 27.3
     - 40.0
     - 12.7
     - met
   * - ss_hot_bcs
     - 27.0
     - 40.0
     - 13.0
     - met
   * - ff_cold_wcs
     - 26.7
     - 40.0
     - 13.3
     - met
   * - ff_hot_wcs
     - 26.8
     - 40.0
     - 13.2
     - met

4 Misses
========

The only misses are the pd runs at ss_cold, ss_cold_1v26 and ss_cold_bcs.
The bench printed idle_ua = 0.000752112, 0.00111111 and 0.000752116 (under
1.2 nA). signoff reported the row pd_current as not measured, because a
figure that small against a 3 uA limit seems to lack its unit prefix, and
each run exited with status 1. The current itself is far below the limit,
but no figure that signoff did not judge is counted as met. The logs of
these runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - Logs
   * - ss_cold
     - build/crossings/ss_cold/pd.log, build/crossings/ss_cold/pd/spec/pd/ss_cold/run.log
   * - ss_cold_1v26
     - build/crossings/ss_cold_1v26/pd.log, build/crossings/ss_cold_1v26/pd/spec/pd/ss_cold_1v26/run.log
   * - ss_cold_bcs
     - build/crossings/ss_cold_bcs/pd.log, build/crossings/ss_cold_bcs/pd/spec/pd/ss_cold_bcs/run.log
