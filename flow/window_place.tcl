# GEARBOX WINDOW CELLS, BEFORE GLOBAL PLACEMENT
# d must change 0.2 to 1.8 ns after the ck250 rise that reaches the slice (window.sdc). Left to the placer,
# the 64 gearbox flops sat up to 100 um from their ports and drove their wires from a dfrtp_1, so d spread by
# 0.5 ns between bits at the slow corner and no chain of delay cells fitted both ends (note "Forwarded
# ck250"). Here each bit's flop and delay cells, and ck250's flops, gate and port driver, are put in a block
# of rows above their ports, firm, so that every wire in the window is short and every bit alike. The gates
# and delay cells and the nets between them are kept from the repair, and port buffering skips the kept port
# nets. The flops themselves are not kept, because the repair must be free to buffer the reset net they
# share; each has room beside it for a larger size.

set block [ord::get_db_block]
set db [ord::get_db]

# Each d leaves its flop through two clkdlybuf4s50_2, a buf_1 and a clkbuf_4. The clkdlybuf4s50_2 has close
# delays for rising and falling edges (0.95 and 0.96 ns at ss_100C_1v60, 0.37 and 0.38 ns at ff_n40C_1v95
# into 10 fF), where a dlygate's edges differ by 0.1 ns and widen the spread at the slow corner by twice as
# much. Driving the port from a delay cell spread d by 0.16 ns at ss between a short and a long port wire, so
# a clkbuf_4 drives it. Every cell tried added about three times as much delay at the slow corner as at the
# fast one, and the buf_1 centres the window between the two (trials flow15 and flow16).
set delay_cells {sky130_fd_sc_hd__clkdlybuf4s50_2 sky130_fd_sc_hd__clkdlybuf4s50_2
                 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_4}

proc window_fail {message} { error "window_place.tcl: $message" }

proc net_driver {net} {
  foreach iterm [$net getITerms] {
    if {[$iterm isOutputSignal]} { return [$iterm getInst] }
  }
  window_fail "no cell drives [$net getName]"
}

proc signal_pin {inst output} {
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] ne "SIGNAL"} continue
    if {$output ? [$iterm isOutputSignal] : [$iterm isInputSignal]} { return $iterm }
  }
  window_fail "[$inst getName] has no such pin"
}

proc master {name} {
  set found [[ord::get_db] findMaster $name]
  if {$found eq "NULL"} { window_fail "no cell $name in the library" }
  return $found
}

# The cell driving a port, checked against a master pattern, is moved onto a new net, which is returned with the
# cell and the port's own net.
proc detach_port_driver {port_name pattern what name} {
  set block [ord::get_db_block]
  set port [$block findBTerm $port_name]
  if {$port eq "NULL"} { window_fail "no port $port_name" }
  set port_net [$port getNet]
  set driver [net_driver $port_net]
  if {![string match $pattern [[$driver getMaster] getName]]} {
    window_fail "$port_name is driven by [[$driver getMaster] getName], not by its $what"
  }
  set output [signal_pin $driver 1]
  set net [odb::dbNet_create $block $name]
  $output disconnect
  $output connect $net
  return [list $driver $net $port_net]
}

# CELLS
# A port's net stays on the last cell in front of it, so the SDC's ports and the flops' names are unchanged.
set kept_cells {}
set kept_nets {}
set chains {}
for {set bit 0} {$bit < 64} {incr bit} {
  lassign [detach_port_driver "d\[$bit\]" *__df* "gearbox flop" "d_flop_$bit"] flop net port_net
  set chain [list $flop]
  lappend kept_nets $net
  set stage 0
  foreach cell $delay_cells {
    set inst [odb::dbInst_create $block [master $cell] "d_delay_${bit}_$stage"]
    [signal_pin $inst 0] connect $net
    incr stage
    if {$stage == [llength $delay_cells]} {
      set net $port_net
    } else {
      set net [odb::dbNet_create $block "d_delay_${bit}_$stage"]
    }
    [signal_pin $inst 1] connect $net
    lappend kept_nets $net
    lappend chain $inst
  }
  lappend chains $chain
  lappend kept_cells {*}[lrange $chain 1 end]
}

# ck250 carries 0.1 pF into the eight lanes, so it leaves through a clkbuf_16, its gate is an xor2_2 and its
# toggle flop a dfrtp_2.
lassign [detach_port_driver ck250 *__xor2* gate ck250_gate] gate gate_net ck250_net
set driver [odb::dbInst_create $block [master sky130_fd_sc_hd__clkbuf_16] ck250_driver]
[signal_pin $driver 0] connect $gate_net
[signal_pin $driver 1] connect $ck250_net
lappend kept_nets $gate_net $ck250_net

set toggle [get_cells {ck250_toggle_q*}]
set copy [get_cells {ck250_copy_q*}]
if {[llength $toggle] != 1 || [llength $copy] != 1} { window_fail "ck250's toggle and copy flops not found" }
replace_cell $toggle sky130_fd_sc_hd__dfrtp_2
replace_cell [$gate getName] sky130_fd_sc_hd__xor2_2
set toggle [$block findInst [get_full_name $toggle]]
set copy [$block findInst [get_full_name $copy]]
set ck250_chain [list $copy $toggle $gate $driver]
lappend kept_cells $gate $driver
lappend kept_nets [[signal_pin $toggle 1] getNet] [[signal_pin $copy 1] getNet]

# ROWS
# Firm cells (the tap cells) are the only ones placed so far, and every new cell goes to the first free,
# site-aligned place at or after the x asked for.
set rows {}
foreach row [$block getRows] { lappend rows [list [lindex [$row getOrigin] 1] $row] }
set rows [lmap entry [lsort -integer -index 0 $rows] { lindex $entry 1 }]
set ::window_taken [dict create]
foreach inst [$block getInsts] {
  if {[$inst getPlacementStatus] ni {FIRM LOCKED COVER}} continue
  set box [$inst getBBox]
  dict lappend ::window_taken [$box yMin] [list [$box xMin] [$box xMax]]
}

# A cell keeps four sites from anything placed before it, the padding that detailed placement checks.
proc put {inst row x} {
  upvar #0 ::window_taken taken
  set y [lindex [$row getOrigin] 1]
  set x0 [lindex [$row getOrigin] 0]
  set site [[$row getSite] getWidth]
  set width [[$inst getMaster] getWidth]
  set clear [expr {4 * $site}]
  set x [expr {$x0 + max(0, ($x - $x0 + $site - 1) / $site) * $site}]
  set used [expr {[dict exists $taken $y] ? [dict get $taken $y] : {}}]
  set moved 1
  while {$moved} {
    set moved 0
    foreach span $used {
      lassign $span left right
      if {$x < $right + $clear && $x + $width + $clear > $left} {
        set x [expr {$x0 + (($right + $clear - $x0 + $site - 1) / $site) * $site}]
        set moved 1
      }
    }
  }
  if {$x + $width > $x0 + [$row getSiteCount] * $site} { window_fail "no room in the row at y $y" }
  $inst setOrient [$row getOrient]
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  dict lappend taken $y [list $x [expr {$x + $width}]]
  return [expr {$x + $width}]
}

# A flop has two more sites beside it for a larger size.
set site [[[lindex $rows 0] getSite] getWidth]
set room [expr {2 * $site}]

# PLACEMENT
# The ports sit in one row on the bottom edge (io.tcl), ck250 in the middle. ck250's cells take the lowest
# row under its port. The 64 chains fill the next 16 rows in four columns, each column holding sixteen
# chains in port order, so that a chain is never far from its port.
set microns [$block getDbUnitsPerMicron]
set centre [[[$block findBTerm ck250] getBBox] xCenter]
set x [expr {$centre - 20 * $microns}]
foreach inst $ck250_chain {
  set x [expr {[put $inst [lindex $rows 0] $x] + ($inst in [list $copy $toggle] ? $room : 0)}]
}

set width [expr {$room}]
foreach inst [lindex $chains 0] { incr width [expr {[[$inst getMaster] getWidth] + 4 * $site}] }
for {set line 0} {$line < 16} {incr line} {
  set row [lindex $rows [expr {$line + 1}]]
  set x [expr {$centre - 2 * $width}]
  for {set column 0} {$column < 4} {incr column} {
    set x [expr {max($x, $centre + ($column - 2) * $width)}]
    set chain [lindex $chains [expr {16 * $column + $line}]]
    set x [expr {[put [lindex $chain 0] $row $x] + $room}]
    foreach inst [lrange $chain 1 end] { set x [put $inst $row $x] }
  }
}

foreach inst $kept_cells { $inst setDoNotTouch 1 }
foreach net $kept_nets { $net setDoNotTouch 1 }
puts "window_place.tcl: [llength $kept_cells] window cells placed by the d and ck250 ports"
