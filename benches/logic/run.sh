#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

build=build/logic

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "logic: $tool is not on PATH" >&2; exit 1; }
done
mkdir -p "$build"

run_bench() {
    bench=$1
    figure=$2
    rm -f "$build/$bench.vvp" "$build/$bench.log"
    if ! iverilog -g2012 -Wall -o "$build/$bench.vvp" rtl/ariel_ctrl.sv "benches/logic/$bench.sv"; then
        echo "logic: $bench does not compile" >&2
        exit 1
    fi
    if ! vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1; then
        cat "$build/$bench.log"
        echo "logic: $bench stopped before its end" >&2
        exit 1
    fi
    cat "$build/$bench.log"

    # the figure must be the log's last line, printed once
    last=$(tail -n 1 "$build/$bench.log")
    count=$(grep -c "^$figure = " "$build/$bench.log" || true)
    case "$last" in
        "$figure = "[0-9]*) ;;
        *) echo "logic: $bench did not end with its figure $figure" >&2; exit 1 ;;
    esac
    if [ "$count" != 1 ] || ! echo "$last" | grep -Eq "^$figure = [0-9]+$"; then
        echo "logic: $bench printed $figure $count times or garbled" >&2
        exit 1
    fi
}

run_bench ariel_ctrl_tb failures
run_bench ariel_ctrl_reset_tb unknown_outputs
