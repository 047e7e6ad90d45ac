#!/usr/bin/env bash
# Sizing sweep of the precharge cell
#
# Usage: bash doc/column/precharge_sweep.sh [CORNER]
# For each point it writes build/column/sweep/NAME.spice, a copy of
# build/netlist/precharge.spice with the total width and finger count of the
# precharge pair (MP1, MP2) and of the equaliser (MEQ) changed, runs the
# precharge bench on it at CORNER (ss_cold unless given) and prints one line:
#   NAME min=shortest_phase_ns rated=rated_phase_ns
# A point whose figures are missing prints empty fields; its log under
# build/signoff/column_cells.sim.precharge/ says why. Every signoff sim of
# doc/column/cells.toml empties that folder first, so run no other beside it.
set -euo pipefail
cd "$(dirname "$0")/../.."

corner=${1:-ss_cold}
base=build/netlist/precharge.spice
out=build/column/sweep
if [ ! -s "$base" ]; then
    echo "no $base; run make build/netlist/precharge.spice" >&2
    exit 1
fi
if [ ! -s build/benches/precharge.spice ]; then
    echo "no build/benches/precharge.spice; run make build/benches/precharge.spice" >&2
    exit 1
fi
mkdir -p "$out"

# Each point is "NAME PAIR_W PAIR_NF EQUALISER_W EQUALISER_NF", widths in um
points() {
    local w e
    echo "probe_p1x1.5_e1x1.0 1.5 1 1.0 1"
    for w in 0.42 0.5 0.6; do for e in 1.0 1.5 2.0; do
        echo "p4x${w}_e1x${e} $(awk "BEGIN {print 4 * $w}") 4 $e 1"
    done; done
    for e in 1.2 1.25 1.3 1.4; do
        echo "p4x0.42_e1x${e} 1.68 4 $e 1"
    done
    echo "p4x0.42_e3x0.42 1.68 4 1.26 3"
    echo "p4x0.42_e4x0.42 1.68 4 1.68 4"
}

points | while read -r name pair_w pair_nf eq_w eq_nf; do
    netlist=$out/$name.spice

    # Change W and nf on the device lines only
    sed -E \
        -e "/^XMP[12] /s/ W=[0-9.]+ nf=[0-9]+/ W=$pair_w nf=$pair_nf/" \
        -e "/^XMEQ /s/ W=[0-9.]+ nf=[0-9]+/ W=$eq_w nf=$eq_nf/" \
        "$base" > "$netlist"
    line=$(signoff sim doc/column/cells.toml precharge --schematic --corner "$corner" \
        -D precharge="$netlist" 2>&1 | grep "^precharge $corner:" || true)
    min=$(sed -nE 's/.*precharge_min_ns=([^,]*).*/\1/p' <<< "$line")
    rated=$(sed -nE 's/.*precharge_rated_ns=([^,]*).*/\1/p' <<< "$line")
    echo "$name min=$min rated=$rated"
done
