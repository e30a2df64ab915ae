# Port delays count from the mean register clock arrival once the tree exists, so the SDC is read again
# before the repair that SKIP_CTS_REPAIR_TIMING held back.
set ::clock_tree_built 1
source $::env(WPHY_SDC)

# GEARBOX WINDOW BY HAND
# The flow never times d against ck250 (window.sdc), so their drivers are set here and kept from the repair.
# ck250 rises through its toggle flop, the gate and a clkbuf_16 into its eight lanes. Each d leaves through two
# clkdlybuf4s50_2, which keep it at least 0.2 ns behind ck250 at the fast corner and within 1.8 ns at the slow
# one, because their delay varies less between corners and edges than a dlygate's.
proc port_driver {name} {
  set net [[[ord::get_db_block] findBTerm $name] getNet]
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} { return [$iterm getInst] }
  }
  error "post_cts.tcl: no cell drives port $name"
}

proc pin_of {inst output} {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] ne "SIGNAL"} continue
    if {$output ? [$iterm isOutputSignal] : [$iterm isInputSignal]} { return $iterm }
  }
  error "post_cts.tcl: [$inst getName] has no such pin"
}

set block [ord::get_db_block]
set ck250_driver [port_driver ck250]
set ck250_gate [[pin_of $ck250_driver 0] getNet]
foreach iterm [$ck250_gate getITerms] {
  if {[$iterm isOutputSignal]} { set ck250_xor [$iterm getInst] }
}
replace_cell [$ck250_driver getName] sky130_fd_sc_hd__clkbuf_16
replace_cell [$ck250_xor getName] sky130_fd_sc_hd__xor2_2
replace_cell [get_cells {ck250_toggle_q*}] sky130_fd_sc_hd__dfrtp_2
set window_cells [list [$ck250_driver getName] [$ck250_xor getName] [get_full_name [get_cells {ck250_toggle_q*}]]]

set delay_master [[ord::get_db] findMaster sky130_fd_sc_hd__clkdlybuf4s50_2]
for {set bit 0} {$bit < 64} {incr bit} {
  set driver [port_driver "d\[$bit\]"]
  replace_cell [$driver getName] sky130_fd_sc_hd__clkdlybuf4s50_2
  set input [pin_of $driver 0]
  set flop_net [$input getNet]
  set stage [odb::dbInst_create $block $delay_master "d_delay_$bit"]
  set stage_net [odb::dbNet_create $block "d_delay_net_$bit"]
  $input disconnect
  $input connect $stage_net
  [pin_of $stage 0] connect $flop_net
  [pin_of $stage 1] connect $stage_net
  $stage setLocation {*}[$driver getLocation]
  $stage setPlacementStatus PLACED
  lappend window_cells [$driver getName] "d_delay_$bit"
}
set_dont_touch [get_cells $window_cells]
detailed_placement
estimate_parasitics -placement

repair_timing_helper -setup
repair_timing_helper -hold
detailed_placement
check_placement -verbose
