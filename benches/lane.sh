#!/usr/bin/env bash
# Lane bench: transistor slice, long channel, both aggressors switching.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
bin=$root/build/bin
source "$root/benches/run_deck.sh"

# CODES SET BY HAND UNTIL TRAINING EXISTS
# pu, pd: the code nearest 800 ohm a leg in the leg_sweep bench at this corner. The legs take the
# pull-up code active-low.
# pre, post: segments of 16 on the inverted pre and post cursors, from the long channel's pulse
# response (channel bench, tt): h1 is 0.26 of the cursor, so post 4 (0.25); h-1 is 0.058, under one
# segment's 0.0625, so pre 0.
# phase: forwarded-clock code in 1/16-UI steps, the middle of the error-free codes of the phase
# scan at this corner (note "Lane bring-up"). signoff sim ... lane --at phase=N,M repeats the run at
# other codes for that scan.
# agg: launch delay of the bench aggressors against the ck1g grid. Lanes of one byte launch from
# one ck1g, so the aggressors' edges reach the far end with the DQ's own edges and their crosstalk
# lands there (R5). The DQ path's delay moves with the corner, so the delay is set from the mean
# far-end crossing of DQ and of the aggressors in a run at each corner (note "Lane bring-up").
case $corner in
  tt) pu=20; pd=21; pre=0; post=4; phase=14; agg=455e-12 ;;
  ss) pu=36; pd=45; pre=0; post=4; phase=10; agg=280e-12 ;;
  ff) pu=7;  pd=5;  pre=0; post=4; phase=16; agg=235e-12 ;;
  *) echo "lane: no codes for corner $corner" >&2; exit 1 ;;
esac
phase=${SIGNOFF_PHASE:-$phase}
[[ $phase =~ ^([0-9]+)(\.0*)?$ ]] && [ "${BASH_REMATCH[1]}" -lt 32 ] || {
  echo "lane: phase code '$phase' is not a whole number from 0 to 31" >&2; exit 1; }
phase=$((10#${BASH_REMATCH[1]}))

# STIMULUS
words=40                          # 320 bits, so 254 or more compared after warm-up
ui=500e-12
tstop=$(awk -v w=$words 'BEGIN { printf "%.3e", w * 4e-9 + 8e-9 }')
seed_dq=0x01
seed_agg1=0x5a
seed_agg2=0x33

for tool in prbs_pwl lane_measure; do
  [ -x "$bin/$tool" ] || { echo "lane: $bin/$tool is missing; run make first" >&2; exit 1; }
done
[ -f "$root/build/channel/long4.sp" ] || { echo "lane: build/channel/long4.sp is missing; run make first" >&2; exit 1; }

mkdir -p "$run"
cd "$run"
"$bin/prbs_pwl" words --seed $seed_dq --words $words --period 4e-9 --early 0.2e-9 --late 1.6e-9 \
  --edge 50e-12 --prefix d --amplitude vdd > stimulus.sp
"$bin/prbs_pwl" serial --seed $seed_agg1 --bits $((words * 8 + 16)) --ui $ui --edge 60e-12 --delay $agg \
  --name agg1 --amplitude vdd >> stimulus.sp
"$bin/prbs_pwl" serial --seed $seed_agg2 --bits $((words * 8 + 16)) --ui $ui --edge 60e-12 --delay $agg \
  --name agg2 --amplitude vdd >> stimulus.sp
"$bin/prbs_pwl" bits --seed $seed_dq --bits $((words * 8)) > sent.txt

# STATIC CODES AS TIES TO THE SLICE'S RAILS
tie() { if [ "$1" -ne 0 ]; then printf 'vtx'; else printf '0'; fi; }
code_bits() { local value=$1 width=$2 out="" i; for ((i = width - 1; i >= 0; i--)); do out+=" $(tie $(((value >> i) & 1)))"; done; printf '%s' "$out"; }

# SEGMENTS FOLDED BY SELECT CODE
# Segments on one select code see the same inputs and codes, so their nodes move together; each
# group is one tx_segment of N legs (every MOS m=N, every strip N times wider at the same
# resistance), and the clock's four segments are one clk_segment of 16 legs. The levels
# tx_slice and clk_fwd wire the same sub-levels one segment at a time. Folding cuts the
# lane's MOS count about threefold and its CPU time with it (R9).
main=$((16 - pre - post))
trims="$(code_bits $((63 - pu)) 6)$(code_bits $pd 6)"
seg_group() {   # name legs select-code
  [ "$2" -gt 0 ] || return 0
  printf 'X%s tx_main_p tx_pre_p tx_post_p tx_main_n tx_pre_n tx_post_n%s%s\n' "$1" "$(code_bits $3 3)" "$(code_bits $3 3)"
  printf '+%s txp txn vtx 0 tx_segment legs=%d\n' "$trims" "$2"
}

{
  echo "* codes at $corner: pu $pu, pd $pd, pre $pre, post $post, phase $phase, aggressor delay $agg s"
  echo ".param tstop=$tstop"
  echo ".param phase_delay=$(awk -v p=$phase 'BEGIN { printf "%.4e", p * 31.25e-12 }')"
  echo "Xfront d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g tx_main_p tx_pre_p tx_post_p tx_main_n tx_pre_n tx_post_n vtx 0 tx_front"
  seg_group seg_pre "$pre" 2     # select 2: the segment sends the pre cursor
  seg_group seg_post "$post" 3   # select 3: the segment sends the post cursor
  seg_group seg_main "$main" 1   # select 1: the segment sends the main cursor
  echo "Xpadp txp vtx 0 io_pad"
  echo "Xpadn txn vtx 0 io_pad"
  echo "Xck_pattern vtx 0 ckph ck_p ck_n vtx 0 cursor_path"
  printf 'Xck_seg ck_p ck_n%s%s\n' "$(code_bits 1 3)" "$(code_bits 1 3)"
  printf '+%s ckp_tx ckn_tx vtx 0 clk_segment legs=16\n' "$trims"
  echo "Xck_padp ckp_tx vtx 0 io_pad"
  echo "Xck_padn ckn_tx vtx 0 io_pad"
} > codes.sp

# DECK
kit_buffers clkbuf_8 buf_4
cp "$root"/build/channel/long4.sp .
rm -f lane.txt
run_deck lane benches/lane.sp
[ -s lane.txt ] || { echo "lane: no waveform written" >&2; exit 1; }

# MEASUREMENTS
"$bin/lane_measure" --wave lane.txt --bits sent.txt --vdd "$vdd" --current itx --current irx \
  --skip-ns 12 --bitrate 2e9 > measure.txt
grep -E '^[a-z_]+ = ' measure.txt
awk -v bits=$((words * 8)) '{ printf "cpu_seconds_per_bit = %.3f\n", ($1 + $2) / bits }' cpu.txt
