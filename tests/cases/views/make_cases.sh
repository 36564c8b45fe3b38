#!/usr/bin/env bash
#-----------------------------------------------------------------------
# make_cases.sh   generator of the bad-input cases of views.test
#-----------------------------------------------------------------------
# Writes each case folder from the committed inv_x2 layout and
# schematic.  A case folder holds files that replace the project's at
# the same paths, and 'remove', a list of project paths to delete.
# The .mag files of these cases are written by this script.

set -euo pipefail
here="$(cd "$(dirname "$0")" && pwd)"
root="$(cd "$here/../../.." && pwd)"
mag="$root/mag/inv_x2.mag"
schematic="$root/spice/inv_x2.spice"

# truncated: the first half of the layout, as a cut-off copy leaves it
mkdir -p "$here/truncated/mag"
lines=$(wc -l < "$mag")
head -n $((lines / 2)) "$mag" > "$here/truncated/mag/inv_x2.mag"

# format_error: one rect line with a word where a number belongs
mkdir -p "$here/format_error/mag"
sed '0,/^rect 92 216 160 262$/s//rect 92 216 x 262/' "$mag" > "$here/format_error/mag/inv_x2.mag"
cmp -s "$mag" "$here/format_error/mag/inv_x2.mag" && { echo "format_error: no line changed" >&2; exit 1; }

# unknown_layer: a layer name that the kit's technology file lacks
mkdir -p "$here/unknown_layer/mag"
sed 's/^<< pmos >>$/<< pmosx >>/' "$mag" > "$here/unknown_layer/mag/inv_x2.mag"
cmp -s "$mag" "$here/unknown_layer/mag/inv_x2.mag" && { echo "unknown_layer: no line changed" >&2; exit 1; }

# lvs_mismatch: the schematic's PMOS 1.00 um wide against 1.08 um drawn
mkdir -p "$here/lvs_mismatch/spice"
{
    echo "* test case of views.test, written by make_cases.sh: PMOS 1.00 um wide, 1.08 um drawn"
    sed '0,/w=1.08u/s//w=1.00u/' "$schematic"
} > "$here/lvs_mismatch/spice/inv_x2.spice"

# no_schematic: buf_x4 without its schematic
mkdir -p "$here/no_schematic"
echo "spice/buf_x4.spice" > "$here/no_schematic/remove"
