#!/usr/bin/env bash
# Lane bench: transistor slice, long channel, both aggressors switching.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
bin=$root/build/bin

# CODES SET BY HAND UNTIL TRAINING EXISTS
# pu, pd: the code nearest 800 ohm a leg in the leg_sweep bench at this corner. The legs take the
# pull-up code active-low.
# pre, post: segments of 16 on the inverted pre and post cursors, from the long channel's pulse response.
# phase: forwarded-clock code in 1/16-UI steps, chosen at the centre of the eye at this corner.
case $corner in
  tt) pu=20; pd=21; pre=0; post=4; phase=17 ;;
  ss) pu=36; pd=45; pre=0; post=4; phase=17 ;;
  ff) pu=7;  pd=5;  pre=0; post=4; phase=17 ;;
  *) echo "lane: no codes for corner $corner" >&2; exit 1 ;;
esac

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
"$bin/prbs_pwl" serial --seed $seed_agg1 --bits $((words * 8 + 16)) --ui $ui --edge 60e-12 --delay 250e-12 \
  --name agg1 --amplitude vdd >> stimulus.sp
"$bin/prbs_pwl" serial --seed $seed_agg2 --bits $((words * 8 + 16)) --ui $ui --edge 60e-12 --delay 250e-12 \
  --name agg2 --amplitude vdd >> stimulus.sp
"$bin/prbs_pwl" bits --seed $seed_dq --bits $((words * 8)) > sent.txt

# STATIC CODES AS TIES TO THE SLICE'S RAILS
tie() { if [ "$1" -ne 0 ]; then printf 'vtx'; else printf '0'; fi; }
code_bits() { local value=$1 width=$2 out="" i; for ((i = width - 1; i >= 0; i--)); do out+=" $(tie $(((value >> i) & 1)))"; done; printf '%s' "$out"; }

select_bits() {
  local segment=$1
  if [ "$segment" -lt "$pre" ]; then code_bits 2 3
  elif [ "$segment" -lt $((pre + post)) ]; then code_bits 3 3
  else code_bits 1 3; fi
}

{
  echo "* codes at $corner: pu $pu, pd $pd, pre $pre, post $post, phase $phase"
  echo ".param tstop=$tstop"
  echo ".param phase_delay=$(awk -v p=$phase 'BEGIN { printf "%.4e", p * 31.25e-12 }')"
  printf 'Xtx d7 d6 d5 d4 d3 d2 d1 d0 ck250 ck500 ck1g\n+%s%s\n' "$(code_bits $((63 - pu)) 6)" "$(code_bits $pd 6)"
  for ((segment = 0; segment < 16; segment++)); do
    printf '+%s%s\n' "$(select_bits $segment)" "$(select_bits $segment)"
  done
  echo "+ txp txn vtx 0 tx_slice"
  printf 'Xck ckph%s%s\n' "$(code_bits $((63 - pu)) 6)" "$(code_bits $pd 6)"
  for ((segment = 0; segment < 4; segment++)); do
    printf '+%s%s\n' "$(code_bits 1 3)" "$(code_bits 1 3)"
  done
  echo "+ ckp_tx ckn_tx vtx 0 clk_fwd"
} > codes.sp

# DECK
[ "${SIGNOFF_HEADER:?}" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
[ "${SIGNOFF_NETLIST:?}" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice
awk '/^\.subckt sky130_fd_sc_hd__(clkbuf_8|buf_4) /,/^\.ends/' \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > kit_buffers.spice
[ "$(grep -c '^\.subckt' kit_buffers.spice)" -eq 2 ] || { echo "lane: kit buffers not found" >&2; exit 1; }
cp "$root"/levels/tx_slice.sp "$root"/levels/clk_fwd.sp "$root"/levels/dram_end.sp .
cp "$root"/build/channel/long4.sp .
cp "$root"/benches/lane.sp lane.sp

# The kit keeps its model bins inside each device's subcircuit, and without the HSPICE
# compatibility mode ngspice expands them once an instance, which takes minutes on the lane.
cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
INIT

rm -f lane.txt
/usr/bin/time -f '%U %S' -o cpu.txt ngspice -b lane.sp > ngspice.log 2>&1 || {
  echo "lane: ngspice failed, see $run/ngspice.log" >&2; tail -20 ngspice.log >&2; exit 1; }
if grep -qiE '^(error|.*fatal)' ngspice.log; then
  echo "lane: ngspice reported an error, see $run/ngspice.log" >&2; exit 1
fi
[ -s lane.txt ] || { echo "lane: no waveform written" >&2; exit 1; }

# MEASUREMENTS
"$bin/lane_measure" --wave lane.txt --bits sent.txt --vdd "$vdd" --current itx --current irx \
  --skip-ns 12 --bitrate 2e9 > measure.txt
grep -E '^[a-z_]+ = ' measure.txt
awk -v bits=$((words * 8)) '{ printf "cpu_seconds_per_bit = %.3f\n", ($1 + $2) / bits }' cpu.txt
