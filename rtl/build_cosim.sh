#!/usr/bin/env bash
# Build build/cosim/lovat_cosim.so for ngspice's d_cosim through vlnggen.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/cosim
ngspice_src=${NGSPICE_SCRIPTS:-/usr/local/share/ngspice/scripts}/src

rm -rf "$out/work"
mkdir -p "$out/work/shim"

# vlnggen takes the first verilator_shim.cpp on ngspice's sourcepath, so our
# wide-port shim is put ahead of the stock one with the stock headers beside it
cp -r "$ngspice_src/ngspice" "$ngspice_src/verilator_main.cpp" "$out/work/shim/"
cp "$root/rtl/cosim/verilator_shim.cpp" "$out/work/shim/"
echo "set sourcepath = ( $out/work/shim \$sourcepath )" > "$out/work/.spiceinit"

cd "$out/work"
# --x-initial-edge: Verilator gives every input 0 before the first step, so a reset held low from time 0
# is no edge, and the logic's flops kept Verilator's zeros until the first clock; an event-driven simulator
# and the silicon see the reset at once (doc/notes/logic-cosim-reset.md)
sources=()
for file in "$root"/rtl/*.sv; do sources+=("$file"); done
SPICE_USERINIT_DIR="$out/work" ngspice vlnggen -- -Wall --x-initial-edge --top-module lovat_cosim -O3 "${sources[@]}" > vlnggen.log 2>&1 || true

# vlnggen names its output after a .v source, so with .sv it writes .so
if [ ! -f .so ]; then
  tail -40 vlnggen.log >&2
  echo "build_cosim: vlnggen made no library, see $out/work/vlnggen.log" >&2
  exit 1
fi
mv .so "$out/lovat_cosim.so"
echo "built $out/lovat_cosim.so"
