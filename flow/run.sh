#!/usr/bin/env bash
# Takes wphy_byte through the kit's stock OpenROAD flow, then times the routed block at each corner alone.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# Benches get NUM_CORES=1 and OMP_NUM_THREADS=1 from signoff, which nproc follows, so the flow takes its own
# FLOW_CORES, and all online cores when it is unset.
cores=${FLOW_CORES:-$(getconf _NPROCESSORS_ONLN)}
unset NUM_CORES MAKEFLAGS MAKELEVEL MFLAGS

: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
for tool in yosys openroad klayout; do
  command -v $tool > /dev/null || { echo "run.sh: $tool is not on PATH" >&2; exit 1; }
done

# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp

# STOCK FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  echo "run.sh: the flow stopped, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }

# ONE CORNER A SESSION
# The flow times both corners in one session, where the forwarded clock's latency mixes them, so each
# corner's slack, the gearbox window included, comes from a session of its own.
results=$work/results/sky130hd/wphy_byte/base
reports=$work/reports/sky130hd/wphy_byte/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  STA_LIBERTY=$liberty STA_RESULTS=$results STA_REPORT=$reports/sta_$corner.rpt \
    openroad -exit -no_init -threads "$cores" "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
    echo "run.sh: timing at the $corner corner stopped, see $work/sta_$corner.log" >&2; exit 1; }
  # A generated clock without a path from clk_ser, or a name that matches nothing, would leave the window
  # timed against an ideal edge or not at all.
  if grep -E 'STA-1062|not found' "$work/sta_$corner.log" >&2; then
    echo "run.sh: the $corner session did not read the constraints whole, see $work/sta_$corner.log" >&2; exit 1
  fi
done
echo "run.sh: routed and timed in $work"
