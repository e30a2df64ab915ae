#!/usr/bin/env bash
# Flow bench: routes wphy_byte through the stock flow in the run folder and prints its violations and slack.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
work=$run/flow
mkdir -p "$run"

/usr/bin/time -f '%e %U %S' -o "$run/cpu.txt" bash "$root/flow/run.sh" "$work" > "$run/run.log" 2>&1 || {
  echo "flow: flow/run.sh failed, see $run/run.log" >&2; tail -20 "$run/run.log" >&2; exit 1; }

results=$work/results/sky130hd/wphy_byte/base
reports=$work/reports/sky130hd/wphy_byte/base
python3 "$root/flow/report.py" --route "$work/logs/sky130hd/wphy_byte/base/5_2_route.json" \
  --slow "$reports/sta_slow.rpt" --fast "$reports/sta_fast.rpt" --sdc "$results/6_final.sdc" > "$run/figures.txt" || {
  echo "flow: the flow's reports could not be read" >&2; exit 1; }
cat "$run/figures.txt"
