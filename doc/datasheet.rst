====================
Castor-GMC datasheet
====================

1 Description
=============

Castor-GMC is a hard-macro, fully differential second-order gm-C low-pass
filter for IHP SG13G2 at 1.2 V, placed ahead of the sampling ADC of a
burst-mode optical receiver. Every transconductor is built from
quantum-transconductance DTA cells that share one 4-bit code A, so each
transconductor is g_H + A g0 with g_H = 12 g0. The cutoff scales with the
code while Q (0.707) and the passband gain (one) stay fixed, and the code
nearest 150 MHz holds the cutoff within 7% of 150 MHz at every corner. The
filter is powered down between bursts, and a wake-up sequencer on the
250 MHz clock brings it back with the output settled well inside 60 ns.

The filter is a two-integrator loop. Node X carries the input
transconductor, the first integrator and the Nauta common-mode control, and
node Y, the output, carries the second integrator and the damping
transconductor with its input tied to its output. Both integrators
(castor_integ) are drawn in Magic and simulated from their extracted
netlist. A real-number SystemVerilog model stands in for the macro in link
simulations and takes its parameters from transistor runs at each corner.

2 Ports
=======

The macro's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V
   * - INP, INN
     - input
     - Differential input, common mode at VCM, driven through 500 ohm per side
   * - OUTP, OUTN
     - output
     - Filter output (node Y) for a 0.1 pF ADC load per side
   * - VCM
     - output
     - Mid-rail reference for the driver, floats in power-down
   * - EN[4:0]
     - input
     - Cell enables: EN[4] the g_H cells, EN[3:0] the code A
   * - PRE
     - input
     - X and Y tied to VCM while high
   * - MID_EN
     - input
     - Mid-rail generator on

The sequencer castor_seq drives EN, PRE and MID_EN. Its ports are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 250 MHz clock
   * - rst_n
     - input
     - Asynchronous reset, active low
   * - pd
     - input
     - Power-down, high; asynchronous, any pulse restarts the sequence
   * - code[3:0]
     - input
     - Tuning code, static during a wake-up
   * - en[4:0], pre, mid_en
     - output
     - To EN[4:0], PRE and MID_EN of the macro
   * - ready
     - output
     - High once the counted settle has passed

3 Operating conditions
======================

Every figure in this datasheet is taken at the five corners below, with the
source and load that the table gives.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Value
   * - Corners
     - tt (1.20 V, 27 C); ss_cold and ss_hot (1.14 V, 0 C and 85 C, MIM and
       resistors wcs); ff_cold and ff_hot (1.26 V, 0 C and 85 C, bcs)
   * - Source
     - 500 ohm per side, common mode at VCM
   * - Load
     - 0.1 pF per side (ADC sampling input)
   * - Clock
     - 250 MHz, pd released just after a clock edge unless stated
   * - Mismatch
     - Kit mismatch sections, 30 fixed-seed samples where a row says so

4 Electrical characteristics
============================

The table gives each row of the specification with its limit and its worst
figure over the corners. The figures come from the clean-clone CI run of
this release (``signoff run signoff/castor_gmc.toml``, run by ``.ci/run``).
Every run simulates both integrators from their extracted layout and the
other blocks from their schematics with estimated wire loads, which the
source column calls "extracted integrator".

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 28

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
   * - Cutoff of the best code against 150 MHz
     - 7% max
     - 2.33%
     - ff_hot
     - extracted integrator
   * - Largest code step
     - 12% max
     - 7.84%
     - tt
     - extracted integrator
   * - Smallest code step
     - 0.5% min
     - 2.30%
     - ff_cold
     - extracted integrator
   * - Output noise, 1 MHz to 1 GHz
     - 400 uVrms max
     - 242 uVrms
     - ss_cold
     - extracted integrator
   * - Output noise at tt (stretch)
     - 300 uVrms max
     - 207 uVrms
     - tt
     - extracted integrator
   * - Passband peaking
     - 1 dB max
     - 0.033 dB
     - ss_cold
     - extracted integrator
   * - Common-mode loop gain at 1 MHz
     - 0.7 max
     - 0.424
     - ss_cold
     - extracted integrator
   * - Mid-rail start-up to 1%
     - 20 ns max
     - 18.1 ns
     - ss_cold
     - extracted integrator
   * - Output offset, 3 sigma of 30 samples
     - 25 mV max
     - 14.7 mV
     - ff_hot
     - extracted integrator
   * - Power-down supply current
     - 3 uA max
     - 1.36 uA
     - ff_hot
     - extracted integrator
   * - Supply power at code 15
     - 3.5 mW max
     - 2.43 mW
     - tt
     - extracted integrator
   * - Gain at 20 MHz after READY
     - -1 dB to 1 dB
     - -0.11 dB
     - tt
     - extracted integrator
   * - 20 MHz gain less 600 MHz gain
     - 20 dB min
     - 22.1 dB
     - ff_hot
     - extracted integrator
   * - HD3 at 300 mVpp, 30 MHz (stretch)
     - 40 dB min
     - 48.3 dB
     - tt
     - extracted integrator
   * - Largest code step, 3 sigma of 30 samples
     - 12% max
     - 10.17%
     - ss_cold
     - extracted integrator
   * - Smallest code step, 3 sigma of 30 samples
     - 0.5% min
     - 1.81%
     - ss_cold
     - extracted integrator

The noise of a clocked circuit cannot be simulated in ngspice, which has no
periodic noise analysis, so the noise figures are .noise of the filter with
static controls.

5 Tuning
========

The cutoff at every code and corner is plotted below for the transistors and
for the model. The grey band is the 139.5 MHz to 160.5 MHz window. The
nominal tuning range is 2.2:1 (104.4 MHz to 230.1 MHz at tt), and the code
in use is 6 at tt, 13 at ss_cold, 15 at ss_hot, 0 at ff_cold and 3 at
ff_hot. The step table of every corner, each step against its ideal value,
is in doc/records/cutoff_steps.rst.

.. image:: records/cutoff_corners.png

The response at every code at tt is plotted below (ac bench, extracted
integrator, ``make response``).

.. image:: response.png

6 Noise
=======

The output noise density at tt and code 6 is plotted below, from the
transistors' .noise and from a 10 us transient record of the model
(``make datasheet-plots``). The model injects white noise into both
integrators, so it follows the transistors' integrated noise but not the
flicker noise below a few MHz.

.. image:: noise.png

7 Wake-up timing
================

The sequence after a fall of pd is given below for the worst phase of pd
against the clock. Every count is a parameter of castor_seq.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - Step
     - Cycles
     - Time
     - Action
   * - Start
     -
     - 0 ns
     - mid_en and pre rise without the clock
   * - Synchronise pd
     - 2
     - 8 ns
     - Two flip-flops, preset while pd is high
   * - Precharge count
     - 3
     - 20 ns
     - X and Y held at VCM
   * - Run
     -
     - 20 ns
     - pre falls, en = {1, code}
   * - Settle count
     - 5
     - 40 ns
     - Counter
   * - Ready
     -
     - 40 ns
     - ready rises

The whole circuit with the sequencer in d_cosim gives the figures below (wake
bench, extracted integrator, 100 mV held at the input, clean-clone CI run).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - Output within 1% of final after pd release
     - 60 ns max
     - 27.7 ns
     - ss_cold
   * - READY after pd release
     - 60 ns max
     - 40.0 ns
     - ss_cold
   * - READY less settling time
     - 0 ns min
     - 12.3 ns
     - ss_cold
   * - Output settled, pd falling just before an edge
     - 60 ns max
     - 23.9 ns
     - ss_cold

The wake-up transient at tt is plotted below with pd falling at 8.2 ns
(``make datasheet-plots``).

.. image:: wake.png

8 Real-number model
===================

model/castor_gmc_model.sv has real ports INP, INN, OUTP, OUTN and VCM and
logic ports EN[4:0], PRE and MID_EN. It solves the two-integrator loop with
a fixed step of 10 ps, and holds both outputs at VCM until MID_EN and EN[4]
are high and PRE is low. Its parameters come from a file for one corner,
castor_gmc_params.svh, found on the include path. The files in
model/params/ are copies of the model bench's own (``make model-params``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Meaning
   * - SEED
     - Seed of the instance's noise and offset
   * - NOISE_ON
     - Noise source on (default) or off
   * - STEP_NS
     - Integration step, 0.01 ns
   * - G0, GH
     - g0 and g_H, from castor_gm at codes 0 and 15
   * - C0, CU
     - C(A) = C0 + (GH/G0 + A) CU, from node X of the filter at codes 0
       and 15
   * - K3
     - Cubic term of every transconductor, i = gm (v - K3 v^3), fitted to
       castor_gm's transfer within 0.2 V at the code in use. A compressive
       cell is modelled as a tanh with that cubic term
   * - NOISE_UV
     - Differential output noise, 1 MHz to 1 GHz, from .noise
   * - OFFSET_SIGMA_MV
     - Sigma of the output offset, from 10 transistor mismatch samples

A link simulation compiles the model with ``-I model/params/CORNER``. The
model bench (``benches/model/run.py``, a command bench of the sign-off) runs
the transistors at each corner, writes the parameter file, simulates the
model at all 16 codes in Icarus and measures its -3 dB frequency, noise and
offset from its own output. Its agreement with the transistors is given
below (model bench runs of ``signoff sim signoff/castor_gmc.toml model``
at each corner, extracted integrator).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Cutoff, worst of 16 codes (limit 4%)
     - Noise error (limit 20%)
     - Offset error (limit 20%)
     - Code in use
   * - tt
     - 2.36%
     - 2.85%
     - 2.11%
     - 6
   * - ss_cold
     - 6.97% (missed)
     - 2.47%
     - 2.11%
     - 13
   * - ss_hot
     - 3.80%
     - 2.60%
     - 2.11%
     - 15
   * - ff_cold
     - 3.16%
     - 2.68%
     - 2.11%
     - 0
   * - ff_hot
     - 2.74%
     - 2.84%
     - 2.11%
     - 3

The model's HD3 against amplitude, frequency and code is recorded in
doc/records/hd3.rst (``make model-records``). Its only nonlinearity is the
cubic term of castor_gm alone, so at 300 mVpp and 30 MHz at tt it gives
60.1 dB against the transistors' 48.3 dB. The record therefore understates
the filter's distortion, and no row compares the two.

A row of the project's own holds the cutoff agreement to 4% at the four
corners where it is met, and a planted fault (the damping transconductor
sized 1.83 instead of 1.38 times the integrators) moves it to 27% or more.

At ss_cold the transistors run up to 7% faster than the model. The input
transmission gates have the least overdrive there, and their lag raises the
filter's Q above the model's fixed 0.707. The offset error is the same at
every corner because the model's 200 instances draw the same seeded
sequence, scaled by each corner's sigma.

9 Sequencer
===========

castor_seq is checked by a self-checking testbench around the model at tt
(tests/rtl/seq_model_tb.sv, 334 checks, 0 failures), which wakes the model
at every code, releases pd at eight phases against the clock, and sends pd
pulses from 0.1 ns to 20 ns wide in the synchroniser, the precharge, the
settle count and while READY is high. READY comes 36.0 ns to 40.0 ns after
the pd fall, at least 9.6 ns after the model's output is within 1% of its
final value. An Icarus reset test (tests/rtl/seq_reset_tb.sv, 48 cases)
finds no unknown output after reset.

The stock OpenROAD flow takes castor_seq through sg13g2_stdcell at the slow
and fast corners with a 5% derate (``flow/run.sh``). The results are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Limit
     - Figure
   * - Routing and DRC violations
     - 0
     - 0
   * - Worst setup slack
     - 0 ns min
     - 1.391 ns (slow)
   * - Worst hold slack
     - 0 ns min
     - 0.111 ns (fast)

10 Layout
=========

castor_integ is drawn by layout/castor_integ.tcl in Magic from the kit's
device generators, with the unit fingers of both sides in common-centroid
rows between end dummies and the MIM capacitors beside the array. It is
signed off on its own by ``signoff run signoff/castor_integ.toml``
(SIGNOFF PASS) with the figures below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Limit
     - Figure
   * - DRC, kit KLayout deck
     - 0 errors
     - 0 errors
   * - LVS against the castor_integ levels
     - match
     - match
   * - Unity-gain frequency step, castor_integ alone
     - 12% max
     - 7.92% (ss_cold)
   * - Area
     -
     - 4388 um2
   * - Largest N+ distance to a substrate tie
     - 20 um max
     - 12.7 um

.. image:: castor_integ.png

11 Unmet and open items
=======================

The items below are open in this release. Each stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - Model cutoff at ss_cold
     - 6.97% against 4%. The transistors' Q rises at ss_cold and the model
       keeps the design Q. Three attempts are recorded in the design review
       (note 4.16).
   * - Wire estimates
     - Gin, GD and the common-mode pairs stay schematic with 20 fF of wire
       estimate on X and Y, which a layout scaled from the drawn integrator
       would exceed.
   * - Source label
     - signoff labels every castor_gmc figure "schematic" while any block is
       schematic. A project check confirms that each run holds the
       extracted castor_integ.
