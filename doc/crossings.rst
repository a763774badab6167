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

Every figure below comes from the design as signed off here: the whole
core drawn and extracted (castor_core, with parallel fingers merged) with
calibration mode and the mid-rail generator's boost (design note 4.40). The
benches were run with the command of ``make crossings``, two runs at a time,
one thread each, while other runs shared the machine: midrail and wake
once the boost was drawn, and ac, cm, pd and cal_cutoff again after the
boost's drawing had lengthened the spines. Each figure was made by exactly
this command, with the bench and the corner of its
table row::

   signoff sim crossings/castor_gmc_crossings.toml BENCH --corner CORNER --out build/crossings/CORNER/BENCH -j 1

Every run simulated the extracted castor_core, as ``tools/check_extracted.sh``
confirmed on each run's netlist (63 of 63 runs held the extracted
castor_core). The benches run at the crossings are listed below.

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
     - wake_settle, wake_ready, ready_after_settle, and the project's
       wake_settle_early and wake_settle_run
   * - Calibration mode
     - cal_cutoff, cm
     - the project's cal_cutoff and cal_cm_loop

The steps, power, offset, filter, hd3, cal_start and model benches and the
mismatch samples were not run at the crossings. Figures are rounded to three
significant digits.

3 Results
=========

Every row was met at every crossing.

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
     - 0.281
     - 8.17
     - 3.45
     - 229
     - 0.211
     - met
   * - ss_cold_1v26
     - 2.22
     - 7.83
     - 3.44
     - 199
     - 0.092
     - met
   * - ff_hot_1v14
     - 0.647
     - 7.64
     - 3.44
     - 198
     - 0.0615
     - met
   * - ss_cold_bcs
     - 0.237
     - 8.17
     - 3.44
     - 229
     - 0.198
     - met
   * - ss_hot_bcs
     - 0.965
     - 7.77
     - 3.5
     - 220
     - 0.0926
     - met
   * - ff_cold_wcs
     - 3.73
     - 7.6
     - 3.29
     - 179
     - 0.0552
     - met
   * - ff_hot_wcs
     - 2.53
     - 7.58
     - 3.39
     - 198
     - 0.0444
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
     - 0.418
     - met
   * - ss_cold_1v26
     - 0.416
     - met
   * - ff_hot_1v14
     - 0.395
     - met
   * - ss_cold_bcs
     - 0.418
     - met
   * - ss_hot_bcs
     - 0.412
     - met
   * - ff_cold_wcs
     - 0.402
     - met
   * - ff_hot_wcs
     - 0.392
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
     - 17.3
     - met
   * - ss_cold_1v26
     - 11.8
     - met
   * - ff_hot_1v14
     - 7.81
     - met
   * - ss_cold_bcs
     - 17.3
     - met
   * - ss_hot_bcs
     - 15.3
     - met
   * - ff_cold_wcs
     - 6.12
     - met
   * - ff_hot_wcs
     - 6.42
     - met

3.4 Power-down
--------------

The pd bench gave the supply current in power-down listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - pd_current (max 3 uA)
     - Status
   * - ss_cold
     - 0.000989
     - met
   * - ss_cold_1v26
     - 0.00151
     - met
   * - ff_hot_1v14
     - 1.72
     - met
   * - ss_cold_bcs
     - 0.000989
     - met
   * - ss_hot_bcs
     - 0.0357
     - met
   * - ff_cold_wcs
     - 0.0692
     - met
   * - ff_hot_wcs
     - 1.83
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
     - 29.4
     - 40
     - 10.6
     - met
   * - ss_cold_1v26
     - 28.6
     - 40
     - 11.4
     - met
   * - ff_hot_1v14
     - 28.4
     - 40
     - 11.6
     - met
   * - ss_cold_bcs
     - 29.4
     - 40
     - 10.7
     - met
   * - ss_hot_bcs
     - 29
     - 40
     - 11
     - met
   * - ff_cold_wcs
     - 28.1
     - 40
     - 11.9
     - met
   * - ff_hot_wcs
     - 28.1
     - 40
     - 11.9
     - met

3.6 Calibration mode
--------------------

The cal_cutoff bench gave the cutoff of the code that calibration picks
against 150 MHz, the cm bench in calibration mode the common-mode loop
gain, and the wake bench the settling after a pd fall that aborts a
calibration run, listed below.

.. list-table::
   :header-rows: 1
   :widths: 19 19 19 24 19

   * - Corner
     - cal_cutoff (max 7 %)
     - cal_cm_loop (max 0.7 V/V)
     - wake_settle_run (max 60 ns)
     - Status
   * - ss_cold
     - 4.39
     - 0.175
     - 29.5
     - met
   * - ss_cold_1v26
     - 4.51
     - 0.174
     - 28.6
     - met
   * - ff_hot_1v14
     - 6.24
     - 0.171
     - 28.4
     - met
   * - ss_cold_bcs
     - 4.35
     - 0.175
     - 29.5
     - met
   * - ss_hot_bcs
     - 1.1
     - 0.174
     - 29
     - met
   * - ff_cold_wcs
     - 3.62
     - 0.173
     - 28.1
     - met
   * - ff_hot_wcs
     - 2.4
     - 0.17
     - 28.1
     - met

The worst calibrated cutoff at the crossings is 6.24 % at ff_hot_1v14.

4 Misses
========

On the core with calibration mode and before the mid-rail boost, the
mid-rail start missed at ss_cold (22.1 ns) and ss_cold_bcs (22.0 ns). The
boost of design note 4.40 mended it, and the midrail figures above are from
after it. Otherwise no row was missed. The first run of the crossings, on the schematic
integrator before it was drawn, left the power-down current unjudged at the
three cold slow crossings, where the bench printed idle_ua under 1.2 nA and
signoff took the figure for one that lacks its unit prefix. The pd bench now
lists idle_ua in as_printed, and such currents are judged and met.
