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

for bench in pi_decode_tb cold_start_tb refmon_tb regs_tb top_tb; do
  iverilog -g2012 -I tests/logic -o "$out/$bench.vvp" -s "$bench" rtl/*.sv "tests/logic/$bench.sv" 2> "$out/$bench.build.log" \
    || { cat "$out/$bench.build.log" >&2; exit 1; }
  vvp -n "$out/$bench.vvp" | tee "$out/$bench.log" | grep -E "^(FAIL|logic_)"
  grep -q "failures = 0" "$out/$bench.log"
done
