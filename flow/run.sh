#!/usr/bin/env bash
# nelquad controller flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=2

# start from an empty work folder, so that no report is left from an older run
rm -rf "$work"
mkdir -p "$work"

orfs() {
  make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NELQUAD_ROOT="$root" NUM_CORES="$cores" "$@"
}

echo "== synthesis, floorplan, placement, clock tree, routing"
orfs finish

# The density rules are left out. They hold for the chip with its fill, and a block
# of this size misses them whatever its routing.
echo "== KLayout DRC"
results=$work/results/ihp-sg13g2/nelquad_ctrl/base
platform=$flow_home/platforms/ihp-sg13g2
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
  || { cat "$work/drc.log"; exit 1; }

echo "== timing at slow and fast"
NELQUAD_ROOT=$root FLOW_RESULTS=$results \
  FLOW_REPORT=$work/timing.rpt FLOW_AREA=$work/die.rpt FLOW_CHECKS=$work/checks.rpt \
  FLOW_ENABLES=$work/enables.rpt \
  SLOW_LIB=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/report.tcl" \
  > "$work/timing.log" 2>&1 || { cat "$work/timing.log"; exit 1; }
cat "$work/timing.rpt"
