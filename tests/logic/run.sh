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

# the figures are judged by their reader; a run that stops before printing both fails
for figure in failures unknown_outputs; do
    if ! echo "$log" | grep -Eqx "$figure = [0-9]+"; then
        echo "run.sh: no $figure printed" >&2
        status=1
    fi
done
exit $status
