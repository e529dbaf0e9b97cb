#!/usr/bin/env bash
# Copies a kit Verilog cell model for Icarus: usage cell_models.sh SOURCE TARGET
# Icarus refuses the specify blocks ("ifnone with an edge-sensitive path"), so they are dropped.
# Their $setuphold calls also drove the delayed_* copies of the flop inputs, which would then
# float and leave every flop at X, so each delayed_ wire is tied to its own input instead.
set -euo pipefail

sed '/^\s*specify\b/,/^\s*endspecify\b/d' "$1" |
perl -pe 's/^(\s*)wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;/
    $1 . "wire $2;" . join("", map { " assign $_ = " . substr($_, 8) . ";" } split(m{\s*,\s*}, $2))/ex' > "$2"
