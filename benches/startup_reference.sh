#!/bin/sh
# ----------------------------------------------------------------------------
# startup_reference.sh: reference deck of the startup bench
# ----------------------------------------------------------------------------
# usage: startup_reference.sh RUN_DECK TAIL OUTPUT
set -eu
grep -q '^\.control' "$1"
sed '/^\.control/Q' "$1" > "$3"
# the tail names the project's root as $ROOT, as the benches do
root=$(cd "$(dirname "$2")/.." && pwd)
sed "s|\$ROOT|$root|g" "$2" >> "$3"
