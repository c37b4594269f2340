#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/rtl
mkdir -p "$build"

iverilog -g2012 -Wall -s alfin_logic_tb -o "$build/alfin_logic_tb.vvp" \
    "$root/rtl/alfin_logic.sv" "$root/tests/logic/alfin_logic_tb.sv" || exit 1

log=$(vvp -n "$build/alfin_logic_tb.vvp")
status=$?
echo "$log"

# a run that stops before printing both figures fails
for figure in failures unknown_outputs; do
    echo "$log" | grep -qx "$figure = 0" || status=1
done
exit $status
