#!/usr/bin/env bash
# sar_logic: the logic's self-checking bench (tb/tapir_sar_tb.sv) around the behavioural
# DAC and comparator, with its reset test, for both variants of the logic: NCH = 8 and
# NCH = 16. Command bench of signoff/tapir.toml (row logic_bench); `make logic-bench` runs
# it alone. Compiles rtl/tapir_sar.sv and the bench with Icarus once a variant
# (iverilog -P tapir_sar_tb.NCH=N) and runs each vvp in $SIGNOFF_DIR (build/sar_logic
# outside signoff). Prints each variant's failure lines, its figures results_nchN and
# failures_nchN, then the sums "results = N" and "failures = N", the last line. Exits
# non-zero if a compile or a run fails, or if a run did not end on exactly one summary
# line. Extra arguments go to vvp as plusargs (+offset_uv=N, +noise_uv=N, +tol_lsb=N).
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/sar_logic}
mkdir -p "$dir"
cd "$dir"
total_results=0
total_failures=0
for nch in 8 16; do
  if ! iverilog -g2012 -P "tapir_sar_tb.NCH=$nch" -o "sar_tb$nch.vvp" \
       "$root/rtl/tapir_sar.sv" "$root/tb/tapir_sar_tb.sv" > "compile$nch.log" 2>&1; then
    cat "compile$nch.log" >&2
    echo "sar_logic: the compile of NCH = $nch failed" >&2
    exit 1
  fi
  rc=0
  vvp -n "sar_tb$nch.vvp" "$@" > "sar_tb$nch.log" 2>&1 || rc=$?
  body=$(grep -v '\$finish called at' "sar_tb$nch.log" || true)
  # the failure lines and anything else the bench printed, but its summary
  printf '%s\n' "$body" | grep -Ev '^(results|failures) = ' | sed '/^$/d' || true
  if [ "$rc" -ne 0 ]; then
    echo "sar_logic: vvp of NCH = $nch exited with $rc" >&2
    exit 1
  fi
  # the summary is the bench's last line but for Icarus's own $finish note
  last=$(printf '%s\n' "$body" | tail -n 1)
  count=$(printf '%s\n' "$body" | grep -c '^failures = ' || true)
  if [ "$count" -ne 1 ] || ! printf '%s\n' "$last" | grep -Eq '^failures = [0-9]+$'; then
    echo "sar_logic: the bench of NCH = $nch did not end on one 'failures = N' line" >&2
    exit 1
  fi
  results=$(printf '%s\n' "$body" | sed -n 's/^results = \([0-9]*\)$/\1/p' | tail -n 1)
  failures=${last#failures = }
  [ -n "$results" ] || { echo "sar_logic: the bench of NCH = $nch gave no result count" >&2; exit 1; }
  echo "results_nch$nch = $results"
  echo "failures_nch$nch = $failures"
  total_results=$((total_results + results))
  total_failures=$((total_failures + failures))
done
echo "results = $total_results"
echo "failures = $total_failures"
