#!/bin/sh
# Sequencer testbenches in Icarus: prints failures and reset_unknowns
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/ctrl_sim}
mkdir -p "$work"

# compile, run and pass on the figure, or stop if the figure is missing
run_bench() {
    top=$1
    figure=$2
    iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" \
        "$root/rtl/aegen_ctrl.sv" "$root/bench/ctrl/$top.sv"
    vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1 || {
        cat "$work/$top.log"
        echo "$top: vvp failed" >&2
        exit 1
    }
    grep -v "^$figure = " "$work/$top.log" || true
    grep "^$figure = " "$work/$top.log" || {
        echo "$top: no $figure in its log" >&2
        exit 1
    }
}

run_bench tb_ctrl failures
run_bench tb_reset reset_unknowns
