#!/bin/sh
# brownout: the whole channel at a static low supply of 1.2, 1.4 and 1.55 V, then stepped to
# 1.62 V (design review R5; bench brownout of benches/design.toml, deck benches/brownout.sp,
# measure python3 -m tapir.measure brownout). Records runs/brownout.md: per level the release,
# the codes at the low level, and the count, codes and error of the results at 1.62 V.
# Usage: sh benches/brownout.sh [CORNER ...]   (default tt; from the repository root)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
corners=${*:-tt}
out=runs/brownout.md
tmp=$(mktemp)
trap 'rm -f "$tmp"' EXIT
make -s logic
for c in $corners; do
  o="build/signoff/design.brownout.$c"
  cmd="signoff sim benches/design.toml brownout --corner $c --at vlow=1.2,1.4,1.55 -j 2 --out $o"
  echo "\$ $cmd" >&2
  $cmd > "$o.log" 2>&1 || { echo "FAILED: $cmd (see $o.log)" >&2; cat "$o.log" >&2; exit 1; }
  echo "\$ $cmd" >> "$tmp"
  grep '^brownout ' "$o.log" | sed 's/^/    /' >> "$tmp"
  echo >> "$tmp"
done
{
  echo "# Brownout: the channel at a static low supply, then at 1.62 V (design review R5)"
  echo
  echo "Made by \`make brownout\` (sh benches/brownout.sh $corners) on $(date -u +%Y-%m-%d), commit"
  echo "$(git rev-parse --short HEAD 2>/dev/null || echo none) (with the working tree's files), on the **schematic** netlists"
  echo "(whole channel, spice/tapir_top.spice with the logic in d_cosim; no extraction)."
  echo "Deck benches/brownout.sp: VDD rises in 20 us to vlow, stays there 50 us, rises to 1.62 V in 10 us"
  echo "and stays 45 us; the logic holds IN3 (0.452 V DC through 10 kohm, 2 pF). The bridges and the"
  echo "clock swing to the corner's vdd, as in every whole-circuit deck. Figures (tapir/measure.py,"
  echo "brownout): release_v and releases of POR_N; low_code_k, the results while VDD sits at vlow"
  echo "(printed, not judged); step_code_k, results whose span crosses the step; high_count and"
  echo "high_code_k, the results once VDD is at 1.62 V (none would be a hang), high_err_lsb their largest"
  echo "distance from floor(1024 VIN / VREFB), VREFB read at each sampling instant."
  echo
  cat "$tmp"
} > "$out"
cat "$out"
