#!/usr/bin/env bash
# Usage: flow/run_flow.sh WORK_FOLDER
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=${1:?usage: flow/run_flow.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
  "$root"/flow/*|"$root"/rtl/*) echo "run_flow: the work folder must lie outside the sources"; exit 1 ;;
esac

# STOCK FLOW
# Always from scratch, because the stock Makefile does not see a changed SDC or configuration.
rm -rf "$work/orfs"
cd "$work"
export TMPDIR=/tmp
start=$(date +%s)
if ! /usr/bin/time -f "%U %S" -o flow.cpu \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2 \
    > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "run_flow: the stock flow failed, see $work/flow.log"
  exit 1
fi
echo "flow: $(( $(date +%s) - start )) s wall, $(awk '{print $1 + $2}' flow.cpu) s CPU"

# SLACK AT EACH CORNER
results=$work/orfs/results/sky130hd/ditan_sequencer/base
logs=$work/orfs/logs/sky130hd/ditan_sequencer/base
if ! SLOW_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib" \
     FAST_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
     FINAL_ODB="$results/6_final.odb" FINAL_SDC="$results/6_final.sdc" FINAL_SPEF="$results/6_final.spef" \
     openroad -no_init -no_splash -exit "$here/slack.tcl" > slack.log 2>&1; then
  tail -n 20 slack.log
  echo "run_flow: the slack script failed, see $work/slack.log"
  exit 1
fi

# FIGURES
python3 "$root/scripts/flow_figures.py" --slack slack.log --route "$logs/5_2_route.json"
