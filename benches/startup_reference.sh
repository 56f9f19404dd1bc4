#!/bin/sh
# ----------------------------------------------------------------------------
# startup_reference.sh: reference deck of the startup bench
# ----------------------------------------------------------------------------
# usage: startup_reference.sh RUN_DECK TAIL OUTPUT
set -eu
grep -q '^\.control' "$1"
sed '/^\.control/Q' "$1" > "$3"
cat "$2" >> "$3"
