#!/usr/bin/env bash
# Margin bench: offset codes -4 to +4 through the logic's segment map, on the transistor driver and long channel.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
bin=$root/build/bin
source "$root/benches/run_deck.sh"

# SCHEDULE
# The bench clocks run until the held word has reached the segments and then stop, so the slice and
# the channel come to DC, where the offset is defined. The codes then walk up with the main cursor at
# one polarity and, after one more ck1g edge, down at the other. Each code is read as the mean of the
# two, so the data set drops out even at the odd codes, where it has 13 segments, and the small lag
# of the walk up cancels against that of the walk down. The channel's skin blocks settle a step with
# a time constant near 32 ns (note "Margin bench settling"), so a code gets four of them, and the
# steps of the whole data swing (power-up, polarity change) get more.
pre=0                 # taps of the 12-segment data set; the offset does not depend on them
post=0
flush_ns=8            # two ck250 periods
settle_ns=130
settle_long_ns=240
read_ns=20            # each code is read over the last 20 ns before 1 ns ahead of the next change
tmax=5e-9             # largest time step, taken once the clocks have stopped and a step has settled
codes=(-4 -3 -2 -1 0 1 2 3 4)

for tool in wphy_model margin_measure; do
  [ -x "$bin/$tool" ] || { echo "margin: $bin/$tool is missing; run make first" >&2; exit 1; }
done
[ -f "$root/build/channel/long4.sp" ] || { echo "margin: build/channel/long4.sp is missing; run make first" >&2; exit 1; }
for tool in iverilog vvp; do
  command -v $tool > /dev/null || { echo "margin: $tool is not on PATH" >&2; exit 1; }
done

mkdir -p "$run"
cd "$run"

# TRIM CODES FROM THE ZQ LOOP
# pu and pd come from the logic's ZQ search on the model, over the leg table of this corner.
blocks=$run/blocks
step legs bash -c "cd '$root' && bash benches/block_runs.sh '$blocks' --ladder long4 --pu 32 --pd 32 --runs legs" \
  > legs_run.txt
status=0
"$bin/wphy_model" zq --legs "$blocks/legs.txt" > zq.txt || status=$?
[ $status -eq 0 ] || { echo "margin: ZQ calibration on the leg table failed (status $status), see $run/zq.txt" >&2; exit 1; }
pu=$(value pu_code zq.txt)
pd=$(value pd_code zq.txt)

# SEGMENT MAP FROM THE LOGIC
iverilog -g2012 -o margin_map.vvp "$root/rtl/wphy_pkg.sv" "$root/rtl/wphy_segments.sv" "$root/benches/margin_map.sv" \
  > map_compile.log 2>&1 || { echo "margin: iverilog failed, see $run/map_compile.log" >&2; exit 1; }
vvp -n margin_map.vvp +pre=$pre +post=$post > map_run.log 2>&1 || {
  echo "margin: the segment map run failed, see $run/map_run.log" >&2; exit 1; }
grep -E '^-?[0-9]+( [0-7]){32}$' map_run.log > map.txt || true
awk -v want="${codes[*]}" '
  BEGIN { count = split(want, code, " ") }
  { row++; if ($1 != code[row]) { printf "margin: row %d of the map is code %s, not %s\n", row, $1, code[row] > "/dev/stderr"; bad = 1 } }
  END {
    if (row != count) { printf "margin: the map holds %d codes, not %d\n", row, count > "/dev/stderr"; bad = 1 }
    exit bad
  }' map.txt || { echo "margin: the segment map in $run/map_run.log is not usable" >&2; exit 1; }

# SEGMENTS FOLDED BY THEIR CODES OVER THE WALK
# Segments that take the same select codes at every step move together, so each such group is one
# tx_segment of N legs, as the lane folds them (bench levels holds that form to tx_slice). The data
# set is one group of 12, and the offset segments, whose codes differ from step to step, stay one
# segment each with the codes the logic gives them.
tie() { if [ "$1" -ne 0 ]; then printf 'vtx'; else printf '0'; fi; }
code_bits() { local value=$1 width=$2 out="" i; for ((i = width - 1; i >= 0; i--)); do out+=" $(tie $(((value >> i) & 1)))"; done; printf '%s' "$out"; }
trims="$(code_bits $((63 - pu)) 6)$(code_bits $pd 6)"

# intervals.txt: code, ck1g level while it is read (0 low, 1 high), start and end in ns
walk_down=()
for ((i = ${#codes[@]} - 1; i >= 0; i--)); do walk_down+=("${codes[i]}"); done
{
  t=0
  for hold in 0 1; do
    if [ $hold -eq 0 ]; then
      order=("${codes[@]}"); length=$((flush_ns + settle_long_ns))
    else
      order=("${walk_down[@]}"); length=$settle_long_ns
    fi
    for code in "${order[@]}"; do
      echo "$code $hold $t $((t + length))"
      t=$((t + length))
      length=$settle_ns
    done
  done
} > intervals.txt
awk -v read=$read_ns 'BEGIN { print "code hold start_s end_s" } { printf "%d %d %.4e %.4e\n", $1, $2, ($4 - 1 - read) * 1e-9, ($4 - 1) * 1e-9 }' \
  intervals.txt > windows.txt

awk -v flush=$flush_ns -v tmax=$tmax -v trims="$trims" -v title="* codes at $corner: pu $pu, pd $pd, pre $pre, post $post" '
  # level of bit b of a select code, as a PWL value
  function level(code, b) { return int(code / 2 ^ b) % 2 ? "{vdd}" : "0" }
  function tie(code, b) { return int(code / 2 ^ b) % 2 ? "vtx" : "0" }
  # bench clock of this period, running from 0 to the end of the flush, edges as PULSE(0 vdd 0 50p 50p)
  function clock(name, period, extra,   k, wave) {
    wave = ""
    for (k = 0; k * period < flush; k++)
      wave = wave sprintf(" %gn 0 %gn {vdd} %gn {vdd} %gn 0", k * period, k * period + 0.05, (k + 0.5) * period, (k + 0.5) * period + 0.05)
    printf "V%s %s_src 0 PWL(%s%s)\n", name, name, substr(wave, 2), extra
  }
  FNR == NR { code[NR] = $1; start[NR] = $3; stop[NR] = $4; intervals = NR; if ($2 == 1 && flip == "") flip = $3; next }
  { for (s = 0; s < 16; s++) { p[$1, s] = $(s + 2); n[$1, s] = $(s + 18) } }
  END {
    print title
    printf ".param tstop=%.4e tmax=%s\n", stop[intervals] * 1e-9, tmax
    clock("ck250", 4, "")
    clock("ck500", 2, "")
    clock("ck1g", 1, sprintf(" %gn 0 %gn {vdd}", flip, flip + 0.05))
    groups = 0
    for (s = 0; s < 16; s++) {
      key = ""
      for (k = 1; k <= intervals; k++) key = key p[code[k], s] n[code[k], s] " "
      if (!(key in group)) { group[key] = ++groups; first_segment[groups] = s; legs[groups] = 0; members[groups] = "" }
      g = group[key]; legs[g]++; members[g] = members[g] " " s
    }
    for (g = 1; g <= groups; g++) {
      s = first_segment[g]
      printf "* segments%s\n", members[g]
      pins = ""
      for (side = 0; side < 2; side++) {
        for (b = 2; b >= 0; b--) {
          name = sprintf("sel_%d_%s%d", g, side ? "n" : "p", b)
          constant = 1
          for (k = 2; k <= intervals; k++) {
            this = side ? n[code[k], s] : p[code[k], s]; before = side ? n[code[k - 1], s] : p[code[k - 1], s]
            if (level(this, b) != level(before, b)) constant = 0
          }
          if (constant) { pins = pins " " tie(side ? n[code[1], s] : p[code[1], s], b); continue }
          # Each level ramps with the supply, then changes over 50 ps at the start of its code.
          wave = sprintf("0 0 1n %s", level(side ? n[code[1], s] : p[code[1], s], b))
          for (k = 2; k <= intervals; k++) {
            before = side ? n[code[k - 1], s] : p[code[k - 1], s]; this = side ? n[code[k], s] : p[code[k], s]
            wave = wave sprintf(" %gn %s %gn %s", start[k], level(before, b), start[k] + 0.05, level(this, b))
          }
          printf "V%s %s 0 PWL(%s)\n", name, name, wave
          pins = pins " " name
        }
      }
      printf "Xgroup%d main_p pre_p post_p main_n pre_n post_n%s\n+%s txp txn vtx 0 tx_segment legs=%d\n", g, pins, trims, legs[g]
    }
  }' intervals.txt map.txt > codes.sp

# DECK
kit_buffers clkbuf_8 buf_4
cp "$root"/build/channel/long4.sp .
rm -f margin_wave.txt
run_deck margin benches/margin.sp
[ -s margin_wave.txt ] || { echo "margin: no waveform written" >&2; exit 1; }

# MEASUREMENTS
"$bin/margin_measure" --wave margin_wave.txt --windows windows.txt > measure.txt || {
  echo "margin: margin_measure failed on $run/margin_wave.txt" >&2; exit 1; }
grep -E '^[a-z0-9_]+ = ' measure.txt

# CODES, MAP AND CPU
# data_segments_* counts the segments that send main at each code, 13 at the odd codes.
awk '{ count = 0; for (s = 2; s <= 17; s++) if ($s == 1 && $(s + 16) == 1) count++
       printf "data_segments_%s = %d\n", ($1 < 0 ? sprintf("m%d", -$1) : ($1 > 0 ? sprintf("p%d", $1) : "0")), count }' map.txt
printf 'pu_code = %s\npd_code = %s\npre = %s\npost = %s\n' "$pu" "$pd" "$pre" "$post"
awk 'NF == 2 { printf "cpu_transistor_s = %.2f\n", $1 + $2 }' cpu.txt
awk 'NF == 2 { printf "cpu_legs_s = %.2f\n", $1 + $2 }' cpu_legs.txt
