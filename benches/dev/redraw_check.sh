#!/bin/sh
# Compares each named cell's netlist at git revision BASE with its current one; run after make netlist.
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
base=${1:?usage: redraw_check.sh BASE CELL...}
shift
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/xschem" "$HOME/.xschem"

status=0
for cell in "$@"; do
  git -C "$root" show "$base:xschem/$cell.sch" > "$work/xschem/$cell.sch"
  xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" --tcl 'set undo_type memory' \
    -o "$work" -N "$cell.spice" "$work/xschem/$cell.sch" > "$work/$cell.log" 2>&1
  python3 "$root/benches/dev/same_circuit.py" "$work/$cell.spice" "$root/build/xschem/$cell.spice" "$cell" || status=1
done
exit $status
