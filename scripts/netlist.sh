#!/usr/bin/env bash
# Netlist one xschem schematic as a .subckt with the kit's xschemrc.
set -euo pipefail
schematic=$1
out_dir=$2
name=$(basename "$schematic" .sch)
mkdir -p "$out_dir"
export HOME=${XSCHEM_HOME:-$(mktemp -d)}
mkdir -p "$HOME/.xschem"
xschem -n -s -q -x --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -o "$out_dir" -N "$name.spice" "$schematic" >/dev/null
grep -q "^\.subckt $name " "$out_dir/$name.spice" || { echo "netlist: no .subckt $name in $out_dir/$name.spice" >&2; exit 1; }
