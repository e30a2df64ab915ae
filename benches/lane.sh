#!/usr/bin/env bash
# Lane bench: block runs, training on the model, then the transistor slice with the codes it found.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
bin=$root/build/bin
source "$root/benches/run_deck.sh"

# MODE
mode=long
if [ $# -gt 0 ]; then
  [ $# -eq 2 ] && [ "$1" = --mode ] || { echo "usage: benches/lane.sh [--mode long|short]" >&2; exit 2; }
  mode=$2
fi
case $mode in
  long)
    words=40                      # 320 bits, so 254 or more compared after warm-up
    compare=(--min-bits 254)
    ladder=long4
    deck=benches/lane.sp
    ;;
  short)
    # 144 bits leave 130 to compare after warm-up, one PRBS7 period and a little more. Every bit
    # costs seconds of CPU, so short mode sends no more.
    # The measurement counts clock cycles from the first clk edge, which comes some nanoseconds
    # after power-up. The short channel's delay then puts the latency near 0 cycles (-1 at ss), so
    # the window of 62 cycles starts at -8 (note "Latency window of the short lane").
    words=18
    compare=(--min-bits 128 --latency-min -8 --latency-max 54)
    ladder=short4
    deck=benches/lane_short.sp
    ;;
  *) echo "lane: --mode must be long or short" >&2; exit 2 ;;
esac

# STIMULUS
ui=500e-12
tstop=$(awk -v w=$words 'BEGIN { printf "%.3e", w * 4e-9 + 8e-9 }')
seed_dq=0x01
seed_agg1=0x5a
seed_agg2=0x33

for tool in prbs_pwl lane_measure wphy_model; do
  [ -x "$bin/$tool" ] || { echo "lane: $bin/$tool is missing; run make first" >&2; exit 1; }
done
[ -f "$root/build/channel/$ladder.sp" ] || { echo "lane: build/channel/$ladder.sp is missing; run make first" >&2; exit 1; }

mkdir -p "$run"
cd "$run"
"$bin/prbs_pwl" bits --seed $seed_dq --bits $((words * 8)) > sent.txt

# BLOCK RUNS AND TRAINING ON THE MODEL
# The lane's own setup, one lane in LANES with the bench aggressors on the four-pair ladder, is
# trained by the logic on the model, with block runs made here at the corner. No code or delay is
# typed per corner: pu and pd come from the ZQ loop on the leg table, pre, post and phase from
# training, and the aggressors launch so that their far-end crossings fall on the DQ's (R5, V2).
# In short mode the block runs park the segments that short mode parks, and the logic trains in
# short mode.
blocks=$run/blocks
model_mode=()
[ $mode = long ] || model_mode=(--mode "$mode")
step legs bash -c "cd '$root' && bash benches/block_runs.sh '$blocks' --ladder $ladder --pu 32 --pd 32 --runs legs"
step zq "$bin/wphy_model" zq --legs "$blocks/legs.txt" > zq.txt
pu=$(value pu_code zq.txt)
pd=$(value pd_code zq.txt)
step blocks bash -c "cd '$root' && bash benches/block_runs.sh '$blocks' --ladder $ladder --pu $pu --pd $pd \
  --runs edges,clock,sampler,aggressor,duty --mode $mode"
step training "$bin/wphy_model" lane "${model_mode[@]}" --blocks "$blocks" --bits sent.txt > training_step_rule.txt

# AGGRESSOR TIMING
# The edges run puts the aggressors' far-end crossings on the DQ's isolated step. At the trained taps
# the post cursor's de-emphasis moves the DQ's crossings earlier, so the model's DQ wave at those
# codes sets a shift, and training runs again with the aggressors shifted.
agg_step=$(awk -v launch="$(value launch_s "$blocks/edges.keys")" -v dq="$(value dq_far_cross_s "$blocks/aggressor.keys")" \
  -v far="$(value agg_far_cross_s "$blocks/aggressor.keys")" 'BEGIN { printf "%.6e", launch + dq - far }')
agg_phase=$(awk -v a="$agg_step" -v far="$(value agg_far_cross_s "$blocks/aggressor.keys")" -v ui=$ui \
  'BEGIN { t = a + far; printf "%.2f", (t - ui * int(t / ui)) * 1e12 }')
step model_phase "$bin/wphy_model" lane "${model_mode[@]}" --blocks "$blocks" --bits sent.txt \
  --pre "$(value pre training_step_rule.txt)" \
  --post "$(value post training_step_rule.txt)" --phase "$(value phase_code training_step_rule.txt)" \
  --trim-main "$(value trim_main training_step_rule.txt)" --trim-clock "$(value trim_clock training_step_rule.txt)" \
  --wave model_phase.txt > model_phase_run.txt
"$bin/lane_measure" --wave model_phase.txt --bits sent.txt --vdd "$vdd" --aggressor-phase-ps "$agg_phase" \
  --skip-ns 12 --bitrate 2e9 "${compare[@]}" > model_phase_measure.txt
shift_ps=$(awk -v o="$(value aggressor_offset_ps model_phase_measure.txt)" 'BEGIN { printf "%.2f", -o }')
agg=$(awk -v a="$agg_step" -v s="$shift_ps" 'BEGIN { printf "%.6e", a + s * 1e-12 }')
step retraining "$bin/wphy_model" lane "${model_mode[@]}" --blocks "$blocks" --bits sent.txt --aggressor-shift-ps "$shift_ps" \
  > training.txt

[ "$(value pu_code training.txt)" = "$pu" ] && [ "$(value pd_code training.txt)" = "$pd" ] || {
  echo "lane: training found other trim codes than the ZQ loop that set the block runs" >&2; exit 1; }
pre=$(value pre training.txt)
post=$(value post training.txt)
phase=$(value phase_code training.txt)
phase=${SIGNOFF_PHASE:-$phase}
[[ $phase =~ ^([0-9]+)(\.0*)?$ ]] && [ "${BASH_REMATCH[1]}" -lt 32 ] || {
  echo "lane: phase code '$phase' is not a whole number from 0 to 31" >&2; exit 1; }
phase=$((10#${BASH_REMATCH[1]}))
trim_main=$(value trim_main training.txt)
trim_clock=$(value trim_clock training.txt)

# STIMULUS
"$bin/prbs_pwl" words --seed $seed_dq --words $words --period 4e-9 --early 0.2e-9 --late 1.6e-9 \
  --edge 50e-12 --prefix d --amplitude vdd > stimulus.sp
"$bin/prbs_pwl" serial --seed $seed_agg1 --bits $((words * 8 + 16)) --ui $ui --edge 60e-12 --delay $agg \
  --name agg1 --amplitude vdd >> stimulus.sp
"$bin/prbs_pwl" serial --seed $seed_agg2 --bits $((words * 8 + 16)) --ui $ui --edge 60e-12 --delay $agg \
  --name agg2 --amplitude vdd >> stimulus.sp

# STATIC CODES AS TIES TO THE SLICE'S RAILS
tie() { if [ "$1" -ne 0 ]; then printf 'vtx'; else printf '0'; fi; }
code_bits() { local value=$1 width=$2 out="" i; for ((i = width - 1; i >= 0; i--)); do out+=" $(tie $(((value >> i) & 1)))"; done; printf '%s' "$out"; }

# SEGMENTS FOLDED BY SELECT CODE
# Segments on one select code see the same inputs and codes, so their nodes move together; each
# group is one tx_segment of N legs (every MOS m=N, every strip N times wider at the same
# resistance), and the clock's four segments are one clk_segment of 16 legs. The levels
# tx_slice and clk_fwd wire the same sub-levels one segment at a time. Folding cuts the
# lane's MOS count about threefold and its CPU time with it (R9).
# Short mode parks segments 8 to 15 and clock segments 2 and 3 (select 0) and has no post cursor.
if [ $mode = short ]; then
  [ "$post" -eq 0 ] || { echo "lane: training gave post $post, and short mode has no post cursor" >&2; exit 1; }
  main=$((8 - pre))
  parked=8
  clock_legs=8
else
  main=$((16 - pre - post))
  parked=0
  clock_legs=16
fi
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
  echo "Xfront d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g$(code_bits $trim_main 5) tx_main_p tx_pre_p tx_post_p tx_main_n tx_pre_n tx_post_n vtx 0 tx_front"
  seg_group seg_pre "$pre" 2     # select 2: the segment sends the pre cursor
  seg_group seg_post "$post" 3   # select 3: the segment sends the post cursor
  seg_group seg_main "$main" 1   # select 1: the segment sends the main cursor
  seg_group seg_park "$parked" 0
  echo "Xpadp txp vtx 0 io_pad"
  echo "Xpadn txn vtx 0 io_pad"
  echo "Xck_pattern vtx 0 ckph$(code_bits $trim_clock 5) ck_p ck_n vtx 0 cursor_path"
  printf 'Xck_seg ck_p ck_n%s%s\n' "$(code_bits 1 3)" "$(code_bits 1 3)"
  printf '+%s ckp_tx ckn_tx vtx 0 clk_segment legs=%d\n' "$trims" "$clock_legs"
  if [ "$clock_legs" -ne 16 ]; then
    printf 'Xck_park ck_p ck_n%s%s\n' "$(code_bits 0 3)" "$(code_bits 0 3)"
    printf '+%s ckp_tx ckn_tx vtx 0 clk_segment legs=%d\n' "$trims" $((16 - clock_legs))
  fi
  echo "Xck_padp ckp_tx vtx 0 io_pad"
  echo "Xck_padn ckn_tx vtx 0 io_pad"
} > codes.sp

# DECK
kit_buffers clkbuf_8 buf_4
cp "$root/build/channel/$ladder.sp" .
rm -f lane.txt
run_deck lane "$deck"
[ -s lane.txt ] || { echo "lane: no waveform written" >&2; exit 1; }

# MEASUREMENTS
# The eye is also read at the sampler's own instant, its aperture centre after the clock edge (V3).
instant=$(awk -v a="$(value aperture_s "$blocks/sampler.keys")" 'BEGIN { printf "%.2f", a * 1e12 }')
"$bin/lane_measure" --wave lane.txt --bits sent.txt --vdd "$vdd" --current itx --current irx \
  --aggressor agg1 --aggressor agg2 --instant-ps "$instant" --skip-ns 12 --bitrate 2e9 "${compare[@]}" > measure.txt
grep -E '^[a-z_]+ = ' measure.txt
# vdiff is taken at the DRAM's pads, which are also the sampler inputs.
[ $mode = long ] || printf 'eye_height_pad_mv = %s\n' "$(value eye_height_mv measure.txt)"

# MODEL UNDER THE LANE'S OWN CONDITIONS
# Same codes, bits and aggressor streams, no jitter, noise or offset, measured by the same code (R7).
step model_wave "$bin/wphy_model" lane "${model_mode[@]}" --blocks "$blocks" --bits sent.txt --pre "$pre" --post "$post" \
  --phase "$phase" --trim-main "$trim_main" --trim-clock "$trim_clock" --aggressor-shift-ps "$shift_ps" \
  --wave model.txt > model_wave.txt
"$bin/lane_measure" --wave model.txt --bits sent.txt --vdd "$vdd" --instant-ps "$instant" --skip-ns 12 \
  --aggressor-phase-ps "$(awk -v a="$agg" -v far="$(value agg_far_cross_s "$blocks/aggressor.keys")" -v ui=$ui \
  'BEGIN { t = a + far; printf "%.2f", (t - ui * int(t / ui)) * 1e12 }')" --bitrate 2e9 "${compare[@]}" \
  > model_measure.txt
awk -v h="$(value eye_height_mv measure.txt)" -v w="$(value eye_width_ui measure.txt)" \
  -v mh="$(value eye_height_mv model_measure.txt)" -v mw="$(value eye_width_ui model_measure.txt)" 'BEGIN {
  if (h <= 0 || w <= 0) { print "lane: the transistor eye is closed, so the model has nothing to match" > "/dev/stderr"; exit 1 }
  printf "model_eye_height_mv = %.2f\nmodel_eye_width_ui = %.4f\n", mh, mw
  printf "model_eye_height_error_pct = %.2f\n", 100 * (mh > h ? mh - h : h - mh) / h
  printf "model_eye_width_error_pct = %.2f\n", 100 * (mw > w ? mw - w : w - mw) / w
}'
printf 'model_prbs_errors = %s\nmodel_eye_height_sampler_mv = %s\nmodel_aggressor_offset_ps = %s\n' \
  "$(value prbs_errors model_measure.txt)" "$(value eye_height_sampler_mv model_measure.txt)" \
  "$(value aggressor_offset_ps model_measure.txt)"
model_tie_pp=$(value clock_tie_pp_ps model_measure.txt)
model_tie_rms=$(value clock_tie_rms_ps model_measure.txt)
printf 'model_clock_tie_pp_ps = %s\nmodel_clock_tie_rms_ps = %s\n' "$model_tie_pp" "$model_tie_rms"

# CODES AND CPU
printf 'pu_code = %s\npd_code = %s\npre = %s\npost = %s\nphase_code = %s\naggressor_delay_ps = %.1f\n' \
  "$pu" "$pd" "$pre" "$post" "$phase" "$(awk -v a="$agg" 'BEGIN { print a * 1e12 }')"
printf 'aggressor_shift_ps = %s\ntrim_main = %s\ntrim_clock = %s\n' "$shift_ps" "$trim_main" "$trim_clock"
awk -v bits=$((words * 8)) '{ printf "cpu_seconds_per_bit = %.3f\n", ($1 + $2) / bits }' cpu.txt
for part in legs zq blocks training model_phase retraining model_wave; do
  awk -v part=$part 'NF == 2 { printf "cpu_%s_s = %.2f\n", part, $1 + $2 }' "$run/cpu_$part.txt"
done
awk 'NF == 2 { printf "cpu_transistor_s = %.2f\n", $1 + $2 }' cpu.txt
printf 'model_cpu_seconds_per_lane_bit = %s\n' "$(value cpu_seconds_per_lane_bit training.txt)"
