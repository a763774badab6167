#!/bin/sh
# ============================================================================
# seq_reset.sh   Runs the sequencer reset testbench
# ============================================================================

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
FIGURE='^unknown_outputs = [0-9][0-9]*$'

cd "$(dirname "$0")/../.." || exit 1
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

if ! "$IVERILOG" -g2012 -Wall -s seq_reset_tb -o "$work/seq_reset_tb.vvp" \
        tests/rtl/seq_reset_tb.sv rtl/castor_seq.sv; then
    echo "seq_reset: compilation failed" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

timeout 120 "$VVP" -n "$work/seq_reset_tb.vvp" > "$work/run.log" 2>&1
status=$?
cat "$work/run.log"

if [ "$status" -eq 124 ]; then
    echo "seq_reset: simulation timed out after 120 s" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    echo "seq_reset: vvp exit status $status" >&2
    exit 1
fi

# The figure is printed only just before $finish, so it also shows that the
# run reached the end.
if [ "$(grep -c "$FIGURE" "$work/run.log")" -ne 1 ]; then
    echo "seq_reset: no single unknown_outputs line in the log" >&2
    exit 1
fi
