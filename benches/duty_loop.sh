#!/usr/bin/env bash
# Duty loop bench: wphy_duty in Icarus trims one cursor path on transistors through duty_det and zq_cal.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/benches/run_deck.sh"

# LOGIC CLOCK, SETTLE AND LENGTH
# The FSM runs on a 125 MHz clock, as clk_word. The detector's slower pole is 15 ns at tt, and settle 3
# gives it 32 ns before the strobe, which leaves under 3 mV of a one-code step of 21 mV, an eighth of
# a code (note "Duty detector"). A code costs 2 * (settle + 3) cycles. The run stops 12 ns after done,
# and codes only bounds a walk that does not end: signoff sim ... duty_loop --at codes=N allows more.
period=8e-9
settle=${SIGNOFF_SETTLE:-3}
codes=${SIGNOFF_CODES:-4}
timeout=1                         # 256 cycles against 12 a code at settle 3
for value in "$settle" "$codes"; do
  [[ $value =~ ^([0-9]+)(\.0*)?$ ]] && [ "${BASH_REMATCH[1]}" -ge 1 ] && [ "${BASH_REMATCH[1]}" -le 16 ] || {
    echo "duty_loop: settle and codes must be whole numbers from 1 to 16 (got '$value')" >&2; exit 1; }
done
settle=$((10#${settle%%.*}))
codes=$((10#${codes%%.*}))

mkdir -p "$run"
cd "$run"

# FSM FOR D_COSIM
# The wrapper goes first, so its timescale covers the FSM too.
iverilog -g2012 -o duty_cosim.vvp -Pduty_cosim.SETTLE="$settle" -Pduty_cosim.TIMEOUT="$timeout" \
  "$root/benches/duty_cosim.sv" "$root/rtl/wphy_pkg.sv" "$root/rtl/wphy_duty.sv" > iverilog.log 2>&1 || {
  echo "duty_loop: iverilog failed, see $run/iverilog.log" >&2; cat iverilog.log >&2; exit 1; }

# TIMING
# Start is taken on the clock edge at 3.5 periods; done follows the codes and two finishing cycles.
awk -v p=$period -v s=$settle -v n=$codes 'BEGIN {
  stop = (3.5 + n * 2 * (s + 3) + 2) * p + 14e-9
  printf ".param period=%g t_stop=%g\n.csparam t_stop=%g\n", p, stop, stop
}' > duty_timing.sp

cp "$root/levels/zq_cal.sp" .
kit_buffers buf_1 buf_2
run_deck duty_loop benches/duty_loop.sp

# FIGURES AND THE DECISION LOG
grep -E '^duty_(log|done):' ngspice.log || true
for figure in duty_code residual_duty_pct path_duty_pct loop_ns; do
  grep -E "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" ngspice.log || {
    echo "duty_loop: ngspice printed no $figure, see $run/ngspice.log" >&2; exit 1; }
done
echo "settle_cycles = $settle"
awk '{ printf "cpu_seconds = %.1f\n", $1 + $2 }' cpu.txt
