#!/usr/bin/env bash
# Run one layout script in batch Magic inside build/layout, where every cell is saved.
set -euo pipefail
script=$(realpath "$1")
cell=$(basename "$script" .tcl)
mkdir -p build/layout
cd build/layout
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$script" </dev/null >"$cell.log" 2>&1 || {
  tail -20 "$cell.log" >&2; exit 1; }
[ -s "$cell.gds" ] || { echo "magic: $script wrote no $cell.gds" >&2; tail -20 "$cell.log" >&2; exit 1; }
