#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# Under signoff the benches build in their own run folder
build=${SIGNOFF_DIR:-build/seq}
mkdir -p "$build"
total=0
for bench in macdor_seq_tb macdor_seq_reset_tb; do
  iverilog -g2012 -s "$bench" -o "$build/$bench.vvp" rtl/macdor_seq.sv "rtl/$bench.sv"
  if ! vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1; then
    echo "$bench did not run to its end; see $build/$bench.log" >&2
    exit 1
  fi
  line=$(tail -n 1 "$build/$bench.log")
  if ! [[ $line =~ ^failures\ =\ [0-9]+$ ]]; then
    echo "$bench did not end with a failures line; see $build/$bench.log" >&2
    exit 1
  fi
  echo "$bench: $line" >&2
  total=$((total + ${line#failures = }))
done
echo "failures = $total"
