#!/bin/sh
# ============================================================================
# seq_reset.sh   Runs the sequencer reset testbench
# ============================================================================

cd "$(dirname "$0")/../.." || exit 1
exec sh tests/rtl/run_tb.sh seq_reset_tb unknown_outputs 120 \
    tests/rtl/seq_reset_tb.sv rtl/castor_seq.sv rtl/castor_cal.sv
