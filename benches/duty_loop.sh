#!/usr/bin/env bash
# Duty loop bench: wphy_duty in Icarus trims one cursor path on transistors through duty_det and zq_cal.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/benches/run_deck.sh"

# LOGIC CLOCK, SETTLE AND LENGTH
# The FSM runs on a 125 MHz clock, as clk_word. The detector's slower pole is 15 ns at tt, and settle 3
# gives it 32 ns before the strobe, which leaves under 3 mV of a one-code step of 21 mV, an eighth of
# a code (note "Duty detector"). A code, or a pair of neighbours alternated, costs 2 * (settle + 3)
# cycles. Each run stops 12 ns after done, and codes only bounds a walk that does not end:
# signoff sim ... duty_loop --at codes=N allows more.
period=8e-9
settle=${SIGNOFF_SETTLE:-3}
codes=${SIGNOFF_CODES:-5}
timeout=1                         # 256 cycles against 12 a code at settle 3
for value in "$settle" "$codes"; do
  [[ $value =~ ^([0-9]+)(\.0*)?$ ]] && [ "${BASH_REMATCH[1]}" -ge 1 ] && [ "${BASH_REMATCH[1]}" -le 16 ] || {
    echo "duty_loop: settle and codes must be whole numbers from 1 to 16 (got '$value')" >&2; exit 1; }
done
settle=$((10#${settle%%.*}))
codes=$((10#${codes%%.*}))

# CASES
# nominal drives ck1g from a source high 450 ps of the period plus its edges. low holds the source high
# 4.5 ps shorter. out is high while ck1g is low, so out is then -0.77 % at code 16 at tt, where the lower
# of two neighbouring codes can be the farther one.
cases=(nominal low)
declare -A ck1g_high=([nominal]=0.45e-9 [low]=0.4455e-9)

mkdir -p "$run"
cd "$run"

# FSM FOR D_COSIM
# The wrapper goes first, so its timescale covers the FSM too.
iverilog -g2012 -o duty_cosim.vvp -Pduty_cosim.SETTLE="$settle" -Pduty_cosim.TIMEOUT="$timeout" \
  "$root/benches/duty_cosim.sv" "$root/rtl/wphy_pkg.sv" "$root/rtl/wphy_duty.sv" > iverilog.log 2>&1 || {
  echo "duty_loop: iverilog failed, see $run/iverilog.log" >&2; cat iverilog.log >&2; exit 1; }

# The two cases run side by side, each in its own folder, because one after the other they took more
# than the bench's 30 minutes on a loaded machine.
pids=()
for name in "${cases[@]}"; do
  mkdir -p "$run/$name"
  (
    cd "$run/$name"
    cp ../duty_cosim.vvp .

    # TIMING
    # Start is taken on the clock edge at 3.5 periods; done follows the codes and two finishing cycles.
    awk -v p=$period -v s=$settle -v n=$codes -v high="${ck1g_high[$name]}" 'BEGIN {
      stop = (3.5 + n * 2 * (s + 3) + 2) * p + 14e-9
      printf ".param period=%g t_stop=%g ck1g_high=%g\n", p, stop, high
      printf ".csparam t_stop=%g\n.csparam period=%g\n.csparam settle=%d\n", stop, p, s
    }' > duty_timing.sp

    cp "$root/levels/zq_cal.sp" .
    kit_buffers buf_1 buf_2
    run_deck duty_loop benches/duty_loop.sp
  ) &
  pids+=($!)
done
failed=0
for pid in "${pids[@]}"; do
  wait "$pid" || failed=1
done
[ "$failed" -eq 0 ] || { echo "duty_loop: a case failed, see $run/*/ngspice.log" >&2; exit 1; }

# FIGURES AND THE DECISION LOGS
# residual_duty_pct, the row's figure, is the residual of larger size of the two cases.
cd "$run"
for name in "${cases[@]}"; do
  grep -E '^duty_(log|done|pair):' "$name/ngspice.log" | sed "s/^/$name /" || true
done
declare -A value
for name in "${cases[@]}"; do
  for figure in duty_code residual_duty_pct path_duty_pct loop_ns start_duty_pct pair_trial pair_ripple_mv; do
    line=$(grep -E "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" "$name/ngspice.log" | tail -n 1) || {
      echo "duty_loop: ngspice printed no $figure for case $name, see $run/$name/ngspice.log" >&2; exit 1; }
    value[$name.$figure]=${line#* = }
    echo "${name}_$figure = ${line#* = }"
  done
done
awk -v a="${value[nominal.residual_duty_pct]}" -v b="${value[low.residual_duty_pct]}" 'BEGIN {
  worst = (b * b > a * a) ? b : a
  printf "residual_duty_pct = %.6g\n", worst
}'
echo "settle_cycles = $settle"
cat nominal/cpu.txt low/cpu.txt | awk '{ total += $1 + $2 } END { printf "cpu_seconds = %.1f\n", total }'
