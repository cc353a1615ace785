#!/usr/bin/env bash
# Runs each listed bench at each listed corner of a configuration, logs every run, and fails if any run failed.
# usage: scripts/runs.sh CONFIG LOG "CORNER ..." "BENCH ..." [signoff sim options]
set -uo pipefail
config=$1 log=$2 corners=$3 benches=$4
shift 4
mkdir -p "$(dirname "$log")"
: > "$log"
failed=0
for corner in $corners; do
  for bench in $benches; do
    if ! signoff sim "$config" "$bench" --corner "$corner" "$@" >> "$log" 2>&1; then
      echo "run failed: $bench at $corner" | tee -a "$log"
      failed=1
    fi
  done
done
cat "$log"
exit $failed
