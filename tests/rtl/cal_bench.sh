#!/bin/sh
# ============================================================================
# cal_bench.sh   Runs the calibration testbenches and sums their failures
# ============================================================================
# castor_cal alone at every corner's table, then castor_seq on the model at
# tt. Each run must print its own figure, or the bench prints none.

cd "$(dirname "$0")/../.." || exit 1

figure() {
    printf '%s\n' "$1" | sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p"
}

sweep=$(sh tests/rtl/run_tb.sh cal_sweep_tb sweep_failures 300 -I model/params \
    tests/rtl/cal_sweep_tb.sv rtl/castor_cal.sv)
status=$?
printf '%s\n' "$sweep"
[ "$status" -eq 0 ] || exit 1

runs=$(sh tests/rtl/run_tb.sh cal_model_tb run_failures 300 -I model/params/tt \
    tests/rtl/cal_model_tb.sv rtl/castor_seq.sv rtl/castor_cal.sv model/castor_gmc_model.sv)
status=$?
printf '%s\n' "$runs"
[ "$status" -eq 0 ] || exit 1

echo "failures = $(( $(figure "$sweep" sweep_failures) + $(figure "$runs" run_failures) ))"
