#!/bin/sh
# Stands in for Magic: writes the cell's GDS, then fails
mkdir -p build/gds
printf 'not a layout\n' >"build/gds/$CELL.gds"
exit 1
