#!/bin/sh
# ============================================================================
# seq_model.sh   Runs the sequencer and filter model testbench
# ============================================================================

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
FIGURE='^failures = [0-9][0-9]*$'

cd "$(dirname "$0")/../.." || exit 1
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

if ! "$IVERILOG" -g2012 -Wall -I model/params/tt -s seq_model_tb \
        -o "$work/seq_model_tb.vvp" \
        tests/rtl/seq_model_tb.sv rtl/castor_seq.sv model/castor_gmc_model.sv; then
    echo "seq_model: compilation failed" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

timeout 600 "$VVP" -n "$work/seq_model_tb.vvp" > "$work/run.log" 2>&1
status=$?
cat "$work/run.log"

if [ "$status" -eq 124 ]; then
    echo "seq_model: simulation timed out after 600 s" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    echo "seq_model: vvp exit status $status" >&2
    exit 1
fi

# The figure is printed only just before $finish, so it also shows that the
# run reached the end.
if [ "$(grep -c "$FIGURE" "$work/run.log")" -ne 1 ]; then
    echo "seq_model: no single failures line in the log" >&2
    exit 1
fi
