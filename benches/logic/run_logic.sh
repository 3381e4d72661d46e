#!/usr/bin/env bash
# Logic benches of autotrim_cal and autotrim_dual_cal, built from scratch in build/logic
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
here="$root/benches/logic"
build="${LOGIC_BUILD:-$root/build/logic}"
rtl=("$root/rtl/autotrim_cal_channel.sv" "$root/rtl/autotrim_cal.sv")
dual_rtl=("$root/rtl/autotrim_cal_channel.sv" "$root/rtl/autotrim_dual_cal.sv")

# A step that fails shows its log and stops the run, so no figure is printed
# for a bench that did not build or finish.
run() {
    local log="$build/$1"
    shift
    if ! "$@" > "$log" 2>&1; then
        echo "logic: '$*' failed, see $log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
}

# A figure summed over the given logs. A log without it stops the run.
figure() {
    local name=$1 total=0 line log
    shift
    for log in "$@"; do
        if ! line=$(grep -E "^$name = [0-9]+$" "$build/$log" | tail -n 1); then
            echo "logic: no $name in $build/$log" >&2
            exit 1
        fi
        total=$((total + ${line##* }))
    done
    echo "$name = $total"
}

rm -rf "$build"
mkdir -p "$build"

# Lint
run lint.log verilator --lint-only -Wall --top-module autotrim_cal_cosim \
    "${rtl[@]}" "$root/rtl/autotrim_cal_cosim.sv"
run dual_lint.log verilator --lint-only -Wall --top-module autotrim_dual_cal_cosim \
    "${dual_rtl[@]}" "$root/rtl/autotrim_dual_cal_cosim.sv"

# Self-checking benches
run verilator_build.log verilator --binary --timing --timescale 1ns/1ps \
    --no-sched-zero-delay -Wall -j 2 --top-module tb_autotrim_cal \
    -Mdir "$build/verilator" -o tb_autotrim_cal "${rtl[@]}" "$here/tb_autotrim_cal.sv"
run verilator_run.log "$build/verilator/tb_autotrim_cal" "+curves=$root/build/model"

run dual_verilator_build.log verilator --binary --timing --timescale 1ns/1ps \
    --no-sched-zero-delay -Wall -j 2 --top-module tb_autotrim_dual_cal \
    -Mdir "$build/verilator_dual" -o tb_autotrim_dual_cal "${rtl[@]}" "$root/rtl/autotrim_dual_cal.sv" \
    "$here/tb_autotrim_dual_cal.sv"
run dual_verilator_run.log "$build/verilator_dual/tb_autotrim_dual_cal" "+curves=$root/build/model"

# Reset tests
run icarus_build.log iverilog -g2012 -Wall -Wno-timescale -s tb_autotrim_cal_reset \
    -o "$build/tb_autotrim_cal_reset.vvp" "${rtl[@]}" "$here/tb_autotrim_cal_reset.sv"
run icarus_run.log vvp -n "$build/tb_autotrim_cal_reset.vvp"

run dual_icarus_build.log iverilog -g2012 -Wall -Wno-timescale -s tb_autotrim_dual_cal_reset \
    -o "$build/tb_autotrim_dual_cal_reset.vvp" "${dual_rtl[@]}" "$here/tb_autotrim_dual_cal_reset.sv"
run dual_icarus_run.log vvp -n "$build/tb_autotrim_dual_cal_reset.vvp"

figure failures verilator_run.log dual_verilator_run.log
figure unknown_outputs icarus_run.log dual_icarus_run.log
figure both_blanked_cycles dual_verilator_run.log
