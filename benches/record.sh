#!/usr/bin/env bash
# record.sh BENCH CORNER [CORNER ...] [-- SIM-OPTIONS]: runs a design bench of
# benches/design.toml at each corner and appends what it printed to runs/BENCH.txt,
# with the date and the command. The figures are from the schematic netlists.
set -euo pipefail
bench=$1; shift
corners=()
while [ $# -gt 0 ] && [ "$1" != "--" ]; do corners+=("$1"); shift; done
[ "${1:-}" = "--" ] && shift
mkdir -p runs
out=runs/$bench.txt
{
  echo "## $(date -u +%Y-%m-%d) schematic, commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
  for c in "${corners[@]}"; do
    echo "\$ signoff sim benches/design.toml $bench --corner $c $*"
    signoff sim benches/design.toml "$bench" --corner "$c" "$@" --out "build/signoff/design.$bench.$c" 2>&1 \
      | grep -v '^Not a sign-off' || { echo "FAILED: $bench at $c"; exit 1; }
  done
  echo
} | tee -a "$out"
