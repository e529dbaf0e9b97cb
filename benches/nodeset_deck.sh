#!/bin/sh
# Writes this run's circuit without its control section, with the node voltages that wrnodev saved as
# nodesets when a node file is given.
#   nodeset_deck.sh DECK OUTPUT [NODES]
set -eu
deck=$1
output=$2
awk 'tolower($1) == ".control" { exit } { print }' "$deck" > "$output"
if [ $# -gt 2 ]; then
    grep -q '^\.ic ' "$3"
    sed -n 's/^\.ic /.nodeset /p' "$3" >> "$output"
fi
echo .end >> "$output"
