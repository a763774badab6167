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
Between bursts the macro can also calibrate itself: the filter becomes its
own oscillator, and the sequencer's calibration logic counts the
oscillation against the clock and keeps the code nearest one fixed target.

The filter is a two-integrator loop. Node X carries the input
transconductor, the first integrator and the Nauta common-mode control, and
node Y, the output, carries the second integrator and the damping
transconductor with its input tied to its output. The whole analog core
(castor_core) is drawn in Magic and every figure of the filter is simulated
from its extracted netlist. A real-number SystemVerilog model stands in for the macro in link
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
   * - CAL
     - input
     - Calibration mode: Gin off, the crossed damping transconductor on, the
       filter oscillates near its cutoff
   * - CAL_CLK
     - output
     - The oscillation squared, rail to rail while CAL is high, low and
       drawing no current otherwise; for the calibration logic next to the
       macro

Each digital pin drives one castor_buf, which drives the switch gates of
every cell on its line. The input capacitance of each pin is given below,
from the pins bench at tt and code 15 (1 V of ac at 1 MHz on one pin at a
time) on the extracted core of the sign-off run, pin wire included.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pin
     - Capacitance
     - Limit (project)
   * - EN4
     - 4.84 fF
     - 20 fF max
   * - EN3
     - 3.93 fF
     - 20 fF max
   * - EN2
     - 3.93 fF
     - 20 fF max
   * - EN1
     - 3.94 fF
     - 20 fF max
   * - EN0
     - 3.95 fF
     - 20 fF max
   * - PRE
     - 4.04 fF
     - 20 fF max
   * - MID_EN
     - 3.99 fF
     - 20 fF max
   * - CAL
     - 4.45 fF
     - 20 fF max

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
   * - osc
     - input
     - From CAL_CLK
   * - cal_req
     - input
     - A rising edge while pd is high starts a calibration run; refused
       while pd is low
   * - bg_en
     - input
     - Background runs while pd is high, one every BG_INTERVAL_CYCLES of
       power-down
   * - en[4:0], pre, mid_en, cal
     - output
     - To EN[4:0], PRE, MID_EN and CAL of the macro
   * - ready
     - output
     - High once the counted settle has passed
   * - cal_busy
     - output
     - High from the start of a run until its code is committed
   * - cal_code[3:0], cal_valid
     - output
     - The last calibrated code, and high once one has been committed; the
       code on EN is cal_code once cal_valid is high, and code before

3 Operating conditions
======================

Each figure in this datasheet is taken at the five corners below unless its
row names fewer, with the source and load that the table gives.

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
Every run simulates the whole core from its extracted layout, with parallel
fingers merged into one device each, which the source column calls
"extracted core".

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
     - 3.77%
     - ff_cold
     - extracted core
   * - Largest code step
     - 12% max
     - 8.17%
     - ss_cold
     - extracted core
   * - Smallest code step
     - 0.5% min
     - 3.28%
     - ff_cold
     - extracted core
   * - Output noise, 1 MHz to 1 GHz
     - 400 uVrms max
     - 229 uVrms
     - ss_cold
     - extracted core
   * - Output noise at tt (stretch)
     - 300 uVrms max
     - 192 uVrms
     - tt
     - extracted core
   * - Passband peaking
     - 1 dB max
     - 0.21 dB
     - ss_cold
     - extracted core
   * - Common-mode loop gain at 1 MHz
     - 0.7 max
     - 0.418
     - ss_cold
     - extracted core
   * - Mid-rail start-up to 1%
     - 20 ns max
     - 17.3 ns
     - ss_cold
     - extracted core
   * - Output offset, 3 sigma of 30 samples at tt, ss_cold and ff_hot
     - 25 mV max
     - 14.8 mV
     - ff_hot
     - extracted core
   * - Power-down supply current
     - 3 uA max
     - 1.83 uA
     - ff_hot
     - extracted core
   * - Supply power at code 15
     - 3.5 mW max
     - 2.72 mW
     - tt
     - extracted core
   * - Gain at 20 MHz after READY
     - -1 dB to 1 dB
     - -0.23 dB
     - tt
     - extracted core
   * - 20 MHz gain less 600 MHz gain
     - 20 dB min
     - 23.7 dB
     - ff_hot
     - extracted core
   * - HD3 at 300 mVpp, 30 MHz (stretch)
     - 40 dB min
     - 47.2 dB
     - tt
     - extracted core
   * - Largest code step, 3 sigma of 30 samples
     - 12% max
     - 10.17%
     - ss_cold
     - extracted core
   * - Smallest code step, 3 sigma of 30 samples
     - 0.5% min
     - 2.49%
     - ss_cold
     - extracted core

The noise of a clocked circuit cannot be simulated in ngspice, which has no
periodic noise analysis, so the noise figures are .noise of the filter with
static controls.

5 Tuning
========

The cutoff at every code and corner is plotted below for the transistors and
for the model. The grey band is the 139.5 MHz to 160.5 MHz window. The
nominal tuning range is 2.15:1 (107.3 MHz to 230.8 MHz at tt), and the code
in use is 5 at tt, 14 at ss_cold, 15 at ss_hot, 0 at ff_cold and 2 at
ff_hot. At the window's ends code 15 reaches 148.31 MHz at ss_hot, 6.3%
above 139.5 MHz, and code 0 gives 155.50 MHz at ff_cold, 3.1% under
160.5 MHz (model bench, clean-clone CI run). The step table of every corner, each step against its ideal value,
is in doc/records/cutoff_steps.rst.

.. image:: records/cutoff_corners.png

The response at every code at tt is plotted below (ac bench, extracted
core, ``make response``).

.. image:: response.png

6 Noise
=======

The output noise density at tt and code 5 is plotted below, from the
transistors' .noise and from a 10 us transient record of the model
(``make datasheet-plots``). The model injects the transconductors' own
output current noise, white with a flicker corner near 3 MHz, at X and Y,
and the source resistors' noise at its input.

.. image:: noise.png

7 Wake-up timing
================

The sequence after a fall of pd is given below for the worst phase of pd
against the clock. Every count is a parameter of castor_seq. The mid-rail
generator's boost is on while PRE is high.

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
bench, extracted core, 100 mV held at the input, clean-clone CI run).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - Output within 1% of final after pd release
     - 60 ns max
     - 29.4 ns
     - ss_cold
   * - READY after pd release
     - 60 ns max
     - 40.0 ns
     - ss_cold
   * - READY less settling time
     - 0 ns min
     - 10.6 ns
     - ss_cold
   * - Output settled, pd falling just before an edge
     - 60 ns max
     - 25.6 ns
     - ss_cold
   * - Output settled, pd falling in a calibration run's first trial
     - 60 ns max
     - 29.5 ns
     - ss_cold

In the last case a calibration request at 10 ns starts a run in
power-down, a kick at 50 ns starts its oscillation (CAL_CLK running, 689 mV
of differential swing at the output), and pd falls at 100.2 ns, 0.15 ns
after a clock edge. The pd fall aborts the run, and the wake-up proceeds as
from power-down.

The wake-up transient at tt is plotted below with pd falling at 8.2 ns
(``make datasheet-plots``).

.. image:: wake.png

8 Real-number model
===================

model/castor_gmc_model.sv has real ports INP, INN, OUTP, OUTN and VCM and
logic ports EN[4:0], PRE, MID_EN, CAL and CAL_CLK, and holds both outputs at
VCM until MID_EN and EN[4] are high and PRE is low. It solves the differential
half-circuit of nodes X and Y with a second-order Runge-Kutta step of 10 ps.
Each transconductor enters with its own two-port at its own width: gm acting
on its input through a lag, a lossy part of its input capacitance behind a
second lag, its Miller and output capacitance and its output conductance.
The model's header gives the equation of each node. Its parameters come
from a file for one corner, castor_gmc_params.svh, found on the include
path. The files in model/params/ are copies of the statistics bench's own
(``make model-params``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Meaning
   * - SEED
     - Seed of the instance's noise and offset
   * - NOISE_ON, OFFSET_ON
     - Noise sources and output offset on (default) or off
   * - STEP_NS
     - Integration step, 0.01 ns. Longer steps are recorded in
       doc/records/model_speed.rst
   * - UNIT_*, INTEG_*, DAMP_*, SELF_*, CROSS_*
     - Tables of 16 codes for the transconductors drawn alone at widths 1,
       1.38, 0.72 and 0.83 and for the drawn castor_integ, each extracted:
       GM, TAU, TAU11, CB, C11, CM, G22, C22, from their two-ports at 1 MHz
       and 150 MHz with input and output held at VCM
   * - INPUT_GM, INPUT_TAU
     - The input transconductor's gm and lag through its 500 ohm source
   * - C_REST_X, C_REST_Y
     - The rest of each node: the drawn core's node in place less the
       blocks drawn alone (precharge switches, wiring between the blocks),
       and the ADC load on Y
   * - NOISE_X_WHITE, NOISE_X_CORNER, NOISE_Y_WHITE, NOISE_Y_CORNER
     - Output current noise of the transconductors at each node, white
       density and flicker corner, from each width's .noise
   * - NOISE_SOURCE
     - Noise of the 500 ohm source resistors
   * - K3, B21, B12, B3
     - Cubic terms of i = gm (v - K3 v^3 + B21 v^2 d + B12 v d^2 + B3 d^3),
       from the input transconductor's sweep against its gate v and output
       d at the code in use, on every transconductor
   * - OFFSET_UNIT, OFFSET_DAMP, OFFSET_SELF, OFFSET_CROSS
     - Sigma of the differential output current offset (A) of each
       transconductor drawn alone at widths 1, 1.38, 0.72 and 0.83, at the
       code in use at the corner, with input and output held at VCM. Gin,
       G1 and G2 take OFFSET_UNIT
   * - OSC_FREQ, OSC_START_NS, OSC_AMP
     - Calibration mode: the clock frequency of each code (the zero of Y's
       susceptance in calibration from .ac, scaled by the clock of a
       transient at code 8), and that transient's time from a kick to a
       steady clock and its differential amplitude

With CAL high in a running filter the model's loop rests, CAL_CLK toggles
at OSC_FREQ of the code from OSC_START_NS after CAL rises or the code
changes, and the output is a sine of OSC_AMP. The model bench's own
parameter files carry no clock, and the model stops with an error if
calibration is asked of them. A link simulation compiles the model with
``-I model/params/CORNER``. Two
command benches of the sign-off compare it with the transistors at each
corner. The model bench (``benches/model/run.py agreement``) measures the
transistors' cutoff at every code and a 100 mV step at the code in use, and
the model's own in Icarus. The statistics bench (``benches/model/run.py
statistics``) adds noise, offset and, at tt, HD3, each judged against
transistor runs that did not make the parameter. The figures below come
from both benches at each corner (the sign-off run named in the README,
extracted core on the transistor side).

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 16 16 14 12

   * - Corner
     - Cutoff, worst of 16 codes (limit 4%)
     - Step, RMS (limit 3%)
     - Noise, worst band (limit 20%)
     - Offset sigma (limit 20%)
     - HD3 difference (limit 3 dB)
     - Code in use
   * - tt
     - 0.45%
     - 0.36%
     - 5.10%
     - 11.9%
     - 1.29 dB
     - 5
   * - ss_cold
     - 0.62%
     - 0.94%
     - 5.89%
     - 7.5%
     - not run
     - 14
   * - ss_hot
     - 0.46%
     - 0.58%
     - 4.52%
     - not run
     - not run
     - 15
   * - ff_cold
     - 0.90%
     - 0.38%
     - 7.07%
     - not run
     - not run
     - 0
   * - ff_hot
     - 0.74%
     - 0.24%
     - 7.74%
     - 14.3%
     - not run
     - 2

The noise figure is the worst of three bands (1 MHz to 10 MHz, 10 MHz to
100 MHz and 100 MHz to 1 GHz) of a 10 us record of the model against the
filter's .noise. It shows that the summed block noise and its flicker corner
predict the filter's noise shape. It does not show the noise of a clocked
or large-signal operation, which ngspice cannot simulate. Each
transconductor of the model draws one output current offset at its node,
from the sigma of its width drawn alone under mismatch at the code in use,
so the output offset is that of the node equations at DC. The offset figure
compares the sigma of 200 model instances with all 60 transistor mismatch
samples of the filter. The filter samples simulate castor_core with
parallel fingers merged, whose width and length draws the kit takes once
for each merged device, so they lie about 8% above a model that follows the
drawn fingers (design review, note 4.35), so the row has less margin than
its figures suggest. The HD3
figure is the model's HD3 less the transistors' at 300 mVpp and 30 MHz. A
planted fault (the core's damping transconductor sized 1.83 instead of
1.38 times the integrators, in schematic and layout) is caught by the cutoff
row, because the model takes the damping transconductor drawn alone at its
design width.

The model runs the 100 mV step 25 to 40 times faster than the transistors
at 10 ps: 0.32 s against 8.0 s of CPU at tt in a run alone, and against
13.1 s in the clean-clone CI run, where other runs shared the machine (the
model bench prints both on its record). Its error and CPU time at 10, 20 and 40 ps are recorded in
doc/records/model_speed.rst (``make model-speed``). At 20 ps the step stays
within 0.08% of the 10 ps step at every corner and code, at half the CPU.
At 40 ps it stays within 0.25% except at ff_hot, where it reaches 0.50% at
code 0 and diverges at code 8, so 20 ps is the longest step for every
corner.

The model's HD3 against amplitude, frequency and code is recorded in
doc/records/hd3.rst (``make model-records``), and the diagnosis of which
block sets the filter's HD3 in doc/records/hd3_blocks.rst
(``make hd3-blocks``).

9 Sequencer
===========

castor_seq is checked by a self-checking testbench around the model at tt
(tests/rtl/seq_model_tb.sv, 334 checks, 0 failures), which wakes the model
at every code, releases pd at eight phases against the clock, and sends pd
pulses from 0.1 ns to 20 ns wide in the synchroniser, the precharge, the
settle count and while READY is high. In the sign-off run on the drawn
core's parameters, READY came at most 39.99 ns after the pd fall, and the
model's output was within 1% of its final value by 29.22 ns at worst. An
Icarus reset test (tests/rtl/seq_reset_tb.sv, 48 cases)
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
     - 0.065 ns (slow)
   * - Worst hold slack
     - 0 ns min
     - 0.123 ns (fast)

10 Calibration
==============

In calibration mode (CAL high) Gin's cells are off, so the input cannot
disturb the count, and a crossed damping transconductor of 2.0 units,
castor_gmx, is switched on at the code on EN beside GD's 1.38 units. The
net 0.62 units of negative conductance at Y make the two-integrator loop
oscillate near its cutoff, and castor_squarer turns OUTP against OUTN into
a rail-to-rail clock on CAL_CLK, from about 60 MHz (ss_hot, code 0) to
270 MHz (ff_cold, code 15). GD stays on, so the common-mode conductance at
Y rises and the common-mode loop cannot latch. In normal mode castor_gmx is
off and carries the least dummy that can be drawn, and the squarer draws no
current.

castor_cal, inside castor_seq, divides CAL_CLK by 8 in its own clock domain,
synchronises the divided clock in two flip-flops and counts its edges over
2048 cycles of the 250 MHz clock after 64 cycles of settling at each trial.
The count is the clock frequency times 1.024 us. A 4-bit successive
approximation measures four trials (five when no bit is kept) and keeps the
code whose count is nearest the fixed target of 131 (a 128 MHz clock), a
tie going to the lower code. The chip knows neither its corner nor its
temperature, so the one target sits at the centre of the ratio of the clock
to the -3 dB frequency near 150 MHz over the corners (0.82 to 0.89).

A run is started by a rising edge of cal_req while pd is high, or with
bg_en high once every BG_INTERVAL_CYCLES of power-down. Its sequence is
given below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Phase
     - Cycles of clk
     - Macro pins
   * - Precharge
     - 5
     - MID_EN and PRE high, EN low
   * - Each trial
     - 64 + 2048
     - CAL high, EN = {1, trial}
   * - Restore
     - 3
     - CAL low, PRE high; then the code is committed and the filter powered
       down
   * - Whole run
     - 8,456 (33.8 us) to 10,568 (42.3 us)
     -

A fall of pd, the start of a burst, aborts a run at once: CAL, EN and the
run's PRE and MID_EN drop asynchronously, and the wake-up proceeds as from
power-down with the last committed code. A request while pd is low is
refused. The charge of a run and the leakage are taken at ff_hot on the
drawn core. In calibration the macro draws 2.75 mA at code 0 and 5.36 mA at
code 15 there (cal_start bench), so a run of five trials draws at most
227 nC, and about 118 nC on ff_hot's own trials (codes 8, 4, 2 and 3, with
the current interpolated between codes 0 and 15). The power-down current
at ff_hot is 1.83 uA (pd bench), which leaves 1.17 uA of the 3 uA limit, so
at most 5.1 runs a second keep the average within it. BG_INTERVAL_CYCLES is
62,500,000 (250 ms of power-down), which gives at most
1.83 uA + 4 x 0.227 uC/s = 2.74 uA.

The figures below come from the calibrated cutoff bench (the oscillation at
every code from .ac and a transient at code 8, the search in Icarus around
the model's oscillator with those frequencies, and the picked code's -3 dB
frequency from .ac, extracted core) in the clean-clone CI run of this
release (README).

.. list-table::
   :header-rows: 1
   :widths: 16 14 18 18 16 18

   * - Corner
     - Picked code
     - CAL_CLK (MHz)
     - Clock over -3 dB
     - -3 dB (MHz)
     - Error (limit 7%)
   * - tt
     - 6
     - 130.35
     - 0.833
     - 156.52
     - +4.35%
   * - ss_cold
     - 13
     - 127.68
     - 0.890
     - 143.41
     - -4.40%
   * - ss_hot
     - 15
     - 123.95
     - 0.836
     - 148.31
     - -1.13%
   * - ff_cold
     - 0
     - 128.28
     - 0.825
     - 155.50
     - +3.67%
   * - ff_hot
     - 2
     - 126.24
     - 0.822
     - 153.67
     - +2.45%

At the crossings the calibrated cutoff lies within 6.24% of 150 MHz (ff_hot
at 1.14 V, doc/crossings.rst). From a 20 uA, 1 ns differential kick the
clock is steady within 2% after 42.2 ns at ss_hot and 39.3 ns at ff_hot at
code 0, and 21.4 ns and 19.4 ns at code 15, with 507 mV to 631 mV of
differential peak amplitude at the squarer (limits 60 ns and 200 mV). In
silicon the oscillation starts from noise, which takes about 2.6 times as
long as from the kick, still well inside the 64-cycle (256 ns) settle. The
common-mode loop gain in calibration is 0.17 at ss_cold (limit 0.7).

The model's calibration mode (section 8) runs castor_cal's search in
seconds: its CAL_CLK toggles at each code's frequency of the corner's table,
taken from the transistors by the statistics bench, and starts OSC_START_NS
after CAL rises or the code changes.

11 Layout
=========

castor_core, the whole analog core, is drawn by layout/castor_core.tcl in
Magic from the kit's device generators, on drawing procedures that
layout/castor_integ.tcl shares. Every transconductor has the unit fingers of
both sides in common-centroid rows between end dummies, with its switch
tiles over the centre of each half row, and the two sides are mirrored
about one axis. The blocks are stacked along that axis (from the bottom: the
calibration row with the CAL buffer, the code line gates and the squarer,
the crossed damping transconductor castor_gmx, the buffer and mid-rail row,
GD, int2, int1, the common-mode pairs and Gin),
with the code lines on the axis and X and Y on spines beside it. X has no
MIM of its own: its capacitance is that of the three transconductor inputs
and two outputs on it and the wiring, while Y carries castor_integ's MIM and
the ADC load. The drawn
core and the drawn integrator are each signed off on their own, with the
figures below from ``signoff run signoff/castor_core.toml`` and
``signoff run signoff/castor_integ.toml``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - Limit
     - castor_core
     - castor_integ
   * - DRC, kit KLayout deck
     - 0 errors
     - 0 errors
     - 0 errors
   * - LVS against the schematic levels
     - match
     - match
     - match
   * - Cutoff of the best code, castor_core alone, worst corner
     - 7% max
     - 3.77% (ff_cold)
     -
   * - Unity-gain frequency step, castor_integ alone, worst corner
     - 12% max
     -
     - 8.38% (ss_hot)
   * - Area
     -
     - 43,616 um2 (114.0 um x 382.4 um)
     - 4,968 um2
   * - Wiring capacitance
     -
     - 5,432 fF
     - 579 fF
   * - Largest N+ distance to a substrate tie (``make lub``)
     - 20 um max
     - 15.8 um
     - 14.2 um

.. image:: castor_core.png

The five leaf cells are xschem schematics, drawn below as xschem exports
them (``make schematic-plots``, xschem's SVG export through rsvg-convert).
castor_dta is one DTA cell: the input transmission gates, the inverter pair,
the gate-side off switches, the dummy gate loads and the enable inverter.

.. image:: castor_dta_sch.png

castor_buf is the two-stage buffer of each digital input.

.. image:: castor_buf_sch.png

castor_midrail is the self-biased mid-rail inverter with its header, footer
and the precharge switches of X and Y.

.. image:: castor_midrail_sch.png

castor_gate gates one code line by the mode (Y = A and not M), for Gin's
lines and, with M inverted, the crossed damping's.

.. image:: castor_gate_sch.png

castor_squarer squares OUTP against OUTN into CAL_CLK in calibration mode.

.. image:: castor_squarer_sch.png

12 Unmet and open items
=======================

No item is open in this release, and signoff/pending is empty. The model
offset row, which stood open before, is met at its three corners on this
core (design review, note 4.35).
