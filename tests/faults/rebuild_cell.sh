#!/usr/bin/env bash
# Rebuilds and extracts one cell after a fault patch: bash tests/faults/rebuild_cell.sh CELL
set -euo pipefail

cell=${1:?usage: rebuild_cell.sh CELL}
stamp=build/fault_stamp_$cell
mkdir -p build
touch "$stamp"
sleep 1

# A view left from the clean build would hide the fault
rm -f "build/gds/$cell.gds" "build/lef/$cell.lef" "build/mag/$cell.mag" "build/extracted/$cell.spice"
make "build/gds/$cell.gds"
signoff extract signoff/evertemp.toml "$cell"

for view in "build/gds/$cell.gds" "build/lef/$cell.lef" "build/extracted/$cell.spice"; do
    if [ ! "$view" -nt "$stamp" ]; then
        echo "rebuild_cell: $view was not rebuilt" >&2
        exit 1
    fi
done
