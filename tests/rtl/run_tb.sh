#!/bin/sh
# ============================================================================
# run_tb.sh   Builds and runs one sequencer testbench in Icarus
# ============================================================================
# Usage: run_tb.sh TOP FIGURE TIMEOUT_S [IVERILOG OPTIONS AND SOURCES]
# Prints the run's log and exits non-zero unless the run finished and
# printed exactly one "FIGURE = N" line.

IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}

[ "$#" -ge 4 ] || { echo "usage: run_tb.sh TOP FIGURE TIMEOUT_S SOURCES..." >&2; exit 1; }
top=$1
figure=$2
limit=$3
shift 3

cd "$(dirname "$0")/../.." || exit 1
work=$(mktemp -d) || exit 1
trap 'rm -rf "$work"' EXIT

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

if ! "$IVERILOG" -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@"; then
    echo "$top: compilation failed" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

timeout "$limit" "$VVP" -n "$work/$top.vvp" > "$work/run.log" 2>&1
status=$?
cat "$work/run.log"

if [ "$status" -eq 124 ]; then
    echo "$top: simulation timed out after $limit s" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    echo "$top: vvp exit status $status" >&2
    exit 1
fi

# The figure is printed only just before $finish, so it also shows that the
# run reached the end.
if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$work/run.log")" -ne 1 ]; then
    echo "$top: no single $figure line in the log" >&2
    exit 1
fi
