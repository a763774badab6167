#!/bin/sh
# ============================================================================
# run.sh   Runs the stock flow on the sequencer, prints its figures
# ============================================================================

set -u

cd "$(dirname "$0")/.." || exit 1
root=$(pwd -P)

fail() {
    echo "flow: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME names no flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || fail "PDK_ROOT holds no ihp-sg13g2"

cap=${FLOW_MAX_CORES:-3}
cores=${NUM_CORES:-$(nproc)}
case "$cap$cores" in
*[!0-9]*) fail "NUM_CORES ($cores) and FLOW_MAX_CORES ($cap) must be whole numbers" ;;
esac
[ "$cores" -gt "$cap" ] && cores=$cap
[ "$cores" -ge 1 ] || fail "NUM_CORES must be at least 1"

work=$root/build/flow
run=ihp-sg13g2/castor_seq/base
log=$work/flow.log

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# A fresh folder, so that no report of an earlier run can stand in. Yosys's
# abc can hang where TMPDIR is long, hence /tmp. A calling make's flags stay
# out of the flow's own make.
rm -rf "$work"
mkdir -p "$work" || fail "can't make $work"

start=$(date +%s)
(
    cd "$work" &&
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$cores" \
        finish drc
) > "$log" 2>&1
status=$?
end=$(date +%s)

if [ "$status" -ne 0 ]; then
    tail -n 30 "$log" >&2
    fail "the flow stopped (exit $status); see $log"
fi
echo "flow: finished in $((end - start)) s on $cores cores" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

python3 flow/flow_figures.py \
    "$work/logs/$run/5_2_route.json" \
    "$work/reports/$run/6_drc.lyrdb" \
    "$work/reports/$run/6_corner_slack.rpt" \
    slow fast || fail "the reports can't be read"
