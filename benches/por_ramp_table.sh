#!/bin/sh
# por_ramp_table: release of tapir_por (schematic, spice/tapir_por.spice) on supply ramps of 10, 20,
# 26, 50, 100 us, 1 and 30 ms over the kit's process corners tt ss ff sf fs x -40, 85 C (design review
# R10: the specification's two ramps did not show an early release on the ramps between them).
# Each case is a plain-ngspice copy of the bench benches/por.sp with the kit's combined .lib section
# for the corner (fet corner; the MOS-only block uses no resistor or capacitor of the kit), one
# ngspice process with one thread, at most three at once. One run folder: build/por_ramp_table/.
# Prints a markdown table of release_v (V) per case; "(n)" marks n releases, "fail" a failed measure.
# Usage: sh benches/por_ramp_table.sh   (from the repository root; needs PDK_ROOT and ngspice)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/por_ramp_table"
. "$root/benches/por_plain.sh"
ramps="10u 20u 26u 50u 100u 1m 30m"
rm -rf "$run"
mkdir -p "$run"
cases=""
for c in tt ss ff sf fs; do
  for t in -40 85; do
    for r in $ramps; do
      por_deck "por $c $t C, ramp $r, 1.8 V (written by benches/por_ramp_table.sh)" $c $t por.sp \
        "s/^\.param tramp=.*/.param tramp=$r/" > "$run/${c}_${t}_${r}.sp"
      cases="$cases ${c}_${t}_${r}"
    done
  done
done
cd "$run"
printf '%s\n' $cases | xargs -P 3 -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1 || true'
printf '| corner | temp (C) |'; for r in $ramps; do printf ' %s |' "$r"; done; echo
printf '|---|---|'; for r in $ramps; do printf -- '---|'; done; echo
for c in tt ss ff sf fs; do
  for t in -40 85; do
    printf '| %s | %s |' "$c" "$t"
    for r in $ramps; do
      k="${c}_${t}_${r}"
      v=$(fig release_v "$k.log"); n=$(fig releases "$k.log")
      printf ' %s |' "$(echo "$v $n" | awk '$1 == "fail" { print "fail"; next }
        { s = sprintf("%.3f", $1); if ($2 != 1) s = s sprintf(" (%s)", $2); print s }')"
    done
    echo
  done
done
