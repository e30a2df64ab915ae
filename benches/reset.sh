#!/usr/bin/env bash
# Reset test of the logic in Icarus: outputs unknown after reset.
set -euo pipefail

root=$(pwd)
run=${1:-${SIGNOFF_DIR:?SIGNOFF_DIR is not set and no folder was given}}

command -v iverilog > /dev/null || { echo "reset: iverilog is not on PATH" >&2; exit 1; }
command -v vvp > /dev/null || { echo "reset: vvp is not on PATH" >&2; exit 1; }
[ -f "$root/rtl/wphy_pkg.sv" ] || { echo "reset: run from the project root, rtl/wphy_pkg.sv is missing" >&2; exit 1; }

# The package goes first, then every other module.
sources=("$root/rtl/wphy_pkg.sv")
for file in "$root"/rtl/*.sv; do
  [ "$file" -ef "$root/rtl/wphy_pkg.sv" ] || sources+=("$file")
done

mkdir -p "$run"
cd "$run"
rm -f reset.vvp reset.log
iverilog -g2012 -o reset.vvp "${sources[@]}" "$root/tests/logic/reset_tb.sv" > compile.log 2>&1 || {
  echo "reset: iverilog failed, see $PWD/compile.log" >&2; grep -v sorry compile.log | tail -20 >&2; exit 1; }
vvp -n reset.vvp > reset.log 2>&1 || { echo "reset: vvp failed, see $PWD/reset.log" >&2; tail -20 reset.log >&2; exit 1; }

line=$(grep -E '^reset_unknown_outputs = [0-9]+$' reset.log || true)
[ -n "$line" ] || { echo "reset: no reset_unknown_outputs line in $PWD/reset.log" >&2; exit 1; }
echo "$line"
