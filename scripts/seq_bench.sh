#!/usr/bin/env bash
# Runs the sequencer's Icarus benches and prints the sum of their failures.
set -euo pipefail
cd "$(dirname "$0")/.."

build=build/seq
mkdir -p "$build"
total=0
for bench in macdor_seq_tb macdor_seq_reset_tb; do
  iverilog -g2012 -s "$bench" -o "$build/$bench.vvp" rtl/macdor_seq.sv "rtl/$bench.sv"
  vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1
  line=$(grep -E '^failures = [0-9]+$' "$build/$bench.log" | tail -n 1 || true)
  if [ -z "$line" ]; then
    echo "$bench printed no failures line; see $build/$bench.log" >&2
    exit 1
  fi
  echo "$bench: $line" >&2
  total=$((total + ${line#failures = }))
done
echo "failures = $total"
