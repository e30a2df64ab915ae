# Shared by the command benches that run a whole level: sourced, not run.
# value and step at the end serve the benches that read tool figures and time their parts, and
# cold_header the benches with a cold pass.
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

# kit_buffers CELL... writes kit_buffers.spice with those sky130_fd_sc_hd cells. Fingers that the kit
# draws as separate identical devices between the same nodes (drain and source either way round) are
# written as one device with m, which is the same circuit and costs ngspice one evaluation, not eight.
kit_buffers() {
  local pattern
  pattern=$(printf '%s|' "$@")
  awk -v cells="^\\\\.subckt sky130_fd_sc_hd__(${pattern%|}) " '
    $0 ~ cells { inside = 1; count = 0; print; next }
    inside && /^\.ends/ {
      for (i = 1; i <= count; i++)
        printf "XM%d %s m=%d\n", i, key[i], fingers[key[i]]
      print; inside = 0; delete fingers; next
    }
    inside && /^X/ {
      drain = $2; source = $4
      if (drain > source) { swap = drain; drain = source; source = swap }
      device = drain " " $3 " " source " " $5 " " $6 " " $7 " " $8
      if (!(device in fingers)) key[++count] = device
      fingers[device]++
      next
    }
    inside { print }
  ' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > kit_buffers.spice
  [ "$(grep -c '^\.subckt' kit_buffers.spice)" -eq $# ] || {
    echo "kit_buffers: not every one of $* was found in the kit" >&2; return 1; }
}

# value NAME FILE prints the number a tool printed as "NAME = number", and stops the bench without one
value() {
  local found
  found=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\(e[-+]\{0,1\}[0-9]*\)\{0,1\}\)\$/\1/p" "$2" | tail -n 1)
  [ -n "$found" ] || { echo "$(basename "$0" .sh): no $1 in $2" >&2; exit 1; }
  printf '%s' "$found"
}

# step NAME COMMAND... runs one part, keeping its user and system CPU in $run/cpu_NAME.txt
step() {
  local name=$1
  shift
  /usr/bin/time -f '%U %S' -o "$run/cpu_$name.txt" "$@" || { echo "$(basename "$0" .sh): the $name step failed" >&2; exit 1; }
}

# cold_header DIR writes DIR/header.spice, the corner's header at -40 C, for a cold pass at the run's supply
cold_header() {
  mkdir -p "$1"
  grep -q '^\.temp ' "${SIGNOFF_HEADER:?}" || { echo "$(basename "$0" .sh): $SIGNOFF_HEADER sets no .temp" >&2; exit 1; }
  sed 's/^\.temp .*/.temp -40/' "$SIGNOFF_HEADER" > "$1/header.spice"
}
