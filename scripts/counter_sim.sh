#!/usr/bin/env bash
# ---------------------------------------------------------------
# counter_sim.sh  test count bench and reset test in Icarus
# ---------------------------------------------------------------
# usage: scripts/counter_sim.sh [OUTDIR]
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
outdir="${1:-${SIGNOFF_DIR:-$root/build/counter}}"
rtl="$root/rtl/test_sequencer.sv"
cases="$root/tests/cases/counter/cases.txt"
mkdir -p "$outdir"

fail() { echo "counter_sim: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$cases" ] || fail "case table $cases not found"

# ---------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------
# vvp exits 0 even after a failed check, so each log must end in
# exactly one figure line of its own.
run() {
  local name="$1" bench="$2" figure="$3"; shift 3
  iverilog -g2012 -Wall -o "$outdir/$name.vvp" "$bench" "$rtl" > "$outdir/$name.build.log" 2>&1 \
    || fail "$name does not build (see $outdir/$name.build.log)"
  vvp -n "$outdir/$name.vvp" "$@" > "$outdir/$name.log" 2>&1 \
    || fail "$name stopped (see $outdir/$name.log)"
  local lines
  lines=$(grep -cE "^$figure = [0-9]+$" "$outdir/$name.log" || true)
  [ "$lines" = 1 ] || fail "$name printed no single '$figure' line (see $outdir/$name.log)"
  grep -E "^$figure = [0-9]+$" "$outdir/$name.log"
  grep -E "MISS" "$outdir/$name.log" >&2 || true
}

run counter_bench "$root/rtl/tb/test_sequencer_tb.sv" failures "+cases=$cases"
run counter_reset "$root/rtl/tb/test_sequencer_reset_tb.sv" unknown_outputs
