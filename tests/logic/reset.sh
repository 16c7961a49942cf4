#!/usr/bin/env bash
# Reset test of lovat_top in Icarus; prints reset_x_bits = N
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/runs/logic/reset}
mkdir -p "$out"
cd "$root"

if ! iverilog -g2012 -I tests/logic -o "$out/reset_tb.vvp" -s reset_tb rtl/*.sv tests/logic/reference_clock.sv \
    tests/logic/reset_tb.sv 2> "$out/build.log"; then
  cat "$out/build.log" >&2
  echo "reset.sh: the reset test did not build" >&2
  exit 1
fi
vvp -n "$out/reset_tb.vvp" > "$out/reset.log"
cat "$out/reset.log"

# the figure must be there and be a count; its limit is judged by sign-off
figure=$(grep -E '^reset_x_bits = [0-9]+$' "$out/reset.log" || true)
if [ -z "$figure" ]; then
  echo "reset.sh: no reset_x_bits figure in $out/reset.log" >&2
  exit 1
fi
