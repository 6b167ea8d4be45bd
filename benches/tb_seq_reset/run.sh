#!/bin/sh
set -eu
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
  echo "usage: $0 OUTPUT_DIR (or set SIGNOFF_DIR)" >&2
  exit 2
fi
routed=build/seq/jpt_seq_routed.v
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
if [ ! -s "$routed" ]; then
  echo "$routed is missing: run make seq" >&2
  exit 1
fi
mkdir -p "$out"

# VIEWS
run_view() {
  view=$1
  shift
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$view.vvp" "$@" \
    benches/tb_seq_reset/tb_seq_reset.sv > "$out/$view.build.log" 2>&1 || {
    cat "$out/$view.build.log" >&2
    exit 1
  }
  vvp -n "$out/$view.vvp" > "$out/$view.log" 2>&1 || {
    tail -20 "$out/$view.log" >&2
    exit 1
  }
  if ! grep -q -E '^unknowns = [0-9]+$' "$out/$view.log"; then
    tail -20 "$out/$view.log" >&2
    exit 1
  fi
  grep -v -E '^(samples|unknowns) = ' "$out/$view.log" || true
  sed -n -E "s/^(samples|unknowns) = ([0-9]+)$/\1_$view = \2/p" "$out/$view.log"
}

run_view rtl rtl/jpt_seq.sv

# The kit's functional models delay each flop by one unit, here 1 ns, and every
# other cell by none.
for start in 0 1; do
  run_view "routed_gate_$start" -DFUNCTIONAL -DUNIT_DELAY=#1 -DCLOCK_GATE_START="1'b$start" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$routed"
done

# TOTAL
cat "$out/rtl.log" "$out/routed_gate_0.log" "$out/routed_gate_1.log" |
  awk '/^unknowns = [0-9]+$/ { total += $3 } END { print "unknowns = " total }'
