#!/bin/sh
# ============================================================================
# run.sh   Runs the measurement include tests
# ============================================================================

NGSPICE=${NGSPICE:-ngspice}
ERRORS='^(Error|ERROR|Warning from checkvalid)|failed!|aborted'

cd "$(dirname "$0")/../.." || exit 1
logs=$(mktemp -d) || exit 1
trap 'rm -rf "$logs"' EXIT

passed=0
failed=0

pass() {
    echo "PASS $*"
    passed=$((passed + 1))
}

fail() {
    echo "FAIL $*"
    failed=$((failed + 1))
}

# Decks run from the project root so that benches/*.inc resolves. stdbuf
# keeps stdout and stderr in order in the log, which the reject_ decks need.
for deck in tests/cases/measure/*.sp; do
    [ -f "$deck" ] || continue
    name=$(basename "$deck" .sp)
    log=$logs/$name.log
    timeout 120 stdbuf -oL -eL "$NGSPICE" -b "$deck" > "$log" 2>&1
    status=$?

    if [ "$status" -eq 124 ]; then
        fail "$name timed out after 120 s"
        continue
    fi
    if [ "$status" -gt 1 ]; then
        fail "$name ngspice exit status $status"
        continue
    fi

    # reject decks pass only on an error raised after their READY line
    case $name in
    reject_*)
        if ! grep -qx "READY $name" "$log"; then
            fail "$name did not reach the include"
        elif sed -n "/^READY $name\$/,\$p" "$log" | grep -Eq "$ERRORS"; then
            pass "$name"
        else
            fail "$name ran clean"
        fi
        continue
        ;;
    esac

    verdicts=$(grep -E '^(PASS|FAIL) ' "$log")
    if [ -n "$verdicts" ]; then
        echo "$verdicts"
        passed=$((passed + $(echo "$verdicts" | grep -c '^PASS ')))
        failed=$((failed + $(echo "$verdicts" | grep -c '^FAIL ')))
    fi
    error=$(grep -E "$ERRORS" "$log" | head -n 1)
    if [ -n "$error" ]; then
        fail "$name $error"
    elif [ -z "$verdicts" ]; then
        fail "$name gave no verdict"
    fi
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
