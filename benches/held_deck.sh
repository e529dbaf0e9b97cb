#!/bin/sh
# Writes held.cir in the run folder: the run's own models and cells, with the filter held on a bench bias.
# The held filter is a circuit of its own so that the master's transient does not carry its devices.
set -eu
root=$1
{
    echo "held filter at the locked bias"
    sed -n '2,/^\.include cells\.spice/p' run.sp
    # the master's run uses no gm_cell, so signoff's cells.spice may lack it
    grep -qi '^\.subckt gm_cell ' cells.spice || cat "$root/cells/gm_cell.spice"
    cat "$root/cells/biquad.spice" "$root/cells/filter.spice"
    echo "vdd vdd 0 {vdd}"
    echo "vss vss 0 0"
    cat "$root/benches/held_filter.inc"
    echo ".end"
} > held.cir
