#!/bin/sh
# Sequencer through the stock OpenROAD flow, from the RTL to timed GDS
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2

export TMPDIR=/tmp
export FLOW_HOME=$flow_home

# Two cores at most, as the machine is shared.
cores=$(nproc)
if [ "$cores" -gt 2 ]; then
  cores=2
fi

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"

# Tools write stray files into the working folder, so the flow runs from
# build/flow and never from its own installation.
cd "$work"
make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
  finish generate_abstract

results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
logs=$work/logs/ihp-sg13g2/sequencer/base

# Layout DRC with the kit's deck. Its global density rules are turned off
# because they judge a whole chip after fill, not a 100 um block.
klayout -zz -rd in_gds="$results/6_final.gds" \
  -rd report_file="$reports/6_drc.lyrdb" -rd densityRules=false \
  -r "$platform/drc/sg13g2_maximal.lydrc" > "$logs/6_drc.log" 2>&1

# each corner in a session of its own
for corner in slow fast; do
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQUENCER_CORNER=$corner SEQUENCER_LIB=$platform/lib/$lib \
  SEQUENCER_SDC=$here/sequencer.sdc RESULTS_DIR=$results REPORTS_DIR=$reports \
    openroad -exit -no_init -threads 1 "$here/timing.tcl" > "$logs/7_timing_$corner.log" 2>&1
done

for file in 6_final.gds sequencer.lef; do
  test -s "$results/$file" || { echo "run.sh: the flow wrote no $file" >&2; exit 1; }
done
