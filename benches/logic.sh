#!/usr/bin/env bash
# Logic bench: the Icarus reset test of wphy_byte, then its training cases around the link model.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bench=$root/build/bin/logic_bench
cases=$root/tests/cases/logic
mkdir -p "$run"

bash "$root/benches/reset.sh" "$run/reset"

# TRAINING CASES ON THE SYNTHETIC TABLES
# The tables are written for each run by their generator, so only the generator is kept in the tree.
[ -x "$bench" ] || { echo "logic: $bench is missing; run make first" >&2; exit 1; }
[ -f "$cases/make_tables.py" ] || { echo "logic: $cases/make_tables.py is missing" >&2; exit 1; }
python3 "$cases/make_tables.py" "$run/tables" || { echo "logic: the synthetic tables were not written" >&2; exit 1; }
"$bench" --cases "$run/tables" --log "$run/cases.log" > "$run/figures.txt" || {
  echo "logic: logic_bench stopped, see $run/cases.log" >&2; exit 1; }
grep -qE '^failures = [0-9]+$' "$run/figures.txt" && grep -qE '^cases = [0-9]+$' "$run/figures.txt" || {
  echo "logic: no failures or cases line from logic_bench" >&2; exit 1; }
cat "$run/figures.txt"
