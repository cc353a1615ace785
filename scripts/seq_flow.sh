#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

if [ $# -gt 0 ]; then
  work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  echo "usage: seq_flow.sh WORK_DIR (or run under signoff, which sets SIGNOFF_DIR)" >&2
  exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/macdor_seq/base
logs=$work/logs/ihp-sg13g2/macdor_seq/base
reports=$work/reports/ihp-sg13g2/macdor_seq/base

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# STOCK FLOW
# Earlier results and markers are removed first, because the flow's make would take old results as
# up to date and an old marker database would be read.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work/drc"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
  > "$work/flow.log" 2>&1 || fail "the flow failed; see $work/flow.log"
for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# TIMING
# Each corner is timed with its own Liberty loaded alone, with the SDC's 5 % derates.
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQ_ODB=$results/6_final.odb SEQ_LIB=$lib SEQ_SDC=$root/flow/macdor_seq.sdc \
    SEQ_SPEF=$results/6_final.spef SEQ_REPORT=$work/timing_$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || fail "timing at $corner failed; see $work/timing_$corner.log"
done

# DRC
# The kit's KLayout deck, main and extra rules. Density is left out, because metal fill is added at
# the macro's top level. KLayout runs flat on one thread: in deep mode with a thread a core it
# crashed once while freeing its shape store, after the checks had run. The deck's script exits 1
# both when it finds violations and when it fails, so only its own violation message lets the
# markers be counted.
drc_status=0
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
  --topcell=macdor_seq --run_dir="$work/drc" --no_density --mp=1 --density_thr=1 --run_mode=flat \
  > "$work/drc.log" 2>&1 || drc_status=$?
if [ "$drc_status" -ne 0 ] && ! grep -q 'Violations were detected in the layout' "$work/drc.log"; then
  fail "the kit's DRC failed; see $work/drc.log"
fi

# DESIGN FIGURES
# For the log only, not judged
"$PYTHON_EXE" -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print("cells {:.0f}, fill cells {:.0f}, cell area {:.1f} um2, core {:.1f} um2, die {:.1f} um2, utilisation {:.1f} %".format(
    metrics["finish__design__instance__count__stdcell"], metrics["finish__design__instance__count__class:fill_cell"],
    metrics["finish__design__instance__area__stdcell"], metrics["finish__design__core__area"],
    metrics["finish__design__die__area"], 100 * metrics["finish__design__instance__utilization"]))
' "$logs/6_report.json" >&2 || true

# JUDGED FIGURES
# Worst slack over the corners, and the router's violations plus the DRC markers
"$PYTHON_EXE" "$root/scripts/flow_figures.py" \
  --corner slow "$work/timing_slow.log" "$work/timing_slow.rpt" \
  --corner fast "$work/timing_fast.log" "$work/timing_fast.rpt" \
  --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt" --drc-dir "$work/drc"
