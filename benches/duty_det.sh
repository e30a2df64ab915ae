#!/usr/bin/env bash
# Duty detector bench: the detector on a clock-pattern cursor path, then the chopped comparator on its bus;
# at ss the detector runs again at -40 C.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
source "$root/benches/run_deck.sh"

mkdir -p "$run"
cd "$run"
cp "$root/levels/zq_cal.sp" .

# figures NAME... prints each "NAME = number" line of ngspice.log and stops the bench without one
figures() {
  local figure
  for figure in "$@"; do
    grep -E "^$figure = -?[0-9.]+(e[-+]?[0-9]+)?$" ngspice.log || {
      echo "duty_det: ngspice printed no $figure, see $PWD/ngspice.log" >&2; exit 1; }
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

# DETECTOR COLD
# At ss the detector deck runs again at -40 C on the run's supply, the crossing of ss, 1.71 V and
# high poly with the cold end of the range, where the bus switches pass vdd/2 with the least drive.
# At tt and ff it would be no crossing, so it is left out there.
if [ "$corner" = ss ]; then
  cold_header cold
  cp zq_cal.sp cold/
  (
    cd cold
    SIGNOFF_HEADER=$PWD/header.spice run_deck duty_det benches/duty_det.sp
    figures det_mv_per_pct det_offset_mv det_tau_ns |
      sed -e 's/^det_mv_per_pct =/det_cold_mv_per_pct =/' -e 's/^det_offset_mv =/det_cold_offset_mv =/' \
        -e 's/^det_tau_ns =/det_cold_tau_ns =/'
    awk '{ printf "cpu_detector_cold_s = %.1f\n", $1 + $2 }' cpu.txt
  )
fi
