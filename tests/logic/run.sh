#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/rtl
maps=$root/tests/logic
mkdir -p "$build"

sources=("$root/rtl/alfin_logic.sv" "$root/model/alfin_map.sv" "$root/tests/logic/alfin_logic_tb.sv")
iverilog -g2012 -Wall -s alfin_logic_tb -o "$build/alfin_logic_tb.vvp" "${sources[@]}" || exit 1
iverilog -g2012 -Wall -s alfin_logic_tb -P alfin_logic_tb.MAP=1 -o "$build/alfin_logic_tb_map.vvp" \
    "${sources[@]}" || exit 1

status=0
failures=0
unknown_outputs=0

listed_misses=0

# each run prints its own figures, which are summed here so that the bench prints each once;
# a run that stops before printing all three fails. A listed miss is a known weakness of the
# health test, reported but not counted as a failure
run() {
    local name=$1
    shift
    local log code
    log=$(vvp -n "$@" 2>&1)
    code=$?
    echo "== $name"
    echo "$log" | grep -Ev '^(failures|unknown_outputs|listed_misses) = '
    [ $code -eq 0 ] || { echo "run.sh: $name: vvp exited $code" >&2; status=1; }
    for figure in failures unknown_outputs listed_misses; do
        value=$(echo "$log" | sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p")
        if [ "$(echo "$value" | grep -c .)" -ne 1 ]; then
            echo "run.sh: $name: no single $figure printed" >&2
            status=1
            continue
        fi
        echo "$name: $figure $value"
        eval "$figure=\$(( $figure + value ))"
    done
}

run latch "$build/alfin_logic_tb.vvp"

# the map model reads one +map_params= file a simulation
run map_tent "$build/alfin_logic_tb_map.vvp" +map_params="$maps/map_tent.par" +map_case=tent
run map_circuit "$build/alfin_logic_tb_map.vvp" +map_params="$maps/map_tt.par" +map_case=circuit
run map_lock "$build/alfin_logic_tb_map.vvp" +map_params="$maps/map_tent_lock.par" +map_case=lock
run map_low "$build/alfin_logic_tb_map.vvp" +map_params="$maps/map_tent_low.par" +map_case=low
run map_tied_one "$build/alfin_logic_tb_map.vvp" +map_params="$maps/map_tent.par" +map_case=tied_one
run map_tied_zero "$build/alfin_logic_tb_map.vvp" +map_params="$maps/map_tent.par" +map_case=tied_zero

echo "listed_misses = $listed_misses"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
exit $status
