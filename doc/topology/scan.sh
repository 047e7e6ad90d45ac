#!/usr/bin/env bash
# Sweeps of the topology study: energy against predicted offset sigma
#
# Usage: bash doc/topology/scan.sh SCAN [JOBS]
# SCAN is one of the grids below. For each point it writes
# build/topology/scan/NAME.spice with make_candidates.tcl --scan, then runs
# referral.tcl at ss_hot (the sigma that the pairs' referral gains predict),
# energy_study at tt_hot and delay at ss_hot, and prints one line:
#   NAME E=energy_fj sigma=predicted_mV gNL=NMOS_latch_gain d_sh=delay_ns
# A point whose figures are missing prints empty fields; such a point failed
# and its logs under build/topology/ say why.
set -euo pipefail
cd "$(dirname "$0")/../.."

scan=${1:?usage: bash doc/topology/scan.sh SCAN [JOBS]}
jobs=${2:-$(nproc)}

# Each grid writes lines "NAME CHANGES"
points() {
    local f l nl ft
    case $1 in
    # input pair fingers and length, NMOS latch fingers, with the X-XB equaliser
    s)
        for f in 3 4 6; do for l in 0.15 0.18 0.25; do for nl in 6 8 12; do
            echo "s_i${f}_${l}_n${nl} equaliser {1 0.42 0.35} input {$f 1.0 $l} nlatch {$nl 0.42 0.15}"
        done; done; done ;;
    # the same with the footer at 0.84 um and output PMOS at 0.84 um
    t)
        for f in 4 5 6; do for l in 0.18 0.25 0.3; do
            echo "t_i${f}_${l}_n8 equaliser {1 0.42 0.35} footer {1 0.84 0.2} inverter_p {1 0.84 0.35} input {$f 1.0 $l} nlatch {8 0.42 0.15}"
        done; done ;;
    # one PMOS latch finger, footer 0.84 or 0.63 um, NMOS latch 8 or 12 fingers
    u)
        for f in 4 5; do for l in 0.18 0.25; do for nl in 8 12; do for ft in 0.84 0.63; do
            echo "u_i${f}_${l}_n${nl}_f${ft} equaliser {1 0.42 0.35} footer {1 $ft 0.2} inverter_p {1 0.84 0.35} platch {1 0.42 0.35} input {$f 1.0 $l} nlatch {$nl 0.42 0.15}"
        done; done; done; done ;;
    # wide, short input devices with the footer at 1.05/0.15 um
    y)
        for f in 4 5 6 8; do for nl in 6 8; do
            echo "y_i${f}_n${nl} equaliser {1 0.42 0.35} inverter_p {1 0.84 0.35} platch {1 0.42 0.35} footer {1 1.05 0.15} input {$f 1.0 $(awk "BEGIN {print ($f < 6) ? 0.25 : 0.15}")} nlatch {$nl 0.42 0.15}"
        done; done ;;
    *)
        echo "no scan $1; the scans are s, t, u and y" >&2
        return 1 ;;
    esac
}

# One point: write the netlist, run the three measurements, print the line
point() {
    local name=$1
    shift
    local netlist=build/topology/scan/$name.spice
    tclsh doc/topology/make_candidates.tcl --scan "$name" "$*" > /dev/null
    tclsh doc/topology/referral.tcl "$name" ss_hot > "build/topology/ref_$name.log" 2>&1 || true
    signoff sim doc/topology/study.toml energy_study --schematic -D schematic=$netlist \
        --corner tt_hot -j 1 --out "build/topology/$name/energy_study/tt_hot" > /dev/null 2>&1 || true
    signoff sim doc/topology/study.toml delay --schematic -D schematic=$netlist \
        --corner ss_hot -j 1 --out "build/topology/$name/delay/ss_hot" > /dev/null 2>&1 || true
    local energy delay sigma gain
    energy=$(awk '/^energy_fj *=/ {printf "%.1f", $3}' "build/topology/$name/energy_study/tt_hot/spec/energy_study/tt_hot/run.log" 2>/dev/null || true)
    delay=$(awk '/^delay_ns *=/ {printf "%.3f", $3}' "build/topology/$name/delay/ss_hot/spec/delay/ss_hot/run.log" 2>/dev/null || true)
    sigma=$(awk '/sigma from these pairs/ {print $(NF-1)}' "build/topology/ref_$name.log")
    gain=$(sed -n 's/^XMNL1: .*gain \([0-9.]*\),.*/\1/p' "build/topology/ref_$name.log")
    echo "$name E=$energy sigma=$sigma gNL=$gain d_sh=$delay"
}
export -f point

mkdir -p build/topology/scan
points "$scan" | xargs -P "$jobs" -L 1 bash -c 'point "$@"' _ | sort
