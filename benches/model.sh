#!/usr/bin/env bash
# Model bench: block runs at the corner, duty trims, ZQ and training by the logic on the model, eight lanes at 1e-12.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bin=$root/build/bin
blocks=$run/blocks

[ -x "$bin/wphy_model" ] || { echo "model: $bin/wphy_model is missing; run make first" >&2; exit 1; }
[ -f "$root/benches/block_runs.sh" ] || { echo "model: benches/block_runs.sh is missing" >&2; exit 1; }
mkdir -p "$run"

# step NAME COMMAND... runs one part, keeping its user and system CPU in cpu_NAME.txt
step() {
  local name=$1
  shift
  /usr/bin/time -f '%U %S' -o "$run/cpu_$name.txt" "$@" || {
    echo "model: the $name step failed" >&2; exit 1; }
}

# LEGS, THEN ZQ BY THE LOGIC
# The leg run takes no trim codes, but the block-run script asks for a ladder and codes with every call.
step legs bash "$root/benches/block_runs.sh" "$blocks" --ladder long9 --pu 32 --pd 32 --runs legs
# A calibration that ends at a range limit is a result, not a failure of the bench. The logic then
# parks every segment, so no block run at those codes would describe a working byte, and the bench
# reports that no lane trained.
status=0
/usr/bin/time -f '%U %S' -o "$run/cpu_zq.txt" "$bin/wphy_model" zq --legs "$blocks/legs.txt" > "$run/zq.txt" ||
  status=$?
[ $status -eq 0 ] || [ $status -eq 3 ] || { echo "model: the zq step failed" >&2; exit 1; }
if [ $status -eq 3 ]; then
  echo "model: ZQ calibration failed, so no lane trains:" >&2
  cat "$run/zq.txt" >&2
  printf 'lanes_trained = 0\ntiming_margin_ui = 0\n'
  grep -E '^(pu_code|pd_code|zq_fail_code) = ' "$run/zq.txt"
  exit 0
fi
pu=$(sed -n 's/^pu_code = \([0-9][0-9]*\)$/\1/p' "$run/zq.txt")
pd=$(sed -n 's/^pd_code = \([0-9][0-9]*\)$/\1/p' "$run/zq.txt")
[ -n "$pu" ] && [ -n "$pd" ] || { echo "model: no pu_code or pd_code in $run/zq.txt" >&2; exit 1; }

# EDGES, CLOCK, SAMPLER, DUTY DETECTOR AND DUTY MISMATCH AT THOSE CODES ON THE NINE-PAIR LADDER
step blocks bash "$root/benches/block_runs.sh" "$blocks" --ladder long9 --pu "$pu" --pd "$pd" \
  --runs edges,clock,sampler,duty,duty_mismatch

# TRAINING AND THE ESTIMATE
step byte "$bin/wphy_model" byte --blocks "$blocks" --trace "$run/trace.txt" --bathtub "$run/bathtub.txt" \
  > "$run/byte.txt"

# FIGURES
for figure in timing_margin_ui lanes_trained rj_rms_ps noise_rms_mv offset_3sigma_mv tx_duty_sigma_pct \
  rx_duty_sigma_pct tx_duty_error_pct \
  rx_duty_error_pct trim_main trim_clock clock_skew_half_codes pu_code pd_code phase_code fail_code \
  cpu_seconds_per_lane_bit; do
  grep -qE "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" "$run/byte.txt" || {
    echo "model: wphy_model printed no $figure, see $run/byte.txt" >&2; exit 1; }
done
grep -E '^[a-z0-9_]+ = ' "$run/byte.txt"
grep -E '^fail_name: ' "$run/byte.txt" >&2 || true
for part in legs zq blocks byte; do
  awk -v part=$part 'NF == 2 { printf "cpu_%s_s = %.2f\n", part, $1 + $2 }' "$run/cpu_$part.txt"
done
