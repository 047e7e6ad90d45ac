#!/usr/bin/env bash
# Batch Magic run of one Tcl script
set -u

if [ $# -ne 1 ]; then
    echo "usage: scripts/magic_batch.sh SCRIPT" >&2
    exit 2
fi
script=$1
if [ ! -r "$script" ]; then
    echo "magic_batch: cannot read $script" >&2
    exit 1
fi

# Check the kit
if [ -z "${PDK_ROOT:-}" ]; then
    echo "magic_batch: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2
    exit 1
fi
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
if [ ! -r "$magicrc" ]; then
    echo "magic_batch: PDK_ROOT=$PDK_ROOT holds no sky130A ($magicrc is missing)" >&2
    exit 1
fi
command -v magic >/dev/null || { echo "magic_batch: magic is not on the path" >&2; exit 1; }

# Magic exits with 0 when a script given on its command line stops on an error,
# so the script is sourced under catch and an error exits with status 1.
# The cell search path is cut down to build/layout, because the kit's SRAM
# macros hold a cell named sense_amp that load would otherwise open.
printf '%s\n' \
    'path search build/layout' \
    "if {[catch {source {$script}}]} {puts stderr \$::errorInfo; exit 1}" \
    'quit -noprompt' \
    | TCLLIBPATH=$(pwd) magic -dnull -noconsole -rcfile "$magicrc"
