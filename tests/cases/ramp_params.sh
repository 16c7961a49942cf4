#!/usr/bin/env bash
# Refreshes tests/cases/ramp_ff_0.665v_*.params, the ramp bench's block files at ff and 0.665 V, for the logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
folder=build/ramp/ff_0.665v

# COPY_ONLY=COMMIT copies the files already in $folder and names COMMIT as the measurement code that made them
if [ -n "${COPY_ONLY:-}" ]; then
  commit=$COPY_ONLY
else
  if [ -n "$(git status --porcelain -- ip tb sim model bench)" ]; then
    echo "ramp_params.sh: ip, tb, sim, model or bench has uncommitted changes, so the files could not name a commit" >&2
    exit 1
  fi
  commit=$(git rev-parse --short HEAD)
  rm -rf "$folder"
  .venv/bin/python -m bench.ramp --corner ff --vdd 0.665 --out "$folder"
fi

for temp in -40 25 75 125; do
  {
    echo "# written by tests/cases/ramp_params.sh from \`.venv/bin/python -m bench.ramp --corner ff --vdd 0.665\` with the code of $commit"
    echo "# lovat model parameters at $temp C, measured on transistors by bench/ramp.py"
    grep -v '^#' "$folder/blocks_${temp}c/lovat.params"
  } > "tests/cases/ramp_ff_0.665v_${temp}c.params"
done
