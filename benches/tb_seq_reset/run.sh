#!/bin/sh
set -eu
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: $0 OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/tb_seq_reset.vvp" \
  rtl/jpt_seq.sv benches/tb_seq_reset/tb_seq_reset.sv > "$out/build.log" 2>&1 || {
  cat "$out/build.log" >&2
  exit 1
}

vvp -n "$out/tb_seq_reset.vvp" > "$out/run.log" 2>&1 || {
  tail -20 "$out/run.log" >&2
  exit 1
}
grep -v '^unknowns = ' "$out/run.log" || true
grep -E '^unknowns = [0-9]+$' "$out/run.log"
