# Shared by the command benches that run a whole level: sourced, not run.
# run_deck BENCH DECK copies the corner's header and cells, the levels and DECK into the run folder
# (the current directory), writes the run's .spiceinit and runs ngspice, timing it into cpu.txt.
# It stops the bench on any failure of ngspice.

run_deck() {
  local bench=$1 deck=$2
  [ "${SIGNOFF_HEADER:?}" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
  [ "${SIGNOFF_NETLIST:?}" -ef cells.spice ] || cp "$SIGNOFF_NETLIST" cells.spice
  cp "$root"/levels/tx_slice.sp "$root"/levels/clk_fwd.sp "$root"/levels/dram_end.sp .
  cp "$root/$deck" "$(basename "$deck")"

  # The kit keeps its model bins inside each device's subcircuit, and without the HSPICE
  # compatibility mode ngspice expands them once an instance, which takes minutes on a level.
  cat > .spiceinit <<'INIT'
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
INIT

  /usr/bin/time -f '%U %S' -o cpu.txt ngspice -b "$(basename "$deck")" > ngspice.log 2>&1 || {
    echo "$bench: ngspice failed, see $PWD/ngspice.log" >&2; tail -20 ngspice.log >&2; exit 1; }
  if grep -qiE '^(error|.*fatal)' ngspice.log; then
    echo "$bench: ngspice reported an error, see $PWD/ngspice.log" >&2; exit 1
  fi
}
