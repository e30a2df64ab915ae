#!/usr/bin/env bash
# Runs the lane at tt with behavioural stand-ins for every cell not named on the command line.
# Usage: [PHASE=code] benches/lane_standins.sh RUN_FOLDER [CELL ...]
set -euo pipefail

root=$(pwd)
run=${1:?usage: benches/lane_standins.sh RUN_FOLDER [CELL ...]}
shift
mkdir -p "$run"
run=$(cd "$run" && pwd)

cat > "$run/dev_header.spice" <<HEADER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
HEADER

# NETLIST: STAND-INS, LESS THE CELLS SWAPPED FOR TRANSISTORS
awk -v swapped=" $* " '
  /^\.subckt / { skip = index(swapped, " " $2 " ") > 0 }
  !skip { print }
  /^\.ends/ { skip = 0 }
' benches/standins.sp > "$run/dev_cells.spice"
for cell in "$@"; do
  cat "cells/$cell.sp" >> "$run/dev_cells.spice"
done

# A trial phase code replaces the one set by hand for tt.
if [ -n "${PHASE:-}" ]; then
  sed -E "s/^(  tt\).*phase=)[0-9]+/\1$PHASE/" benches/lane.sh > "$run/lane_trial.sh"
else
  cp benches/lane.sh "$run/lane_trial.sh"
fi

SIGNOFF_DIR=$run SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
SIGNOFF_HEADER=$run/dev_header.spice SIGNOFF_NETLIST=$run/dev_cells.spice \
  bash "$run/lane_trial.sh"
