# Castor-GMC

Castor-GMC is a hard-macro, fully differential second-order gm-C low-pass
filter for IHP SG13G2 at 1.2 V. It sits ahead of the sampling ADC of a
burst-mode optical receiver. A 4-bit code sets every transconductor to
g_H + A g0 (quantum-transconductance DTA cells, g_H = 12 g0), so the cutoff
scales with the code while Q and passband gain stay fixed. The code that
puts the cutoff nearest 150 MHz is chosen at each corner, and a calibration
mode lets the macro find that code itself: the filter becomes its own
oscillator and castor_cal counts its clock against the 250 MHz clock. A
wake-up sequencer brings the filter out of power-down within the preamble,
and runs the calibration between bursts.

## 1 Block diagram

The filter is a two-integrator loop with Nauta common-mode control at X.

```
          +------+   X    +-------------+   Y = OUT
 INP/N -->| Gin  |---+--->| G2 + C      |---+------+---> OUTP/N (ADC, 0.1 pF)
          +------+   |    | castor_integ|   |      |
        C, castor_cmfb    +-------------+  +----+  |
      (self + cross GC)                    | GD |<-+  input tied to output
                     ^    +-------------+  +----+  |
                     |                     |GDX |<-+  crossed, calibration only
                     |                     +----+  |
                     |                   castor_squarer -> CAL_CLK
                     |    +-------------+             |
                     +----| G1 + C      |<----------+  sides crossed
                          | castor_integ|
                          +-------------+
 castor_midrail: VCM, precharge of X and Y (PRE), power-down (MID_EN)
 castor_buf x 8: EN[4:0], PRE, MID_EN, CAL -> en4_buf .. en0_buf, pre_buf, mid_en_buf, cal_buf
 castor_gate x 11: Gin's code lines (low while calibrating), GDX's (high only then)
 castor_seq with castor_cal (SystemVerilog): pd, clk, code, CAL_CLK ->
     EN[4:0], PRE, MID_EN, CAL, READY, calibrated code
```

castor_core holds every analog block above, and castor_gmc ties G1's inputs
(FBP, FBN) to the outputs. Each digital pin drives one castor_buf, which
drives the switch gates of every cell on its line. With CAL high Gin is off,
the crossed damping transconductor GDX (castor_gmx, 2.0 units) outweighs GD
(1.38) by 0.62 units at every code, so the loop oscillates near its cutoff,
and the squarer drives CAL_CLK.

Each transconductor is five castor_dta cells per side (12, 8, 4, 2 and 1 unit
fingers). A disabled cell opens its input transmission gates, pulls the NMOS
gate to VSS and the PMOS gate to VDD, and leaves a MOS dummy load on its
input in place of its gates, so the node capacitance barely moves with the
code. No device is in series with the signal current.

## 2 Ports

The macro's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 V to 1.26 V |
| INP, INN | input | Differential input, common mode at VCM, driven through 500 ohm per side |
| OUTP, OUTN | output | Filter output, node Y, for a 0.1 pF ADC load per side |
| VCM | output | Mid-rail reference for the driver, floats in power-down |
| EN[4:0] | input | Cell enables: EN[4] the g_H cells, EN[3:0] the code |
| PRE | input | X and Y tied to VCM while high |
| MID_EN | input | Mid-rail generator on |
| CAL | input | Calibration mode: Gin off, GDX on, the filter oscillates |
| CAL_CLK | output | The oscillation squared, rail to rail; low when CAL is low |

## 3 Results

The figures below come from `signoff run signoff/castor_gmc.toml` in the
clean-clone CI run at commit 8cb1628 (section 4), with the whole analog core
drawn and extracted (castor_core, parallel fingers merged into one device
each). Each figure is the worst over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot) unless its row names fewer. `tools/check_extracted.sh`
confirms after the run that every run that simulates an analog block held
the extracted castor_core.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Cutoff of the best code against 150 MHz | 7 % max | 3.77 % | ff_cold | extracted core |
| Largest code step | 12 % max | 8.17 % | ss_cold | extracted core |
| Smallest code step (cutoff rises at every step) | 0.5 % min | 3.28 % | ff_cold | extracted core |
| Output noise, 1 MHz to 1 GHz | 400 uVrms max | 229 uVrms | ss_cold | extracted core |
| Output noise at tt (stretch) | 300 uVrms max | 192 uVrms | tt | extracted core |
| Passband peaking | 1 dB max | 0.21 dB | ss_cold | extracted core |
| Common-mode loop gain at 1 MHz | 0.7 max | 0.418 | ss_cold | extracted core |
| Mid-rail start-up to 1 % | 20 ns max | 17.3 ns | ss_cold | extracted core |
| Output offset, 3 sigma of 30 samples at tt, ss_cold and ff_hot | 25 mV max | 14.8 mV | ff_hot | extracted core |
| Output settled after pd release | 60 ns max | 29.4 ns | ss_cold | extracted core |
| READY after pd release | 60 ns max | 40.0 ns | ss_cold | extracted core |
| READY less settling time | 0 ns min | 10.6 ns | ss_cold | extracted core |
| Power-down supply current | 3 uA max | 1.83 uA | ff_hot | extracted core |
| Supply power at code 15 | 3.5 mW max | 2.72 mW | tt | extracted core |
| Gain at 20 MHz after READY | -1 dB to 1 dB | -0.23 dB | tt | extracted core |
| 20 MHz gain less 600 MHz gain | 20 dB min | 23.7 dB | ff_hot | extracted core |
| HD3 at 300 mVpp, 30 MHz (stretch) | 40 dB min | 47.2 dB | tt | extracted core |

The code in use is 5 at tt, 14 at ss_cold, 15 at ss_hot, 0 at ff_cold and 2
at ff_hot. The crossed damping transconductor of calibration mode, off in
normal mode, adds its drains and open input switches to Y (about 138 fF a
side with its wiring), which raises Q a little: the passband peaks by
0.21 dB at ss_cold, and the mid-rail generator, which charges X and Y
through the precharge switches, now gets a half-size boost while PRE is
high (design review, notes 4.38 and 4.40).

The project adds rows of its own on the tuning steps under unit mismatch,
run by the steps bench (16 codes, .ac only) over 30 fixed-seed samples at
tt and ss_cold, on the wake-up with the shortest precharge (pd falling just
before a clock edge) and from a pd fall that aborts a calibration run, both
at ss_cold, and on the load of each digital pin, from the pins bench at tt.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Largest code step, 3 sigma of 30 samples | 12 % max | 10.17 % | ss_cold | extracted core |
| Smallest code step, 3 sigma of 30 samples | 0.5 % min | 2.49 % | ss_cold | extracted core |
| Output settled after pd release, shortest precharge | 60 ns max | 25.6 ns | ss_cold | extracted core |
| Output settled after a pd fall in a calibration run | 60 ns max | 29.5 ns | ss_cold | extracted core |
| Input capacitance of a digital pin at 1 MHz, largest | 20 fF max | 4.84 fF (EN4) | tt | extracted core |

Calibration mode has rows of its own. The calibrated cutoff bench measures
the oscillation at every code from .ac and a transient at code 8, runs
castor_cal's search in Icarus around the model's oscillator with those
frequencies, and reads the picked code's -3 dB frequency from .ac. The start
bench kicks the oscillation with 20 uA for 1 ns at codes 0 and 15 at the
hot corners, where it grows slowest.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Cutoff of the code that calibration picks against 150 MHz | 7 % max | 4.40 % | ss_cold | extracted core and the logic |
| Common-mode loop gain in calibration mode | 0.7 max | 0.175 | ss_cold | extracted core |
| Time from the kick to a clock steady within 2 % | 60 ns max | 42.2 ns | ss_hot, code 0 | extracted core |
| Differential amplitude at the squarer | 200 mV min | 507 mV | ff_hot, code 15 | extracted core |
| Failed checks of the calibration logic bench | 0 | 0 of 848 | tt | logic around the model |

At the crossings the calibrated cutoff lies within 6.24 % of 150 MHz
(doc/crossings.rst).

The whole analog core, castor_core, is drawn and signed off on its own by
`signoff run signoff/castor_core.toml`, and the drawn integrator by
`signoff run signoff/castor_integ.toml`. Their figures come from the
extracted layouts, and both end SIGNOFF PASS.

| Item | Limit | castor_core | castor_integ |
|---|---|---|---|
| DRC, kit KLayout deck | 0 errors | 0 errors | 0 errors |
| LVS against the schematic levels | match | match | match |
| Cutoff of the best code, castor_core alone, worst corner | 7 % max | 3.77 % (ff_cold) | |
| Unity-gain frequency step of castor_integ alone, worst corner | 12 % max | | 8.38 % (ss_hot) |
| Area | | 43,616 um2 (114.0 um x 382.4 um) | 4,968 um2 |
| Largest N+ distance to a substrate tie (`make lub`) | 20 um max | 15.8 um | 14.2 um |

The kit's DRC deck flags an N+ area only where no part of it lies within
20 um of a substrate tie, so `tools/lub_distance.py` measures the farthest
point of every N+ area in PWell from its nearest tie, and `make test` fails
above 20 um. The wide-line spacing rules are checked by the kit deck that
signoff runs, so the project writes no second checker for them.

The real-number model is checked against the transistors at every corner by
two command benches. The model bench measures the cutoff at all 16 codes and
a 100 mV step at the code in use, and prints the step's CPU time on both
sides, and the statistics bench the noise in three bands, the offset sigma
and, at tt, HD3, and takes the calibration clock of every code for the
model. The model's parameters come from the two-ports, noise, transfer and
current offset of the transconductors, each drawn alone at its own width and
extracted, and the rest of nodes X and Y from the drawn core in place, so
every figure is a prediction: none is compared with the run that made its
parameter. Only model_cutoff is a row of the specification; the others are
the project's own. signoff's table calls the model rows "schematic", because
the two-port deck biases the blocks drawn alone from a schematic mid-rail
generator.

| Row | Limit | Worst figure | Corner | Source |
|---|---|---|---|---|
| Model cutoff against the transistors, worst of 16 codes | 4 % max | 0.90 % | ff_cold | model against extracted core |
| Model step response, RMS difference, no time shift | 3 % max | 0.94 % | ss_cold | model against extracted core |
| Model noise, worst of three bands, against .noise | 20 % max | 7.74 % | ff_hot | model against extracted core |
| Model offset sigma against all 60 filter samples | 20 % max | 14.3 % | ff_hot | model against extracted core |
| Model HD3 less the transistors', 300 mVpp, 30 MHz | -3 dB to 3 dB | 1.29 dB | tt | model against extracted core |

The offset row is met at its three corners (11.9 % at tt, 7.5 % at ss_cold,
14.3 % at ff_hot). The model follows the drawn fingers, while the filter
samples that judge it simulate merged fingers, about 8 % more offset, and a
60-sample sigma scatters by about 9 %, so the row has less margin than its
figures suggest (design review, note 4.35). The model runs the 100 mV step 25 to 40 times faster
than the transistors at a 10 ps step (0.32 s against 8.0 s of CPU at tt in a
run alone, and against 13.1 s in the CI run, where other runs shared the
machine).

The logic rows run once. The figures come from the same sign-off run.

| Row | Limit | Figure |
|---|---|---|
| Failed checks of the self-checking bench around the model | 0 | 0 of 334 |
| Unknown outputs after reset in Icarus | 0 | 0 (48 cases) |
| Routing and DRC violations after the stock flow (castor_seq with castor_cal) | 0 | 0 |
| Setup slack, slow and fast corners, 5 % derate | 0 ns min | 0.065 ns |
| Hold slack, slow and fast corners, 5 % derate | 0 ns min | 0.123 ns |

Seven planted faults are caught by the sign-off runs: gm_bit_swap (the 8-
and 4-finger cells on each other's code bit in schematic and layout, caught
by step_rise), damping_ratio_swap (the core's damping transconductor 1.83
instead of 1.38 times the integrators in schematic and layout, caught by
model_cutoff), cal_cross_own_side (the crossed damping wired to its own
side in schematic and layout, so nothing oscillates, caught by cal_start),
seq_ready_early (READY one settle cycle early, caught by sequencer_bench),
cal_last_trial (the search keeps its last trial, caught by cal_bench), in
signoff/castor_integ.toml integ_axis_contact (caught by LVS), and in
signoff/castor_core.toml core_code_contact (a via from the en3_buf spine
landing on GD's EN2 line, caught by LVS).

The datasheet is doc/datasheet.rst. The crossing runs outside CI are
recorded in doc/crossings.rst, and the design review and design notes in
doc/design_review.rst.

![castor_core layout](doc/castor_core.png)

The layout picture is made by `make layout-plot` from the GDS that
layout/castor_core.tcl draws. The same target draws doc/castor_integ.png.

![Response at every code](doc/response.png)

The plot is made by `make response` (ac bench at tt, extracted core).

## 4 Use

Two commands do all the work from a clone. The first runs the main job, the
ac bench at tt with the response at all 16 codes, and writes
doc/response.png. The second builds everything and passes the tests.

```
make response
make test
```

`make test` builds the leaf-cell netlists, the sequencer library, the
layouts and their merged netlists, runs the sequencer's Icarus and d_cosim
smoke tests, the tests of the bench measurement code, of the LU.b script, of the extraction
check, of the finger merging, of the flow's report reader, of the model
benches and of the HD3 record's code, measures the layouts' LU.b distance,
and then runs `signoff run` whole on
signoff/castor_integ.toml, signoff/castor_core.toml and
signoff/castor_gmc.toml. `.ci/run` runs the same command after installing
what it needs, and its last line gives the run's wall time and its CPU
seconds (user plus system of every process it started), against a budget of
7,200 CPU seconds.

A clean-clone run of .ci/run at commit 8cb1628, with an empty HOME and
PYTHON_EXE unset on an 8-core machine that other runs shared, took 3256 s of
wall time and 12,596 CPU seconds, and ended SIGNOFF PASS on all three
configurations. Every figure in section 3 comes from that run. The CPU
seconds are over the 7,200 s budget: the calibration benches, the two new
faults and the larger core more than doubled the run, and other runs on the
machine inflated each process's time (design review, note 4.41). On a
2-core machine this run would need about 105 minutes of CI's 120, so
trimming it is the next piece of work.

Longer runs are make targets outside CI. Their results are committed.

| Target | Runs | Writes |
|---|---|---|
| `make model-params` | Statistics bench at every corner | model/params/CORNER/castor_gmc_params.svh |
| `make model-records` | Model bench at every corner | doc/records/cutoff_steps.rst and cutoff_corners.png |
| `make datasheet-plots` | wake and statistics benches at tt | doc/wake.png and doc/noise.png |
| `make hd3-blocks` | HD3 at tt with one block at a time replaced by a linear equivalent (diagnosis only; the committed record was made before the core was drawn and was not rerun) | doc/records/hd3_blocks.rst |
| `make schematic-plots` | xschem's SVG export of the five leaf cells | doc/castor_dta_sch.png, doc/castor_buf_sch.png, doc/castor_midrail_sch.png, doc/castor_gate_sch.png, doc/castor_squarer_sch.png |
| `make model-speed` | Model bench at tt and ss_cold, then the model's step at 10 ps, 20 ps and 40 ps | doc/records/model_speed.rst |
| `python3 doc/cal_method.py PARAMS OUT [SOURCE]` | The calibration method from the model's node equations | doc/records/cal_method.rst |
| `make crossings` | Shortest benches at the corner crossings | build/crossings, summarised in doc/crossings.rst |
| `make flow`, `make seq-bench`, `make seq-reset`, `make cal-bench` | The sequencer's flow and testbenches alone | build/flow, build/rtl |

## 5 Tools

The project needs these tools on the path, with the IHP SG13G2 kit under
PDK_ROOT.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | Every bench, with the kit's PSP models |
| xschem | Netlists the leaf cells and exports their pictures |
| rsvg-convert | Turns xschem's SVG export into the schematic pictures (Debian librsvg2-bin and fonts-dejavu-core, outside CI) |
| Verilator | Builds the sequencer for ngspice d_cosim (through vlnggen) |
| Icarus Verilog | Sequencer smoke, reset and self-checking tests, the calibration bench, the model bench and the calibrated cutoff bench |
| OpenROAD, Yosys | The kit's stock flow for the sequencer (OpenROAD flow scripts under FLOW_HOME) |
| Magic | Draws castor_core, castor_integ and the transconductor blocks from layout/ with the kit's device generators |
| KLayout, Netgen | Run by signoff for DRC and LVS; KLayout's Python module (in $PYTHON_EXE) for the LU.b script and the layout picture |
| Python 3 | Model bench (NumPy), plots (matplotlib, installed by `make response`) |

The sequencer runs in ngspice through d_cosim built with Verilator rather
than Icarus, because an Icarus (ivlng) instance cannot start again after the
first analysis, and the benches search their code with .ac before the
transient.

## 6 Files

| Folder | Contents |
|---|---|
| cells/ | xschem leaf-cell schematics and symbols, drawn with wires, each size explained beside its device |
| netlist/ | Hand-written SPICE levels: castor_gm, castor_gmx, castor_integ, castor_cmfb, castor_core, castor_gmc, and the transconductor blocks drawn alone |
| layout/ | Magic Tcl scripts that draw castor_core, castor_integ and each transconductor width alone, on shared drawing procedures |
| rtl/ | Wake-up sequencer, calibration logic and their d_cosim wrapper |
| model/ | Real-number model and its parameter files for each corner |
| flow/ | Stock OpenROAD flow run of the sequencer, its SDC and report reader |
| benches/ | ngspice benches and their measurement includes |
| signoff/ | Sign-off configurations, locked limits and the pending list |
| crossings/ | Configuration of the corner crossings, run by `make crossings` outside CI |
| tools/ | Leaf-cell netlisting, LU.b distance, finger merging of extracted netlists and extraction checks |
| records/ | Diagnostic configuration and decks of the HD3-by-block record, outside CI |
| tests/ | Measurement, LU.b, extraction-check, finger-merging, flow-reader and model-bench tests, sequencer testbenches, planted faults |
| doc/ | Datasheet, design review and notes, crossing results, model records, plots and their scripts |
