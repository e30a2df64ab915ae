#!/usr/bin/env bash
# Crossed corners of the specification's range, run once outside CI: every deck bench of the
# sign-off configuration, the forwarded-clock, duty detector and ZQ benches, without mismatch, at
# each crossing of benches/crossed/wphy_crossed.toml. The lane costs about 40 CPU minutes a crossing,
# so it runs at ss_cold alone, where clk_rx and the detector's switches are at risk, and so does the
# closed duty loop, with room for ten codes, since the path starts 5 % off at code 16 there.
# Levels and the other command benches are left out.
set -uo pipefail

out=${1:-build/crossed}
corners=${CROSSED_CORNERS:-ss_cold ff_hot_low ss_rc_low ff_rc_high}
benches=${CROSSED_BENCHES:-$(python3 -c '
import tomllib
with open("signoff/wphy.toml", "rb") as config:
    print(" ".join(bench["name"] for bench in tomllib.load(config)["bench"] if "deck" in bench))
')} || { echo "crossed: cannot read the benches of signoff/wphy.toml" >&2; exit 1; }
[ -n "$benches" ] || { echo "crossed: no deck bench found" >&2; exit 1; }
commands=${CROSSED_COMMANDS:-clock_cold duty_det zq}
lane_corners=${CROSSED_LANE_CORNERS:-ss_cold}

# Every crossing runs even when one fails, so that the record is whole.
mkdir -p "$out"
status=0
for corner in $corners; do
  echo "== $corner"
  lane=""
  [[ " $lane_corners " == *" $corner "* ]] && lane=lane
  signoff sim benches/crossed/wphy_crossed.toml $lane $commands $benches --corner "$corner" --samples 0 -j 2 \
    --out "$out/$corner" 2>&1 | tee "$out/$corner.log"
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "crossed: a row missed or a bench failed at $corner" >&2; status=1; }
  [ -n "$lane" ] || continue
  signoff sim benches/crossed/wphy_crossed.toml duty_loop --corner "$corner" --samples 0 --at codes=10 \
    --out "$out/${corner}_loop" 2>&1 | tee "$out/${corner}_loop.log"
  [ "${PIPESTATUS[0]}" -eq 0 ] || { echo "crossed: the duty loop missed or failed at $corner" >&2; status=1; }
done
exit $status
