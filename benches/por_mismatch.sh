#!/bin/sh
# por_mismatch: fixed-seed mismatch samples of the reset's release (design review R10), recorded
# in runs/por_mismatch.md. Runs the bench por of benches/por_mismatch.toml, 30 samples a case,
# on the schematic spice/tapir_por.spice:
#   tt at -40, 25 and 85 C on the 10 us and 30 ms ramps;
#   fs at -40 C on the 10 us ramp and sf at 85 C on the 30 ms ramp (the window's edges).
# Prints and records per case the mean, sigma, least and greatest release_v and the count of
# samples with releases = 1; target: every sample released once, inside 1.225 to 1.525 V.
# Usage: sh benches/por_mismatch.sh   (from the repository root; signoff on PATH)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cfg=benches/por_mismatch.toml
out=runs/por_mismatch.md
n=30
tmp=$(mktemp)
trap 'rm -f "$tmp"' EXIT
run() {  # name corner temp tramp
  o="build/signoff/por_mismatch.$1"
  cmd="signoff sim $cfg por --corner $2 --at temp=$3 --at tramp=$4 --samples $n -j 2 --out $o"
  echo "\$ $cmd" >&2
  $cmd > "$o.log" 2>&1 || true
  [ -s "$o/spec/values.csv" ] || { echo "FAILED: $cmd (see $o.log)" >&2; exit 1; }
  awk -F, -v name="$1" -v corner="$2" -v temp="$3" -v tramp="$4" -v n="$n" '
    $1 == "release_inside" { v = $3 + 0; s += v; ss += v * v; k++
                             if (k == 1 || v < lo) lo = v; if (k == 1 || v > hi) hi = v
                             if (v < 1.225 || v > 1.525) out++ }
    $1 == "release_once"   { if ($3 + 0 == 1) once++; m++ }
    END { if (k != n || m != n) { printf "FAILED: %s has %d and %d samples, not %d\n", name, k, m, n > "/dev/stderr"; exit 1 }
          mean = s / k; sd = sqrt(ss / k - mean * mean)
          printf "| %s | %s | %s | %d | %.4f | %.4f | %.4f | %.4f | %d | %d |\n",
                 corner, temp, tramp, k, mean, sd, lo, hi, once, out + 0 }' "$o/spec/values.csv"
}
{
  run tt_m40_10u tt -40 10u
  run tt_m40_30m tt -40 30m
  run tt_25_10u tt 25 10u
  run tt_25_30m tt 25 30m
  run tt_85_10u tt 85 10u
  run tt_85_30m tt 85 30m
  run fs_m40_10u fs -40 10u
  run sf_85_30m sf 85 30m
} > "$tmp"
{
  echo "# tapir_por release under mismatch (design review R10)"
  echo
  echo "Made by \`make por-mismatch\` (sh benches/por_mismatch.sh) on $(date -u +%Y-%m-%d), commit"
  echo "$(git rev-parse --short HEAD 2>/dev/null || echo none) (with the working tree's spice/tapir_por.spice), on the **schematic**"
  echo "spice/tapir_por.spice (no layout, no extraction): bench por of benches/por_mismatch.toml, $n fixed-seed"
  echo "mismatch samples a case (signoff sim ... --samples $n, seeds 1 to $n), one ngspice thread a run."
  echo "Each case: \`signoff sim benches/por_mismatch.toml por --corner C --at temp=T --at tramp=R --samples $n -j 2\`."
  echo "release_v: VDD where POR_N first rises through VDD/2; once: samples with releases = 1;"
  echo "outside: samples outside 1.225 to 1.525 V (25 mV inside the specification's 1.2 to 1.55 V)."
  echo
  echo "| corner | temp (C) | ramp | samples | mean release_v | sigma | least | greatest | once | outside |"
  echo "|---|---|---|---|---|---|---|---|---|---|"
  cat "$tmp"
} > "$out.new"
if [ -f "$out" ] && grep -q '^## ' "$out"; then
  { echo; sed -n '/^## /,$p' "$out"; } >> "$out.new"
fi
mv "$out.new" "$out"
cat "$out"
