#!/bin/sh
# build_cell.sh CELL OUTDIR: run a cell's layout generator in Magic batch
set -e
cell=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
cd "$out"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$root/layout/run_cell.tcl" "$root/cells/$cell/$cell.tcl" "$out" </dev/null
test -s "$out/gds/$cell.gds"
