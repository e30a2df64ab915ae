#!/usr/bin/env bash
# ZQ bench: wphy_zq in Icarus closes the loop through zq_cal on transistors, then one side is measured.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/benches/run_deck.sh"

# LOGIC CLOCK AND SETTLE
# The FSM runs on a 125 MHz clock, as clk_word, with settle 1, so each comparison takes four cycles
# (settle, strobe, capture of the decision, decide) and the strobe comes 8 ns after a code change. The comparator input settles to 0.2 mV within
# 2.9 ns at ss (note "ZQ calibration"), and the bench prints its worst error at a strobe as
# input_error_mv. signoff sim ... zq --at settle=N repeats the run with a longer settle.
period=8e-9
settle=${SIGNOFF_SETTLE:-1}
timeout=1                         # 256 cycles a step against 48 at settle 1
comparisons=24                    # two steps, two chopped runs of six bits each
[[ $settle =~ ^([0-9]+)(\.0*)?$ ]] && [ "${BASH_REMATCH[1]}" -ge 1 ] && [ "${BASH_REMATCH[1]}" -le 15 ] || {
  echo "zq: settle '$settle' is not a whole number from 1 to 15" >&2; exit 1; }
settle=$((10#${BASH_REMATCH[1]}))

mkdir -p "$run"
cd "$run"

# FSM FOR D_COSIM
# The wrapper goes first, so its timescale covers the FSM too.
iverilog -g2012 -o zq_cosim.vvp -Pzq_cosim.SETTLE="$settle" -Pzq_cosim.TIMEOUT="$timeout" \
  "$root/benches/zq_cosim.sv" "$root/rtl/wphy_pkg.sv" "$root/rtl/wphy_zq.sv" > iverilog.log 2>&1 || {
  echo "zq: iverilog failed, see $run/iverilog.log" >&2; cat iverilog.log >&2; exit 1; }

# TIMING
# Start is taken on the clock edge at 3.5 periods; done follows 24 comparisons and one finishing
# cycle later. The side is measured from two periods after that, in four phases of 10 ns.
awk -v p=$period -v s=$settle -v n=$comparisons 'BEGIN {
  side = (3.5 + n * (s + 3) + 1 + 2) * p
  printf ".param period=%g t_side=%g t_phase=10n\n", p, side
  printf ".csparam t_side=%g\n.csparam t_phase=10n\n", side
}' > zq_timing.sp

cp "$root/levels/zq_cal.sp" .
kit_buffers buf_1 buf_2
run_deck zq benches/zq.sp

# FIGURES AND THE DECISION LOG
grep -E '^zq_(log|run|done):' ngspice.log || true
for figure in pullup_ohm pulldown_ohm pu_code pd_code pullup_ohm_mid pullup_ohm_link pulldown_ohm_mid \
  pulldown_ohm_link input_error_mv loop_ns; do
  grep -E "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" ngspice.log || {
    echo "zq: ngspice printed no $figure, see $run/ngspice.log" >&2; exit 1; }
done
echo "settle_cycles = $settle"
awk '{ printf "cpu_seconds = %.1f\n", $1 + $2 }' cpu.txt
