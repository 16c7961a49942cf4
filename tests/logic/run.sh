#!/usr/bin/env bash
# Lint the RTL and run the logic's unit benches in Icarus; prints name = number lines
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/runs/logic/benches}
mkdir -p "$out"
cd "$root"

verilator --lint-only -Wall --top-module lovat_cosim rtl/*.sv
verilator --lint-only -Wall --top-module lovat_top rtl/*.sv
echo "logic_lint.warnings = 0"

for bench in ${BENCHES:-pi_decode_tb tdc_sign_tb fd_tb cold_start_tb restart_tb seq_tb handover_tb cal_tb search_tb
  standby_tb refmon_tb regs_tb top_tb reset_values_tb ratio_limit_tb reset_sync_tb}; do
  iverilog -g2012 -I tests/logic -o "$out/$bench.vvp" -s "$bench" rtl/*.sv tests/logic/bench_checks.sv \
    tests/logic/reference_clock.sv tests/logic/loop_harness.sv "tests/logic/$bench.sv" 2> "$out/$bench.build.log" \
    || { cat "$out/$bench.build.log" >&2; exit 1; }
  vvp -n "$out/$bench.vvp" | tee "$out/$bench.log" | grep -E "^(FAIL|logic_)"
  grep -q "failures = 0" "$out/$bench.log"
done

# CPU seconds of every child process, from the second line of bash's times
times > "$out/times.txt"
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "logic_benches.cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$out/times.txt"
