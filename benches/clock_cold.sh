#!/usr/bin/env bash
# Forwarded-clock bench: clk_fwd through the long channel to clk_rx and the samplers, repeated cold at ss.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
bin=$root/build/bin
source "$root/benches/run_deck.sh"

# STIMULUS
ui=500e-12
seed_dq=0x01
seed_agg1=0x5a
seed_agg2=0x33
bits=48

# At ss the transient runs again at -40 C on the run's own supply, which is the crossing of ss,
# 1.71 V and high poly with the cold end of the range. At tt and ff it would be no crossing, so it is
# left out there to halve the CPU.
cold=0
[ "$corner" = ss ] && cold=1

for tool in prbs_pwl block_table wphy_model; do
  [ -x "$bin/$tool" ] || { echo "clock_cold: $bin/$tool is missing; run make first" >&2; exit 1; }
done
[ -f "$root/build/channel/long4.sp" ] || { echo "clock_cold: build/channel/long4.sp is missing; run make first" >&2; exit 1; }

mkdir -p "$run"
cd "$run"

# ZQ CODES FROM THE LEG TABLE
# pu and pd come from the logic's ZQ search on the model over this corner's leg table, as in the lane.
# The cold pass takes its own leg table at -40 C, since the DRAM interface calibrates ZQ at the
# temperature it starts at.
step legs bash -c "cd '$root' && bash benches/block_runs.sh '$run/blocks' --ladder long4 --pu 32 --pd 32 --runs legs" \
  > legs_run.txt
"$bin/wphy_model" zq --legs blocks/legs.txt > zq.txt || { echo "clock_cold: ZQ on the leg table failed, see $run/zq.txt" >&2; exit 1; }
pu=$(value pu_code zq.txt)
pd=$(value pd_code zq.txt)
if [ $cold -eq 1 ]; then
  cold_header cold
  step legs_cold env SIGNOFF_HEADER="$run/cold/header.spice" SIGNOFF_DIR="$run/cold" \
    bash -c "cd '$root' && bash benches/block_runs.sh '$run/cold/blocks' --ladder long4 --pu 32 --pd 32 --runs legs" \
    > legs_cold_run.txt
  "$bin/wphy_model" zq --legs cold/blocks/legs.txt > zq_cold.txt || {
    echo "clock_cold: ZQ on the cold leg table failed, see $run/zq_cold.txt" >&2; exit 1; }
  pu_cold=$(value pu_code zq_cold.txt)
  pd_cold=$(value pd_code zq_cold.txt)
fi

# STIMULUS
{
  "$bin/prbs_pwl" serial --seed $seed_dq --bits $bits --ui $ui --edge 60e-12 --delay 0 --name dq --amplitude vdd
  "$bin/prbs_pwl" serial --seed $seed_agg1 --bits $bits --ui $ui --edge 60e-12 --delay 0 --name agg1 --amplitude vdd
  "$bin/prbs_pwl" serial --seed $seed_agg2 --bits $bits --ui $ui --edge 60e-12 --delay 0 --name agg2 --amplitude vdd
} > stimulus.sp

# CODES
# Each code bit is a gain of 0 or 1 on the slice's ramped rail, and the cold pass switches to its own
# codes through cold_pass. The pull-up code is active low, as the legs take it.
pu_cold=${pu_cold:-$pu}
pd_cold=${pd_cold:-$pd}
{
  echo "* codes at $corner: pu $pu, pd $pd; cold pass: pu $pu_cold, pd $pd_cold"
  echo ".param cold_pass=0"
  for ((i = 5; i >= 0; i--)); do
    echo "Epun$i pun$i 0 vtx 0 {$((((63 - pu) >> i) & 1)) + cold_pass*($(( (((63 - pu_cold) >> i) & 1) - (((63 - pu) >> i) & 1) )))}"
  done
  for ((i = 5; i >= 0; i--)); do
    echo "Epd$i pd$i 0 vtx 0 {$(((pd >> i) & 1)) + cold_pass*($(( ((pd_cold >> i) & 1) - ((pd >> i) & 1) )))}"
  done
  printf '.control\nlet passes = %d\n.endc\n' $((cold + 1))
} > codes.sp

# DECK
kit_buffers clkbuf_8
cp "$root/build/channel/long4.sp" .
run_deck clock_cold benches/clock_cold.sp

# FIGURES
# The log is split at the cold pass's marker, and each part must hold its own figures.
awk '/^== cold pass/ { cold = 1; next } { print > (cold ? "cold_pass.txt" : "corner_pass.txt") }' ngspice.log
[ $cold -eq 0 ] || [ -s cold_pass.txt ] || { echo "clock_cold: the cold pass did not run, see $run/ngspice.log" >&2; exit 1; }

# A pass without exactly ten clk rises in its window has no duty, and its edge row fails.
figures() {   # log suffix pu pd temperature
  local log=$1 s=$2 edges
  edges=$(printf '%.0f' "$(value clock_edges "$log")")
  printf 'clock_edges%s = %d
' "$s" "$edges"
  printf 'clock_pad_duty%s_pct = %.4f\n' "$s" "$(value clock_pad_duty_pct "$log")"
  if [ "$edges" -eq 10 ]; then
    printf 'clock_duty%s_pct = %.4f\n' "$s" "$(value clock_duty_pct "$log")"
  else
    echo "clock_cold: $edges clk rises in the window of the ${s:+cold }pass, so no duty" >&2
  fi
  printf 'clock_pad_cm%s_mv = %.1f
' "$s" "$(value clock_pad_cm_mv "$log")"
  printf 'clock_pad_diff_max%s_mv = %.1f
' "$s" "$(value clock_pad_diff_max_mv "$log")"
  printf 'clock_pad_diff_min%s_mv = %.1f
' "$s" "$(value clock_pad_diff_min_mv "$log")"
  awk -v pu="$(value pu_applied "$log")" -v pd="$(value pd_applied "$log")" -v want_pu="$3" -v want_pd="$4" \
    -v t="$(value temp_c "$log")" -v want_t="$5" 'BEGIN {
    if (pu - want_pu > 0.01 || want_pu - pu > 0.01 || pd - want_pd > 0.01 || want_pd - pd > 0.01) {
      printf "clock_cold: the deck ran pu %s, pd %s, not %s, %s\n", pu, pd, want_pu, want_pd > "/dev/stderr"; exit 1 }
    if (t - want_t > 0.5 || want_t - t > 0.5) {
      printf "clock_cold: the pass ran at %s C, not %s C\n", t, want_t > "/dev/stderr"; exit 1 }
  }' || exit 1
}
figures corner_pass.txt "" "$pu" "$pd" "${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
[ $cold -eq 0 ] || figures cold_pass.txt _cold "$pu_cold" "$pd_cold" -40

# CODES AND CPU
printf 'pu_code = %s\npd_code = %s\n' "$pu" "$pd"
[ $cold -eq 0 ] || printf 'pu_code_cold = %s\npd_code_cold = %s\n' "$pu_cold" "$pd_cold"
awk 'NF == 2 { printf "cpu_transient_s = %.2f\n", $1 + $2 }' cpu.txt
for part in legs legs_cold; do
  [ -f "cpu_$part.txt" ] || continue
  awk -v part=$part 'NF == 2 { printf "cpu_%s_s = %.2f\n", part, $1 + $2 }' "cpu_$part.txt"
done
