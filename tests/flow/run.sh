#!/bin/sh
# ============================================================================
# run.sh   Tests of the flow's figure reader
# ============================================================================
# Each line of expected.txt names a case folder and the exit status, then the
# three figures, or - where nothing may be printed on stdout. A case folder
# holds the reports that the reader is given; a missing one is left out.

cd "$(dirname "$0")/../.." || exit 1
cases=tests/cases/flow
passed=0
failed=0

while read -r name status violations setup hold; do
    case $name in
    "" | "#"*) continue ;;
    esac
    dir=$cases/$name
    if [ ! -d "$dir" ]; then
        echo "FAIL $name: no case folder"
        failed=$((failed + 1))
        continue
    fi
    output=$(python3 flow/flow_figures.py "$dir/route.json" "$dir/drc.lyrdb" \
        "$dir/corner_slack.rpt" slow fast 2> /dev/null)
    actual=$?
    if [ "$violations" = "-" ]; then
        expected=""
    else
        expected=$(printf 'route_violations = %s\nsetup_slack_ns = %s\nhold_slack_ns = %s' \
            "$violations" "$setup" "$hold")
    fi
    if [ "$actual" -eq "$status" ] && [ "$output" = "$expected" ]; then
        echo "PASS $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name: exit $actual, printed '$output'; expected exit $status, '$expected'"
        failed=$((failed + 1))
    fi
done < "$cases/expected.txt"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
