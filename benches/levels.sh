#!/usr/bin/env bash
# Levels bench: tx_slice and clk_fwd segment by segment against the folded groups the lane runs.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/benches/run_deck.sh"

mkdir -p "$run"
cd "$run"
run_deck levels benches/levels.sp
for figure in data_diff_mv clock_diff_mv data_swing_mv clock_swing_mv; do
  grep -E "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" ngspice.log || {
    echo "levels: ngspice printed no $figure, see $run/ngspice.log" >&2; exit 1; }
done
