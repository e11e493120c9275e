#!/usr/bin/env bash
# MAJ3 yardstick area
#
# Maps a three-input majority onto the typical Liberty of the IHP SG13G2
# standard cells with Yosys and ABC, and prints the area of the cells that
# ABC chose. The Yosys log goes to build/yardstick/maj3.log.

set -euo pipefail

# Stop with a message
fail() {
    echo "yardstick: error: $*" >&2
    exit 1
}

# Go to the repository root
cd "$(dirname "$0")/../.."

# Find the typical Liberty file
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
[[ -f $liberty ]] || fail "no Liberty file at $liberty"

# Name the outputs
build=build/yardstick
script=$build/maj3.ys
log=$build/maj3.log
statistics=$build/maj3.stat

# Clear old outputs
mkdir -p "$build"
rm -f "$script" "$log" "$statistics"

# Write the Liberty path into the script
echo "yardstick: writing $script with $liberty"
sed "s|@LIBERTY@|$liberty|g" flow/yardstick/maj3.ys > "$script"

# Run Yosys and ABC
echo "yardstick: running yosys, log in $log"
yosys -q -l "$log" -s "$script" || fail "yosys failed, see $log"

# Read the stat output
echo "yardstick: reading $statistics"
[[ -s $statistics ]] || fail "yosys wrote no stat output to $statistics"

# Parse the cells and the area
total_pattern='^ *([0-9]+) +[0-9.]+ +cells$'
cell_pattern='^ *([0-9]+) +[0-9.]+ +([A-Za-z0-9_]+)$'
area_pattern="^ *Chip area for module '.MAJ3_1': ([0-9.]+)$"

total=""
area=""
cells=""
counted=0
in_cells=false
while IFS= read -r line; do
    if [[ $line =~ $area_pattern ]]; then
        area=${BASH_REMATCH[1]}
        in_cells=false
    elif [[ $line == *"Chip area"* ]]; then
        fail "cannot parse area line: '$line'"
    elif [[ $line =~ $total_pattern ]]; then
        total=${BASH_REMATCH[1]}
        in_cells=true
    elif $in_cells && [[ -z ${line// /} ]]; then
        in_cells=false
    elif $in_cells; then
        [[ $line =~ $cell_pattern ]] || fail "cannot parse cell line: '$line'"
        cells+="${cells:+,}${BASH_REMATCH[2]}x${BASH_REMATCH[1]}"
        counted=$((counted + BASH_REMATCH[1]))
    fi
done < "$statistics"

# Check what was read
[[ -n $total ]] || fail "no cell total in $statistics"
[[ -n $cells ]] || fail "no cells in $statistics"
[[ $counted -eq $total ]] || fail "cell counts add up to $counted, not $total"
[[ -n $area ]] || fail "no chip area line in $statistics"
[[ $area =~ [1-9] ]] || fail "chip area is zero in $statistics"

# Print the result
echo "yardstick: MAJ3_1 area_um2=$area cells=$cells"
