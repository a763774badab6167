#!/bin/sh
# ============================================================================
# seq_model.sh   Runs the sequencer and filter model testbench
# ============================================================================

cd "$(dirname "$0")/../.." || exit 1
exec sh tests/rtl/run_tb.sh seq_model_tb failures 600 -I model/params/tt \
    tests/rtl/seq_model_tb.sv rtl/castor_seq.sv rtl/castor_cal.sv model/castor_gmc_model.sv
