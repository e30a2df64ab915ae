#!/usr/bin/env bash
# Duty detector bench: the detector on a clock-pattern cursor path, then the chopped comparator on its bus.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
source "$root/benches/run_deck.sh"

mkdir -p "$run"
cd "$run"
cp "$root/levels/zq_cal.sp" .

# figures NAME... prints each "NAME = number" line of ngspice.log and stops the bench without one
figures() {
  local figure
  for figure in "$@"; do
    grep -E "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" ngspice.log || {
      echo "duty_det: ngspice printed no $figure, see $run/ngspice.log" >&2; exit 1; }
  done
}

# DETECTOR ON THE PATH
run_deck duty_det benches/duty_det.sp
figures duty16_pct duty8_pct duty24_pct ck1g_duty_pct det_mv_per_pct det_gain_error_pct det_offset_mv det_nonlinearity_mv \
  det_ripple_mv det_tau_ns bus_to_input_mv
awk '{ printf "cpu_detector_s = %.1f\n", $1 + $2 }' cpu.txt
mv ngspice.log detector.log
mv cpu.txt cpu_detector.txt

# CHOPPED COMPARATOR
run_deck duty_det benches/duty_chop.sp
figures swap0_threshold_mv swap1_threshold_mv comparator_offset_mv chopped_threshold_mv chop_ties \
  chop_wrong_decisions
awk '{ printf "cpu_chop_s = %.1f\n", $1 + $2 }' cpu.txt
mv ngspice.log chop.log
mv cpu.txt cpu_chop.txt
