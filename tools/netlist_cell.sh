#!/usr/bin/env bash
# ============================================================================
# netlist_cell.sh   Netlists one xschem leaf cell for ngspice
# ============================================================================
# Usage: tools/netlist_cell.sh CELL OUTDIR
# xschem writes a cell's parameters on its .subckt line only when it netlists
# the cell below a parent, so a one-instance parent is made for it here.
set -euo pipefail

cell=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

mkdir -p "$out" "${HOME:-/tmp}/.xschem"
cat > "$work/top_$cell.sch" <<SCH
v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {$root/cells/$cell.sym} 0 0 0 0 {name=x1}
SCH

export PDK=ihp-sg13g2
xschem --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" --tcl 'set undo_type memory' \
    -n -s -q -x -o "$work" "$work/top_$cell.sch" > "$work/log" 2>&1 || true

# xschem exits non-zero for the open pins of the one-instance parent, so the
# netlist itself is checked instead.
[ -s "$work/top_$cell.spice" ] || { cat "$work/log"; echo "xschem wrote no netlist for $cell" >&2; exit 1; }

awk -v cell="$cell" '
    tolower($1) == ".subckt" && $2 == cell { keep = 1 }
    keep { print }
    keep && tolower($1) == ".ends" { keep = 0; found = 1 }
    END { exit found ? 0 : 1 }
' "$work/top_$cell.spice" > "$out/$cell.spice.tmp" || { echo "no .subckt $cell in the xschem netlist" >&2; exit 1; }
grep -q "^X" "$out/$cell.spice.tmp" || { echo "$cell: the netlist has no devices" >&2; exit 1; }
{ echo "* $cell: netlisted by tools/netlist_cell.sh from cells/$cell.sch"; cat "$out/$cell.spice.tmp"; } > "$out/$cell.spice"
rm "$out/$cell.spice.tmp"
