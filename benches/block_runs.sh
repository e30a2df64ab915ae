#!/usr/bin/env bash
# Block runs at the corner for the link model: ngspice decks on the transistor cells, turned into tables.
set -euo pipefail

usage() {
  echo "usage: benches/block_runs.sh OUTDIR --ladder long4|long9|short4 --pu N --pd N" >&2
  echo "                                --runs legs,edges,clock,sampler,aggressor,duty,duty_mismatch" >&2
  echo "                                [--mode long|short]" >&2
  exit 2
}

root=$(pwd)
bin=$root/build/bin
source "$root/benches/run_deck.sh"
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"

# ARGUMENTS
[ $# -ge 1 ] && [ "${1#-}" = "$1" ] || usage
out=$1
shift
ladder="" pu="" pd="" runs="" mode=long
while [ $# -gt 0 ]; do
  [ $# -ge 2 ] || usage
  case $1 in
    --ladder) ladder=$2 ;;
    --pu) pu=$2 ;;
    --pd) pd=$2 ;;
    --runs) runs=$2 ;;
    --mode) mode=$2 ;;
    *) usage ;;
  esac
  shift 2
done

case $ladder in
  long4|short4) pairs=4; dq_pair=2 ;;
  long9) pairs=9; dq_pair=5 ;;
  *) echo "block_runs: --ladder must be long4, long9 or short4" >&2; exit 2 ;;
esac
# The clock pair has one neighbour on every four-pair ladder, and the nine-pair one would double
# the clock run's CPU, so the clock takes the four-pair ladder of the data's channel.
clock_ladder=long4
if [ "$ladder" = short4 ]; then clock_ladder=short4; fi
# Short mode parks 8 of the 16 data segments and 2 of the 4 clock segments a side, so every run
# that loads the cursor paths or the line with segments parks the same share.
case $mode in
  long) data_legs=16; clock_legs=16 ;;
  short) data_legs=8; clock_legs=8 ;;
  *) echo "block_runs: --mode must be long or short" >&2; exit 2 ;;
esac
for code in "$pu" "$pd"; do
  [[ $code =~ ^[0-9]+$ ]] && [ "$((10#$code))" -le 63 ] || {
    echo "block_runs: --pu and --pd must be codes from 0 to 63" >&2; exit 2; }
done
pu=$((10#$pu))
pd=$((10#$pd))

[ -n "$runs" ] || usage
declare -A wanted=()
for name in ${runs//,/ }; do
  case $name in
    legs|edges|clock|sampler|aggressor|duty|duty_mismatch) wanted[$name]=1 ;;
    *) echo "block_runs: unknown run '$name' (legs, edges, clock, sampler, aggressor, duty, duty_mismatch)" >&2; exit 2 ;;
  esac
done
if [ -n "${wanted[aggressor]:-}" ]; then
  [ "$pairs" -eq 4 ] || { echo "block_runs: the aggressor run needs a four-pair ladder" >&2; exit 2; }
  # aggressor.keys carries dq_far_cross_s, which only the edges run measures.
  [ -n "${wanted[edges]:-}" ] || { echo "block_runs: the aggressor run needs the edges run in the same call" >&2; exit 2; }
fi

[ -x "$bin/block_table" ] || { echo "block_runs: $bin/block_table is missing; run make first" >&2; exit 1; }
for file in "$ladder" "$clock_ladder"; do
  [ -f "$root/build/channel/$file.sp" ] || { echo "block_runs: build/channel/$file.sp is missing; run make first" >&2; exit 1; }
done

mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$run/block_runs
mkdir -p "$work"

# SHARED PIECES
tie() { if [ "$1" -ne 0 ]; then printf 'vtx'; else printf '0'; fi; }
code_bits() { local value=$1 width=$2 text="" i; for ((i = width - 1; i >= 0; i--)); do text+=" $(tie $(((value >> i) & 1)))"; done; printf '%s' "$text"; }
trims="$(code_bits $((63 - pu)) 6)$(code_bits "$pd" 6)"

kit_buffers() {
  awk '/^\.subckt sky130_fd_sc_hd__(clkbuf_8|buf_4) /,/^\.ends/' \
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > kit_buffers.spice
  [ "$(grep -c '^\.subckt' kit_buffers.spice)" -eq 2 ] || { echo "block_runs: kit buffers not found" >&2; exit 1; }
}

# An idle pair end: 50 ohm to mid-rail at the near end with its pads, as a driver at rest
idle_near() { printf 'R%sp %sp mid 50\nR%sn %sn mid 50\nX%sp %sp vtx 0 io_pad\nX%sn %sn vtx 0 io_pad\n' "$1" "$2" "$1" "$2" "$1" "$2" "$1" "$2"; }
# A receiving end: pads and rx_term
far_load() { printf 'X%sp %sp vrx 0 io_pad\nX%sn %sn vrx 0 io_pad\nX%st %sp %sn 0 rx_term\n' "$1" "$2" "$1" "$2" "$1" "$2" "$2"; }
# A bench aggressor's end: pads on the bench supply, and rx_term when asked
aggressor_end() {
  printf 'X%sp %s vbench 0 io_pad\nX%sn %s vbench 0 io_pad\n' "$1" "$2" "$1" "$3"
  [ -z "$4" ] || printf 'X%st %s %s 0 rx_term\n' "$1" "$2" "$3"
}
# Both samplers in reset, clocks tied low, as the data pair's load between decisions
sampler_load() { printf 'X%se %sp %sn 0 %s_ep %s_en vrx 0 strongarm\nX%so %sp %sn 0 %s_op %s_on vrx 0 strongarm\n' \
  "$1" "$2" "$2" "$1" "$1" "$1" "$2" "$2" "$1" "$1"; }

deck() {   # name deck: one ngspice run, its CPU seconds kept beside the others of the run
  run_deck "$1" "$2"
  cat cpu.txt >> cpu_total.txt
}

enter() {
  rm -rf "${work:?}/$1"
  mkdir -p "$work/$1"
  cd "$work/$1"
}

# LEGS
run_legs() {
  enter legs
  deck legs benches/blocks/legs.sp
  "$bin/block_table" legs --wave legs_wave.txt --table "$out/legs.txt" > figures.txt
  cat figures.txt
}

# EDGES
# Line bits: a rise on an even bit, a fall on an odd one, a rise on an odd one and a fall on an even one,
# each followed by at least the table's span of constant bits.
# The first rise waits ten bits. At ss, 1.71 V and -40 C the retiming latch powers up high and sends
# one pulse before 2 ns, whose tail on the long channel needs about 5 ns to settle.
ui=500e-12
span=12e-9
gap=24   # span in bits
edge_bits() {
  local bits="" n total
  local rise_even=10
  local fall_odd=$((rise_even + gap + 1))
  local rise_odd=$((fall_odd + gap))
  local fall_even=$((rise_odd + gap + 1))
  total=$(( (fall_even + gap + 7) / 8 * 8 ))
  for ((n = 0; n < total; n++)); do
    if { [ $n -ge $rise_even ] && [ $n -lt $fall_odd ]; } || { [ $n -ge $rise_odd ] && [ $n -lt $fall_even ]; }; then
      bits+=1
    else
      bits+=0
    fi
  done
  printf '%s\n' "$bits"
  last_step=$fall_even
}

run_edges() {
  enter edges
  kit_buffers
  cp "$root/build/channel/$ladder.sp" ladder.sp
  edge_bits > sent.txt
  "$bin/block_table" words --bits sent.txt --period 4e-9 --early 0.2e-9 --late 1.6e-9 --edge 50e-12 \
    --prefix d --amplitude vdd > stimulus.sp

  # Bit 0 launches at 4 ns when the serialiser keeps its latency; the table finds the launch itself
  # and fails if the last span does not fit.
  local tstop
  tstop=$(awk -v n="$last_step" -v ui=$ui -v span=$span 'BEGIN { printf "%.4e", 4e-9 + n * ui + span + 0.2e-9 }')
  {
    echo ".param tstop=$tstop"
    # Every segment in use steps on the main cursor, so cursor_path drives the lane's load and the
    # table is timed as the lane is. With one segment stepping and fifteen held, its edge came
    # 77 ps early at tt (note "Timing of the link model against the transistor lane").
    printf 'Xseg_main tx_main_p tx_pre_p tx_post_p tx_main_n tx_pre_n tx_post_n%s%s\n+%s txp txn vtx 0 tx_segment legs=%d\n' \
      "$(code_bits 1 3)" "$(code_bits 1 3)" "$trims" "$data_legs"
    # Parked segments set the source impedance that the model's segment responses carry.
    if [ "$data_legs" -ne 16 ]; then
      printf 'Xseg_park tx_main_p tx_pre_p tx_post_p tx_main_n tx_pre_n tx_post_n%s%s\n+%s txp txn vtx 0 tx_segment legs=%d\n' \
        "$(code_bits 0 3)" "$(code_bits 0 3)" "$trims" $((16 - data_legs))
    fi
  } > codes.sp

  local k near="" far="" probes="ck1g_src ck1g xfront.e_main xfront.o_main"
  {
    for ((k = 1; k <= pairs; k++)); do
      if [ $k -eq $dq_pair ]; then near+=" txp txn"; else near+=" near_${k}p near_${k}n"; fi
      far+=" far_${k}p far_${k}n"
      probes+=" far_${k}p far_${k}n"
    done
    echo "Xchannel$near$far chan_$ladder"
    for ((k = 1; k <= pairs; k++)); do
      [ $k -eq $dq_pair ] || idle_near "near$k" "near_$k"
      far_load "far$k" "far_$k"
    done
    sampler_load "sample" "far_$dq_pair"
    printf '.control\nset probes = ( %s )\n.endc\n' "$probes"
  } > hookup.sp

  deck edges benches/blocks/edges.sp
  [ -s edges_wave.txt ] || { echo "block_runs: the edges run wrote no waveform" >&2; exit 1; }
  # The power-up pulse of e_main at the cold crossing ends before 2 ns, so the mux inputs are read from
  # 3 ns on, well before the pattern's first step.
  "$bin/block_table" edges --wave edges_wave.txt --bits sent.txt --vdd "$vdd" --pairs $pairs --own $dq_pair \
    --segments "$data_legs" --pu $pu --pd $pd --span $span --quiet-after 3e-9 \
    --table "$out/edges.txt" --keys "$out/edges.keys" > figures.txt
  cat figures.txt
}

# CLOCK
# The clock legs in use are written as two equal groups on select lines of their own. Through the
# operating point one group drives high and the other low, which holds the line at zero differential,
# and from 0.2 ns both take the clock pattern. The line's slow states then start near the clock's own
# mean instead of at full swing: the crossings from 12 ns sit within 2 ps of those after 120 ns,
# against 11 ps with the segment held at one level (note "Block runs").
clock_settle=12e-9   # the lane measures after its first 12 ns too
clock_stop=20.2e-9

run_clock() {
  local pairs=4 dq_pair=2 clock_pair=4
  enter clock
  kit_buffers
  cp "$root/build/channel/$clock_ladder.sp" ladder.sp
  {
    echo ".param tstop=$clock_stop"
    echo "Vsel2 ck_sel2 0 PWL(0 {vdd} 0.175n {vdd} 0.225n 0)"
    echo "Vsel0 ck_sel0 0 PWL(0 0 0.175n 0 0.225n {vdd})"
    printf 'Xck_high ck_p ck_n ck_sel2 0 ck_sel0 ck_sel2 0 vtx\n+%s ckp_tx ckn_tx vtx 0 clk_segment legs=%d\n' \
      "$trims" $((clock_legs / 2))
    printf 'Xck_low ck_p ck_n ck_sel2 0 vtx ck_sel2 0 ck_sel0\n+%s ckp_tx ckn_tx vtx 0 clk_segment legs=%d\n' \
      "$trims" $((clock_legs / 2))
    if [ "$clock_legs" -ne 16 ]; then
      printf 'Xck_park ck_p ck_n 0 0 0 0 0 0\n+%s ckp_tx ckn_tx vtx 0 clk_segment legs=%d\n' "$trims" $((16 - clock_legs))
    fi
  } > codes.sp

  local k near="" far=""
  {
    for ((k = 1; k <= pairs; k++)); do
      if [ $k -eq $clock_pair ]; then
        near+=" ckp_tx ckn_tx"; far+=" ckp ckn"
      elif [ $k -eq $dq_pair ]; then
        near+=" near_${k}p near_${k}n"; far+=" dqp dqn"
      else
        near+=" near_${k}p near_${k}n"; far+=" far_${k}p far_${k}n"
      fi
    done
    echo "Xchannel$near$far chan_$clock_ladder"
    for ((k = 1; k <= pairs; k++)); do
      [ $k -eq $clock_pair ] || idle_near "near$k" "near_$k"
      [ $k -eq $clock_pair ] || [ $k -eq $dq_pair ] || far_load "far$k" "far_$k"
    done
  } > hookup.sp

  deck clock benches/blocks/clock.sp
  [ -s clock_wave.txt ] || { echo "block_runs: the clock run wrote no waveform" >&2; exit 1; }
  "$bin/block_table" clock --wave clock_wave.txt --vdd "$vdd" --from $clock_settle --keys "$out/clock.keys" > figures.txt
  cat figures.txt
}

# SAMPLER
# A coarse pass at 8 ps a cycle finds the flip at half weight against the clock source. Fine passes
# then cover 40 ps around it at 2 ps a cycle, and 10 to 130 ps either side of it at 3 ps a cycle for
# the 10 and 90 % points, which lie 30 to 70 ps from the centre (ff to ss).
# The clock starts from rest at 1 ns, and clk_rx's input coupling takes some nanoseconds to centre
# it, so each pass runs sampler_lead cycles before its scan and is read from sampler_from on.
sampler_lead=8
sampler_from=9.5e-9
sampler_runs() {   # file: name level start vernier cycles
  local name level start vernier cycles
  while read -r name level start vernier cycles; do
    start=$(awk -v s="$start" -v v="$vernier" -v n=$sampler_lead 'BEGIN { printf "%.4e", s - n * v }')
    printf '.control\nalterparam level = %s\nalterparam start = %s\nalterparam vernier = %s\nreset\n' \
      "$level" "$start" "$vernier"
    printf 'tran 2p %s 0 10p\n' "$(awk -v c="$cycles" -v n=$sampler_lead 'BEGIN { printf "%.4e", (c + n + 2) * 1e-9 }')"
    printf 'wrdata sampler_%s.txt ckp_src clk dqp dqn xdram.even_p xdram.even_n\n.endc\n' "$name"
  done
}

run_sampler() {
  enter sampler
  echo "coarse 0.5 100e-12 8e-12 56" | sampler_runs > runs.sp
  deck sampler benches/blocks/sampler.sp
  local centre
  centre=$("$bin/block_table" sampler-window --wave sampler_coarse.txt --vdd "$vdd" --from $sampler_from |
    awk '$1 == "flip_source_offset_s" && $2 == "=" { print $3 }')
  [ -n "$centre" ] || { echo "block_runs: the coarse sampler pass gave no flip" >&2; exit 1; }
  awk -v c="$centre" 'BEGIN {
    printf "fine10 0.1 %.4e 3e-12 40\n", c - 130e-12
    printf "fine50 0.5 %.4e 2e-12 20\n", c - 20e-12
    printf "fine90 0.9 %.4e 3e-12 40\n", c + 10e-12
  }' | sampler_runs > runs.sp
  deck sampler benches/blocks/sampler.sp
  "$bin/block_table" sampler --coarse sampler_coarse.txt --run 0.1:sampler_fine10.txt --run 0.5:sampler_fine50.txt \
    --run 0.9:sampler_fine90.txt --vdd "$vdd" --from $sampler_from --keys "$out/sampler.keys" > figures.txt
  cat figures.txt
}

# AGGRESSOR
run_aggressor() {
  enter aggressor
  cp "$root/build/channel/$ladder.sp" ladder.sp
  local copy switching quiet probes=""
  {
    echo ".param tstop=13.2e-9"
    for copy in m1 p1; do
      if [ $copy = m1 ]; then switching=1; quiet=3; else switching=3; quiet=1; fi
      local k near="" far=""
      for ((k = 1; k <= 4; k++)); do
        case $k in
          "$switching") near+=" a${copy}p a${copy}n"; far+=" a${copy}p_far a${copy}n_far" ;;
          "$quiet") near+=" s${copy}p s${copy}n"; far+=" s${copy}p_far s${copy}n_far" ;;
          "$dq_pair") near+=" dq${copy}_nearp dq${copy}_nearn"; far+=" dq${copy}p dq${copy}n" ;;
          *) near+=" ck${copy}_nearp ck${copy}_nearn"; far+=" ck${copy}p ck${copy}n" ;;
        esac
      done
      echo "Xchannel_$copy$near$far chan_$ladder"
      # Aggressor ends as the lane has them: 50 ohm sources, pads at both ends, rx_term at the far end
      printf 'Ra%sp a%sp_src a%sp 50\nRa%sn a%sn_src a%sn 50\n' "$copy" "$copy" "$copy" "$copy" "$copy" "$copy"
      printf 'Rs%sp s%sp 0 50\nRs%sn s%sn vbench 50\n' "$copy" "$copy" "$copy" "$copy"
      aggressor_end "near_a$copy" "a${copy}p" "a${copy}n" ""
      aggressor_end "near_s$copy" "s${copy}p" "s${copy}n" ""
      aggressor_end "far_a$copy" "a${copy}p_far" "a${copy}n_far" term
      aggressor_end "far_s$copy" "s${copy}p_far" "s${copy}n_far" term
      idle_near "dqnear$copy" "dq${copy}_near"
      idle_near "cknear$copy" "ck${copy}_near"
      far_load "dqfar$copy" "dq$copy"
      sampler_load "sample$copy" "dq$copy"
      far_load "ckfar$copy" "ck$copy"
      probes+=" a${copy}p_src a${copy}p_far a${copy}n_far dq${copy}p dq${copy}n"
    done
    printf '.control\nset probes = ( %s )\n.endc\n' "$probes"
  } > hookup.sp

  deck aggressor benches/blocks/aggressor.sp
  [ -s aggressor_wave.txt ] || { echo "block_runs: the aggressor run wrote no waveform" >&2; exit 1; }
  "$bin/block_table" aggressor --wave aggressor_wave.txt --vdd "$vdd" --edges-keys "$out/edges.keys" --span $span \
    --table "$out/aggressor.txt" --keys "$out/aggressor.keys" > figures.txt
  cat figures.txt
}

# DUTY
# The deck steps both cursor paths through every trim code and writes the table and keys itself.
run_duty() {
  enter duty
  kit_buffers
  # Data segments parked (select 0), the forwarded-clock segments in use on main (select 1), legs at the run's trims
  {
    printf 'Xmain_p main_p 0 0 0%s term vtx 0 pin_group legs=16\n' "$trims"
    printf 'Xmain_n main_n 0 0 0%s term vtx 0 pin_group legs=16\n' "$trims"
    printf 'Xclock_p ck_p%s%s term vtx 0 pin_group legs=%d\n' "$(code_bits 1 3)" "$trims" "$clock_legs"
    printf 'Xclock_n ck_n%s%s term vtx 0 pin_group legs=%d\n' "$(code_bits 1 3)" "$trims" "$clock_legs"
    if [ "$clock_legs" -ne 16 ]; then
      printf 'Xclock_park_p ck_p 0 0 0%s term vtx 0 pin_group legs=%d\n' "$trims" $((16 - clock_legs))
      printf 'Xclock_park_n ck_n 0 0 0%s term vtx 0 pin_group legs=%d\n' "$trims" $((16 - clock_legs))
    fi
  } > codes.sp
  deck duty benches/blocks/duty.sp
  for file in duty.txt duty.keys; do
    [ -s $file ] || { echo "block_runs: the duty run wrote no $file" >&2; exit 1; }
    cp $file "$out/$file"
  done
  [ "$(grep -cvE '^#' duty.txt)" -eq 33 ] || { echo "block_runs: duty.txt holds no header and 32 codes" >&2; exit 1; }
  sed -n 's/^\(det_[a-z_]*\) = /duty_\1 = /p' duty.keys
}

# DUTY UNDER MISMATCH
# Ten fixed seeds at the run's corner, each its own ngspice run because a run keeps its draw across
# reset. The header's mismatch switch is turned on, and a header without it fails the run.
mismatch_samples=10

mismatch_header() {   # seed
  grep -qx '\.param MC_MM_SWITCH=0 *' "$SIGNOFF_HEADER" || {
    echo "block_runs: $SIGNOFF_HEADER has no '.param MC_MM_SWITCH=0' to turn on" >&2; return 1; }
  sed -e 's/^\.param MC_MM_SWITCH=0 *$/.param MC_MM_SWITCH=1/' -e '/^\.option seed=/d' "$SIGNOFF_HEADER" > header.spice
  echo ".option seed=$1" >> header.spice
}

run_duty_mismatch() {
  enter duty_mismatch
  local seed samples=()
  for ((seed = 1; seed <= mismatch_samples; seed++)); do
    mkdir "sample_$seed"
    (
      cd "sample_$seed"
      kit_buffers
      mismatch_header $seed
      printf 'Xclock_p ck_p%s%s term vtx 0 pin_group legs=%d\n' "$(code_bits 1 3)" "$trims" "$clock_legs" > codes.sp
      printf 'Xclock_n ck_n%s%s term vtx 0 pin_group legs=%d\n' "$(code_bits 1 3)" "$trims" "$clock_legs" >> codes.sp
      if [ "$clock_legs" -ne 16 ]; then
        printf 'Xclock_park_p ck_p 0 0 0%s term vtx 0 pin_group legs=%d\n' "$trims" $((16 - clock_legs)) >> codes.sp
        printf 'Xclock_park_n ck_n 0 0 0%s term vtx 0 pin_group legs=%d\n' "$trims" $((16 - clock_legs)) >> codes.sp
      fi
      SIGNOFF_HEADER=$PWD/header.spice deck duty_mismatch benches/blocks/duty_mismatch.sp
    )
    cat "sample_$seed/cpu_total.txt" >> cpu_total.txt
    samples+=(--sample "sample_$seed/duty_sample.keys")
  done
  "$bin/block_table" duty-spread "${samples[@]}" --keys "$out/duty_spread.keys" > figures.txt
  sed 's/^/mismatch_/' figures.txt
}

# RUNS, EDGES AHEAD OF THE AGGRESSOR
declare -A files=([legs]="legs.txt" [edges]="edges.txt edges.keys" [clock]="clock.keys" [sampler]="sampler.keys"
                  [aggressor]="aggressor.txt aggressor.keys" [duty]="duty.txt duty.keys"
                  [duty_mismatch]="duty_spread.keys")
order=()
for name in legs edges clock sampler aggressor duty duty_mismatch; do
  [ -n "${wanted[$name]:-}" ] || continue
  order+=("$name")
  for file in ${files[$name]}; do rm -f "$out/$file"; done
done
for name in "${order[@]}"; do
  # Not in an || list: bash would switch errexit off inside the run.
  set +e
  ( set -e; "run_$name" )
  status=$?
  set -e
  [ $status -eq 0 ] || { echo "block_runs: the $name run failed, see $work/$name" >&2; exit 1; }
  for file in ${files[$name]}; do
    [ -s "$out/$file" ] || { echo "block_runs: the $name run left no $out/$file" >&2; exit 1; }
  done
done

# CPU SECONDS OF EACH RUN
for name in "${order[@]}"; do
  awk -v name="$name" '{ s += $1 + $2 } END { printf "%s_cpu_s = %.1f\n", name, s }' "$work/$name/cpu_total.txt"
done
