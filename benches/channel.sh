#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bin=$root/build/bin

make -s -C "$root" build/channel/long4.sp build/channel/short4.sp build/bin/chan_meas

mkdir -p "$run"
cd "$run"
rm -f sweep.dat pulse_ac.dat pulse_tran.dat

# ONE-UI PULSE AND ITS TRANSFORM GRID
start=100e-12
edge=60e-12
width=500e-12
amplitude=1
step=10e-12
count=2048
fmax=$(awk -v s=$step 'BEGIN { printf "%.6e", 0.5 / s }')
pwl_p=$(awk -v t0=$start -v e=$edge -v w=$width -v a=$amplitude \
  'BEGIN { printf "0 0 %g 0 %g %g %g %g %g 0", t0, t0 + e, a, t0 + w, a, t0 + w + e }')
pwl_n=$(awk -v t0=$start -v e=$edge -v w=$width -v a=$amplitude \
  'BEGIN { printf "0 0 %g 0 %g %g %g %g %g 0", t0, t0 + e, -a, t0 + w, -a, t0 + w + e }')

# Every port sees 50 ohm, and the driven pair gets +1 and -1 behind its resistors.
instance() {
  local name=$1 subckt=$2 driven=$3 pair ports=""
  for pair in 1 2 3 4; do
    local drive=0
    [ "$pair" = "$driven" ] && drive=1
    echo "V${name}p$pair ${name}sp$pair 0 dc 0 ac $drive"
    echo "V${name}n$pair ${name}sn$pair 0 dc 0 ac $drive 180"
    echo "R${name}sp$pair ${name}sp$pair ${name}n${pair}p 50"
    echo "R${name}sn$pair ${name}sn$pair ${name}n${pair}n 50"
    echo "R${name}fp$pair ${name}f${pair}p 0 50"
    echo "R${name}fn$pair ${name}f${pair}n 0 50"
  done
  for end in n f; do
    for pair in 1 2 3 4; do ports="$ports ${name}$end${pair}p ${name}$end${pair}n"; done
  done
  echo "X$name$ports $subckt"
}

# AC SWEEPS: LOSS OF BOTH LINES, FAR-END CROSSTALK FROM EACH NEIGHBOUR
{
  echo "* channel bench: loss and far-end crosstalk of the generated ladders"
  echo ".include $root/build/channel/long4.sp"
  echo ".include $root/build/channel/short4.sp"
  instance l chan_long4 2
  instance s chan_short4 2
  instance a chan_long4 1
  instance b chan_long4 3
  # The stop sits just past 10 MHz x 10^3.3, so that ngspice steps by exactly 10^0.02 and lands on 1 GHz.
  cat <<'DECK'
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 50 10meg 19.953g
let long_re = real(v(lf2p) - v(lf2n))
let long_im = imag(v(lf2p) - v(lf2n))
let short_re = real(v(sf2p) - v(sf2n))
let short_im = imag(v(sf2p) - v(sf2n))
let fext1_re = real(v(af2p) - v(af2n))
let fext1_im = imag(v(af2p) - v(af2n))
let fext3_re = real(v(bf2p) - v(bf2n))
let fext3_im = imag(v(bf2p) - v(bf2n))
wrdata sweep.dat long_re long_im short_re short_im fext1_re fext1_im fext3_re fext3_im
.endc
.end
DECK
} > sweep.sp

# PULSE: AC ON THE TRANSFORM GRID, THEN TRANSIENT WITH THE LANE'S STEP LIMIT
pulse_circuit() {
  echo ".include $root/build/channel/long4.sp"
  instance p chan_long4 2 | sed -e "s/^Vpp2 \(.*\)\$/Vpp2 \1 pwl($pwl_p)/" -e "s/^Vpn2 \(.*\)\$/Vpn2 \1 pwl($pwl_n)/"
}
{
  echo "* channel bench: long DQ pair on the transform grid"
  pulse_circuit
  cat <<DECK
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac lin $((count / 2 + 1)) 0 $fmax
let dq_re = real(v(pf2p) - v(pf2n))
let dq_im = imag(v(pf2p) - v(pf2n))
wrdata pulse_ac.dat dq_re dq_im
.endc
.end
DECK
} > pulse_ac.sp

# KLU runs this transient over ten times faster than Sparse 1.3, but the AC decks six times slower.
{
  echo "* channel bench: one-UI pulse through the long DQ pair"
  pulse_circuit
  cat <<'DECK'
.options klu
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 12n 0 5p
let dq = v(pf2p) - v(pf2n)
wrdata pulse_tran.dat dq
.endc
.end
DECK
} > pulse_tran.sp

for deck in sweep pulse_ac pulse_tran; do
  if ! ngspice -b "$deck.sp" > "$deck.log" 2>&1; then
    echo "channel: ngspice failed on $deck.sp, see $run/$deck.log" >&2
    exit 1
  fi
done

"$bin/chan_meas" --sweep sweep.dat --span 10e6,19.953e9 --pulse-ac pulse_ac.dat \
  --pulse-tran pulse_tran.dat --stop 12e-9 --pulse "$start,$edge,$width,$amplitude" --grid "$step,$count"
