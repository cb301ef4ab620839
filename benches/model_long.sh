#!/usr/bin/env bash
# model_long.sh: the model's long records at tt, ss_cold and ff_hot (benches/model.toml,
# bench model_long: block runs at the corner, the drawn core's extraction, then the
# model: DNL and INL by code density, 256 samples a code, and a 4096-point SNDR
# record, for each of 30 mismatch seeds). Appends one section to runs/model_long.md.
# `make model-long`; the datasheet's model plots are drawn from these runs
# (python3 -m tapir.plots model).
set -euo pipefail
out=runs/model_long.md
mkdir -p runs build/signoff
[ -f "$out" ] || cat > "$out" <<'HEAD'
# The model's long records

DNL and INL (LSB, by code density on a ramp of 256 samples a code, noise on, end-point
INL) and SNDR (4096-point coherent sine at -0.5 dBFS, 100 kS/s) from the behavioural
model (tapir/model.py), over 30 mismatch seeds at each corner, with the parameters of
block runs made at that corner and the drawn DAC core's extraction. Model figures.
Written by benches/model_long.sh; one section a run, oldest first.
HEAD
{
  echo
  echo "## $(date -u "+%Y-%m-%d %H:%M") UTC, commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
  echo
  echo "| corner | DNL worst | DNL median | INL worst | INL median | SNDR lowest (dB) |"
  echo "|---|---|---|---|---|---|"
  for c in tt ss_cold ff_hot; do
    signoff sim benches/model.toml model_long --corner "$c" -j 1 --out "build/signoff/model_long.$c" \
      > "build/signoff/model_long.$c.log" 2>&1 || { echo "FAILED: model_long at $c"; exit 1; }
    line=$(grep "^model_long $c:" "build/signoff/model_long.$c.log") \
      || { echo "FAILED: model_long at $c printed no figures"; exit 1; }
    line=${line#*: }
    get() { echo "$line" | tr ',' '\n' | sed -n "s/^ *$1=//p"; }
    echo "| $c | $(get dnl_lsb) | $(get dnl_median_lsb) | $(get inl_lsb) | $(get inl_median_lsb) | $(get sndr_min_db) |"
  done
} | tee -a "$out"
