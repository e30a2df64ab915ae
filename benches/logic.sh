#!/usr/bin/env bash
# Logic bench: the Icarus reset test of wphy_byte.
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$run"

bash "$root/benches/reset.sh" "$run/reset"
