# ============================================================================
# castor_seq.sdc   Timing constraints of the wake-up sequencer
# ============================================================================
# One 250 MHz clock. Port delays are fractions of the period; the outputs
# drive the filter's analog controls next to the block.

current_design castor_seq

set clk_period 4.0
set io_pct     0.2
set io_delay   [expr {$clk_period * $io_pct}]

create_clock -name clk -period $clk_period [get_ports clk]

# 5% derates, early and late, on cell and net delays
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set async_inputs [get_ports {rst_n pd}]
set code_inputs  [get_ports {code[*]}]
set outputs      [get_ports {en[*] pre mid_en ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# code is quasi-static but is still timed as a clocked input, with a hold
# check from the edge itself
set_input_delay  -clock clk -max $io_delay $code_inputs
set_input_delay  -clock clk -min 0.0       $code_inputs
set_input_delay  -clock clk -max $io_delay $async_inputs
set_input_delay  -clock clk -min 0.0       $async_inputs
set_output_delay -clock clk -max $io_delay $outputs
set_output_delay -clock clk -min 0.0       $outputs

# ----------------------------------------------------------------------------
# Asynchronous paths
# ----------------------------------------------------------------------------

# The RTL marks the paths from pd through clear_n as asynchronous (timing
# exception), and rst_n joins them in the same gate: they reach every
# register's clear or preset and, unclocked, the outputs mid_en and pre. The
# pd synchroniser resolves the release, so only a bound stays: the release
# reaches every register, and mid_en and pre, within one period. No hold or
# removal check is kept on these paths.
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
