#!/bin/sh
# por_trip_table: trip points of tapir_por (schematic, spice/tapir_por.spice) over the kit's process
# corners tt ss ff sf fs x -40, 85 C at 1.8 V, in plain ngspice with the kit's combined .lib sections
# (fet corners only: the block has no resistor or capacitor of the kit). Each case is the bench
# benches/por_trip.sp (slow triangle 0 -> 1.8 -> 0 V, 1 ms each way; a transient, since a dc sweep
# of this bistable circuit follows the solver's continuation), one ngspice process with one thread,
# at most two at once. One run folder: build/por_trip_table/ (emptied first).
# Prints a markdown table: trip_up_v, trip_dn_v, hyst_mv per case.
# Usage: sh benches/por_trip_table.sh   (from the repository root; needs PDK_ROOT and ngspice)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run="$root/build/por_trip_table"
. "$root/benches/por_plain.sh"
rm -rf "$run"
mkdir -p "$run"
cases=""
for c in tt ss ff sf fs; do
  for t in -40 85; do
    por_deck "por_trip $c $t C, 1.8 V (written by benches/por_trip_table.sh)" $c $t por_trip.sp \
      > "$run/${c}_${t}.sp"
    cases="$cases ${c}_${t}"
  done
done
# two processes at once, one thread each (set num_threads=1 in the bench)
cd "$run"
printf '%s\n' $cases | xargs -P 2 -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1 || true'
echo "| corner | temp (C) | trip_up_v | trip_dn_v | hyst_mv |"
echo "|---|---|---|---|---|"
for k in $cases; do
  c=${k%_*}; t=${k#*_}
  up=$(fig trip_up_v "$k.log"); dn=$(fig trip_dn_v "$k.log"); hy=$(fig hyst_mv "$k.log")
  printf '| %s | %s | %s | %s | %s |\n' "$c" "$t" \
    "$(echo "$up" | awk '/fail/{print; next}{printf "%.3f", $1}')" \
    "$(echo "$dn" | awk '/fail/{print; next}{printf "%.3f", $1}')" \
    "$(echo "$hy" | awk '/fail/{print; next}{printf "%.0f", $1}')"
done
