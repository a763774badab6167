# ============================================================================
# castor_seq.sdc   Timing constraints of the wake-up and calibration sequencer
# ============================================================================
# The 250 MHz clock, and the oscillator clock of the calibration at its
# fastest (ff_cold, code 15). Port delays are fractions of the clock period;
# the outputs drive the filter's analog controls next to the block.

current_design castor_seq

set clk_period 4.0
set osc_period 2.83
set io_pct     0.2
set io_delay   [expr {$clk_period * $io_pct}]

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name osc -period $osc_period [get_ports osc]

# 5% derates, early and late, on cell and net delays
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set async_inputs   [get_ports {rst_n pd}]
set clocked_inputs [get_ports {code[*] cal_req bg_en}]
set outputs        [get_ports {en[*] pre mid_en ready cal cal_busy cal_code[*] cal_valid}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# code and bg_en are quasi-static but are still timed as clocked inputs,
# with cal_req, and with a hold check from the edge itself
set_input_delay  -clock clk -max $io_delay $clocked_inputs
set_input_delay  -clock clk -min 0.0       $clocked_inputs
set_input_delay  -clock clk -max $io_delay $async_inputs
set_input_delay  -clock clk -min 0.0       $async_inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0       $outputs

# ----------------------------------------------------------------------------
# Asynchronous paths
# ----------------------------------------------------------------------------

# The RTL marks the paths from pd through clear_n and run_clear_n as
# asynchronous (timing exception), and rst_n joins them in the same gates:
# they reach every register's clear or preset, the calibration's pd
# synchroniser and, unclocked, the outputs mid_en and pre. The synchronisers
# resolve the release, so only a bound stays: the release reaches every
# register, and mid_en and pre, within one period. No hold or removal check
# is kept on these paths.
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Calibration clock crossing
# ----------------------------------------------------------------------------

# The oscillator drives only the divider. Its last stage is sampled by the
# first of two synchroniser flops on clk, the one path between the clocks.
# The groups also cut the clear of the divider from pd and rst_n, which is
# released only while cal is low and the oscillator is stopped.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]
