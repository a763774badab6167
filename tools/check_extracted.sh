#!/usr/bin/env bash
# ============================================================================
# check_extracted.sh   Every sign-off run simulated the drawn cell
# ============================================================================
# Usage: tools/check_extracted.sh RUN_DIR CELL [LOGIC_BENCH ...]
# RUN_DIR is a configuration's spec folder (build/signoff/NAME/spec). Each
# run folder below it holds the cells.spice that signoff simulated. The
# benches named after CELL simulate logic alone, so their runs are left out.
set -u

run_dir=${1:?usage: check_extracted.sh RUN_DIR CELL [LOGIC_BENCH ...]}
cell=${2:?usage: check_extracted.sh RUN_DIR CELL [LOGIC_BENCH ...]}
shift 2
logic_benches=" $* "

[ -d "$run_dir" ] || { echo "check_extracted: no folder $run_dir" >&2; exit 2; }

runs=0
missing=0
while IFS= read -r netlist; do
    bench=$(basename "$(dirname "$(dirname "$netlist")")")
    case "$logic_benches" in
    *" $bench "*) continue ;;
    esac
    runs=$((runs + 1))

    # signoff heads Magic's extraction of a cell with its own comment line,
    # and a netlist of the project's own (fingers merged) with another one
    # and the cell's name. That one is taken only where its block also holds
    # wiring capacitors and MOS drain areas, which a schematic lacks.
    if ! awk -v cell="$cell" '
        previous == "* " cell ", extracted by Magic" && tolower($1) == ".subckt" && $2 == cell { found = 1 }
        before == "* " cell ", extracted by the project" && previous == "* " cell \
            && tolower($1) == ".subckt" && $2 == cell { inside = 1; wires = 0; areas = 0 }
        inside && toupper(substr($1, 1, 1)) == "C" { wires = 1 }
        inside && toupper(substr($1, 1, 1)) == "X" && / [aA][dD]=/ { areas = 1 }
        inside && tolower($1) == ".ends" { if (wires && areas) found = 1; inside = 0 }
        { before = previous; previous = $0 }
        END { exit found ? 0 : 1 }
    ' "$netlist"; then
        echo "check_extracted: $cell is not extracted in $netlist" >&2
        missing=$((missing + 1))
    fi
done < <(find "$run_dir" -mindepth 3 -maxdepth 3 -name cells.spice | sort)

[ "$runs" -gt 0 ] || { echo "check_extracted: no run folder under $run_dir" >&2; exit 2; }
echo "extracted.runs = $((runs - missing)) of $runs"
[ "$missing" -eq 0 ]
