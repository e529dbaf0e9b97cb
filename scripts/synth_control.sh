#!/usr/bin/env bash
# Regenerates rtl/control_netlist.v from rtl/control.sv
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/synth_control"

# abc can hang when TMPDIR is long
export TMPDIR=/tmp
export CONTROL_ROOT=$root
yosys -q -l "$root/build/synth_control/yosys.log" -c "$root/scripts/synth_control.tcl"
