#!/usr/bin/env bash
# Usage: scripts/xschem_netlist.sh SCHEMATIC OUTPUT
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 SCHEMATIC OUTPUT" >&2
    exit 2
fi

schematic=$(realpath "$1")
output=$(realpath -m "$2")
rc="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/xschem/xschemrc"
[ -f "$schematic" ] || { echo "$0: no schematic $1" >&2; exit 1; }
[ -f "$rc" ] || { echo "$0: no xschemrc at $rc" >&2; exit 1; }

# xschem writes its own settings under HOME, which CI leaves empty
mkdir -p "$HOME/.xschem"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# the schematic's own folder holds the symbols of its subcircuits
cd "$work"
xschem -n -s -q -x --rcfile "$rc" --tcl 'set undo_type memory' \
    --tcl "append XSCHEM_LIBRARY_PATH \":$(dirname "$schematic")\"" \
    -o "$work" -N netlist.spice "$schematic" > xschem.log 2>&1 || true

if [ ! -s netlist.spice ]; then
    cat xschem.log >&2
    echo "$0: xschem wrote no netlist for $1" >&2
    exit 1
fi

mkdir -p "$(dirname "$output")"
cp netlist.spice "$output"
