#!/usr/bin/env bash
# Refreshes tests/cases/blocks_{tt,ss,ff}.params from the blocks bench, one corner at a time
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
corners=${CORNERS:-tt ss ff}

# COPY_ONLY=COMMIT copies the runs already in build/blocks and names COMMIT as theirs
if [ -n "${COPY_ONLY:-}" ]; then
  commit=$COPY_ONLY
else
  if [ -n "$(git status --porcelain -- ip tb sim model bench rtl)" ]; then
    echo "blocks_params.sh: ip, tb, sim, model, bench or rtl has uncommitted changes, so the files could not name a commit" >&2
    exit 1
  fi
  commit=$(git rev-parse --short HEAD)
  mkdir -p build/blocks
  for corner in $corners; do
    rm -f "build/blocks/$corner/lovat.params"
    .venv/bin/python -m bench.blocks --corner "$corner" --out "build/blocks/$corner" > "build/blocks/$corner.log" 2>&1 \
      || echo "blocks_params.sh: bench.blocks at $corner exited non-zero (build/blocks/$corner.log)" >&2
  done
fi

for corner in $corners; do
  source=build/blocks/$corner/lovat.params
  if [ ! -s "$source" ]; then
    echo "blocks_params.sh: $source is missing" >&2
    exit 1
  fi
  {
    echo "# written by \`.venv/bin/python -m bench.blocks --corner $corner\` at commit $commit"
    cat "$source"
  } > "tests/cases/blocks_$corner.params"
  echo "wrote tests/cases/blocks_$corner.params"
done
