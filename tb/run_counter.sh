#!/bin/sh
# Command bench 'counter': the counter's self-checking bench on the latch model's streams and its
# reset test, in Icarus. Works in $SIGNOFF_DIR (default: build/counter); no process corner bears on it.
#
# Prints, as "name = number":
#   failures         edges of the stream bench whose done or count differ from the expected (plus
#                    any case missing, garbled or truncated), plus the reset test's known output
#                    bits that are not 0 in and after reset (reset_value_errors)
#   unknown_outputs  output bits seen x or z by the reset test in and after reset
# Exits non-zero on any failed generation, compilation or simulation, or a figure not printed.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
W=${SIGNOFF_DIR:-$ROOT/build/counter}
mkdir -p "$W"
W=$(cd "$W" && pwd)
cd "$ROOT"

# run NAME COMMAND...: the step's output in $W/NAME.log; on failure its tail, and exit 1
run() {
    name=$1
    shift
    if ! "$@" > "$W/$name.log" 2>&1; then
        tail -n 20 "$W/$name.log"
        echo "run_counter: $name failed (log in $W/$name.log)" >&2
        exit 1
    fi
}

rm -rf "$W/streams"
mkdir "$W/streams"
run streams_gen python3 -m ridge.counter_streams "$W/streams"
run streams_build iverilog -g2012 -Wall -o "$W/tb_counter_streams.vvp" rtl/ridge_counter.sv tb/tb_counter_streams.sv
run reset_build iverilog -g2012 -Wall -o "$W/tb_counter_reset.vvp" rtl/ridge_counter.sv tb/tb_counter_reset.sv
run streams_sim vvp -n "$W/tb_counter_streams.vvp" +index="$W/streams/index.txt"
run reset_sim vvp -n "$W/tb_counter_reset.vvp"

# the one value printed under NAME in FILE, or nothing
figure() {
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1
}
fails=$(figure failures "$W/streams_sim.log")
unknown=$(figure unknown_outputs "$W/reset_sim.log")
wrong=$(figure reset_value_errors "$W/reset_sim.log")
cat "$W/streams_sim.log" "$W/reset_sim.log" | grep -v ' = ' || true
if [ -z "$fails" ] || [ -z "$unknown" ] || [ -z "$wrong" ]; then
    echo "run_counter: a figure is missing (logs in $W)" >&2
    exit 1
fi
echo "failures = $((fails + wrong))"
echo "unknown_outputs = $unknown"
