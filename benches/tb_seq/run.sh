#!/bin/sh
set -eu
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: $0 OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$out"
rm -rf "$out/obj"

verilator --binary --timing -Wno-ZERODLY --timescale 1ns/1ps --x-initial unique --top-module tb_seq \
  --Mdir "$out/obj" -o tb_seq --build-jobs 2 \
  rtl/jpt_seq.sv benches/tb_seq/tb_seq.sv > "$out/build.log" 2>&1 || {
  tail -20 "$out/build.log" >&2
  exit 1
}

"$out/obj/tb_seq" +verilator+seed+1 +verilator+rand+reset+2 > "$out/run.log" 2>&1 || {
  tail -20 "$out/run.log" >&2
  exit 1
}
grep -v '^failures = ' "$out/run.log" || true
grep -E '^failures = [0-9]+$' "$out/run.log"
