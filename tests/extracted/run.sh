#!/bin/sh
# ============================================================================
# run.sh   Tests of tools/check_extracted.sh
# ============================================================================
# Each line of expected.txt names a case folder, the exit status and the
# printed line, or - where nothing may be printed on stdout. A case's file
# logic lists the benches it leaves out.

cd "$(dirname "$0")/../.." || exit 1
cases=tests/cases/extracted
passed=0
failed=0

while read -r name status line; do
    [ -n "$name" ] || continue
    logic=""
    [ -f "$cases/$name/logic" ] && logic=$(cat "$cases/$name/logic")
    output=$(tools/check_extracted.sh "$cases/$name/spec" castor_integ $logic 2> /dev/null)
    actual=$?
    [ "$line" = "-" ] && line=""
    if [ "$actual" -eq "$status" ] && [ "$output" = "$line" ]; then
        echo "PASS $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name: exit $actual, printed '$output'; expected exit $status, '$line'"
        failed=$((failed + 1))
    fi
done < "$cases/expected.txt"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
