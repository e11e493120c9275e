#!/usr/bin/env bash
# Yardstick areas on the kit's cells
#
# Maps the Verilog model of each cell named on the command line onto the
# typical Liberty of the IHP SG13G2 standard cells with Yosys and ABC, one
# run per cell, and prints the area of the cells that ABC chose. Each cell's
# script, log, stat output and mapped netlist go to build/yardstick.

set -euo pipefail

# Stop with a message
fail() {
    echo "yardstick: error: $*" >&2
    exit 1
}

# Go to the repository root
cd "$(dirname "$0")/../.."

# Check the cell names and their models
[[ $# -gt 0 ]] || fail "name at least one cell"
for cell in "$@"; do
    [[ $cell =~ ^[A-Za-z][A-Za-z0-9_]*$ ]] || fail "bad cell name '$cell'"
    [[ -f cells/$cell.v ]] || fail "no Verilog model cells/$cell.v for $cell"
done

# Find the typical Liberty file
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
[[ -f $liberty ]] || fail "no Liberty file at $liberty"

# Clear old outputs
build=build/yardstick
rm -rf "$build"
mkdir -p "$build"

# Read one cell's stat output into area and cells
read_statistics() {
    local cell=$1 statistics=$2

    # Match the section, total, cell and area lines
    local section_pattern='^=== (.*) ===$'
    local total_pattern='^ *([0-9]+) +[0-9.]+ +cells$'
    local cell_pattern='^ *([0-9]+) +[0-9.]+ +([A-Za-z0-9_]+)$'
    local area_pattern="^ *Chip area for module '.$cell': ([0-9]+(\.[0-9]+)?)$"
    local section="" total="" counted=0 in_cells=false line

    # Walk the lines
    area=""
    cells=""
    while IFS= read -r line; do
        if [[ $line =~ $section_pattern ]]; then
            [[ ${BASH_REMATCH[1]} == "$cell" ]] || fail "unexpected stat section '${BASH_REMATCH[1]}' in $statistics"
            [[ -z $section ]] || fail "second stat section for $cell in $statistics"
            section=$cell
        elif [[ $line =~ $area_pattern ]]; then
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
    [[ -n $section ]] || fail "no stat section for $cell in $statistics"
    [[ -n $total ]] || fail "no cell total in $statistics"
    [[ -n $cells ]] || fail "no cells in $statistics"
    [[ $counted -eq $total ]] || fail "cell counts add up to $counted, not $total, in $statistics"
    [[ -n $area ]] || fail "no chip area line in $statistics"
    [[ $area =~ [1-9] ]] || fail "chip area is zero in $statistics"
}

# Map each cell in its own Yosys run
for cell in "$@"; do
    script=$build/$cell.ys
    log=$build/$cell.log
    statistics=$build/$cell.stat

    # Write the cell and the Liberty path into the script
    echo "yardstick: writing $script with $liberty"
    sed -e "s|@CELL@|$cell|g" -e "s|@LIBERTY@|$liberty|g" flow/yardstick/map.ys > "$script"

    # Run Yosys and ABC
    echo "yardstick: running yosys on $cell, log in $log"
    yosys -q -l "$log" -s "$script" || fail "yosys failed on $cell, see $log"

    # Read the stat output
    echo "yardstick: reading $statistics"
    [[ -s $statistics ]] || fail "yosys wrote no stat output to $statistics"
    read_statistics "$cell" "$statistics"

    # Print the result
    echo "yardstick: $cell area_um2=$area cells=$cells"
done
