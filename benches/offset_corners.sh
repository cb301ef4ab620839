#!/usr/bin/env bash
# offset_corners.sh [NOTE]: the offset row's bench (benches/offset.sp, 30 fixed-seed
# mismatch samples on the schematic) at tt, ss_cold and ff_hot, beside the reference
# buffer's loop gain and phase margin (refbuf_loop) at each corner. The row itself
# runs at tt alone; this record holds the design target of a 3-sigma bound of at
# most 6.4 LSB at all three corners. Appends one section to runs/offset_corners.md,
# headed by NOTE (what changed since the last section). `make offset-corners`.
# The mean and sigma are those of signoff's 3-sigma statistic: its two bounds are
# mean - 3 sigma and mean + 3 sigma.
set -euo pipefail
note=${1:-${NOTE:-"(no note)"}}
corners=(tt ss_cold ff_hot)
jobs=${JOBS:-2}
out=runs/offset_corners.md
mkdir -p runs build/signoff
[ -f "$out" ] || cat > "$out" <<'EOF'
# Converter offset at three corners

The offset row (30 fixed-seed mismatch samples of benches/offset.sp: comparator and
buffer on the schematic, the DAC core as signoff/tapir.toml gives it, extracted once
the core has its layout key) at tt, ss_cold and ff_hot; design target: 3-sigma bound at most 6.4 LSB at each
(20 % inside the row's 8 LSB), with the reference buffer's DC loop gain and phase
margin from refbuf_loop at the same corner. Written by benches/offset_corners.sh;
one section a run, oldest first.
EOF

table=$(mktemp)
{
  echo
  echo "## $(date -u "+%Y-%m-%d %H:%M") UTC, commit $(git rev-parse --short HEAD 2>/dev/null || echo none) with the working tree's blocks"
  echo
  echo "$note"
  echo
  echo "| corner | mean (LSB) | sigma (LSB) | mean - 3 sigma | mean + 3 sigma | 3-sigma bound | refbuf dc_gain_db | refbuf pm_deg | offset bench netlists |"
  echo "|---|---|---|---|---|---|---|---|---|"
} > "$table"
cmds=()
for c in "${corners[@]}"; do
  dir=build/signoff/offset_corners.$c
  cmd="signoff sim signoff/tapir.toml offset --corner $c --samples 30 -j $jobs --out $dir"
  cmds+=("$cmd")
  $cmd > "$dir.log" 2>&1 || { echo "FAILED: $cmd (see $dir.log)"; exit 1; }
  # the two 3-sigma bounds that signoff wrote for the row
  read -r lo hi < <(python3 - "$dir/spec/values.csv" <<'PY'
import csv, sys
v = sorted(float(r["value"]) for r in csv.DictReader(open(sys.argv[1])) if r["row"] == "offset")
if len(v) != 2:
    sys.exit("expected the two 3-sigma bounds of the offset row, found %d values" % len(v))
print(v[0], v[1])
PY
)
  ldir=build/signoff/offset_corners.loop.$c
  lcmd="signoff sim signoff/tapir.toml refbuf_loop --corner $c -j 1 --out $ldir"
  cmds+=("$lcmd")
  nets=$(grep -h "^Not a sign-off" "$dir.log" | sed 's/^Not a sign-off. //; s/; runs in.*//')
  line=$($lcmd 2>&1 | grep "^refbuf_loop $c:") || { echo "FAILED: $lcmd"; exit 1; }
  gain=$(sed -n 's/.*dc_gain_db=\([^,]*\).*/\1/p' <<<"$line")
  pm=$(sed -n 's/.*pm_deg=\([^,]*\).*/\1/p' <<<"$line")
  [ -n "$gain" ] && [ -n "$pm" ] || { echo "FAILED: no dc_gain_db or pm_deg in: $line"; exit 1; }
  python3 - "$c" "$lo" "$hi" "$gain" "$pm" "$nets" >> "$table" <<'PY'
import sys
c, lo, hi, gain, pm, nets = sys.argv[1], *map(float, sys.argv[2:6]), sys.argv[6]
mean, sigma = (lo + hi) / 2, (hi - lo) / 6
print(f"| {c} | {mean:+.2f} | {sigma:.2f} | {lo:+.2f} | {hi:+.2f} | {max(abs(lo), abs(hi)):.2f} | {gain:.1f} | {pm:.1f} | {nets} |")
PY
done
{
  echo
  echo "Commands:"
  echo
  for cmd in "${cmds[@]}"; do echo "    $cmd"; done
} >> "$table"
cat "$table" | tee -a "$out"
rm -f "$table"
