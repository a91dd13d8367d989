#!/bin/sh
set -eu

cell=${1:?usage: xschem/netlist.sh CELL [DIR]}
here=$(cd "$(dirname "$0")" && pwd)
out=${2:-$here/../build/netlist}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "$HOME/.xschem"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PDK=ihp-sg13g2
export XSCHEM_USER_LIBRARY_PATH="$here"
rm -f "$out/$cell.spice"

# undo in memory, so runs that start together do not share the undo folder
if ! xschem -n -s -q -x -r \
    --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$out" -N "$cell.spice" "$here/$cell.sch" > "$out/$cell.log" 2>&1 ||
    [ ! -s "$out/$cell.spice" ] || grep -q 'IS MISSING' "$out/$cell.spice"; then
  cat "$out/$cell.log" >&2
  rm -f "$out/$cell.spice"
  echo "netlist.sh: no netlist of $cell" >&2
  exit 1
fi
