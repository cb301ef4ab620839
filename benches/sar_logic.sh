#!/usr/bin/env bash
# sar_logic: the logic's self-checking bench (tb/tapir_sar_tb.sv) around the behavioural
# DAC and comparator, with its reset test. Command bench of signoff/tapir.toml (row
# logic_bench); `make logic-bench` runs it alone. Compiles rtl/tapir_sar.sv and the bench
# with Icarus and runs vvp in $SIGNOFF_DIR (build/sar_logic outside signoff). Prints the
# bench's failure lines and its figures, "results = N" and "failures = N". Exits non-zero
# if the compile or the run fails, or if the run did not end on exactly one summary line.
# Extra arguments go to vvp as plusargs (+offset_uv=N, +noise_uv=N, +tol_lsb=N).
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/sar_logic}
mkdir -p "$dir"
cd "$dir"
if ! iverilog -g2012 -o sar_tb.vvp "$root/rtl/tapir_sar.sv" "$root/tb/tapir_sar_tb.sv" > compile.log 2>&1; then
  cat compile.log >&2
  echo "sar_logic: the compile failed" >&2
  exit 1
fi
rc=0
vvp -n sar_tb.vvp "$@" > sar_tb.log 2>&1 || rc=$?
grep -v '\$finish called at' sar_tb.log || true
if [ "$rc" -ne 0 ]; then
  echo "sar_logic: vvp exited with $rc" >&2
  exit 1
fi
# the summary is the bench's last line but for Icarus's own $finish note
last=$(grep -v '\$finish called at' sar_tb.log | tail -n 1 || true)
count=$(grep -c '^failures = ' sar_tb.log || true)
if [ "$count" -ne 1 ] || ! printf '%s\n' "$last" | grep -Eq '^failures = [0-9]+$'; then
  echo "sar_logic: the bench did not end on one 'failures = N' line" >&2
  exit 1
fi
