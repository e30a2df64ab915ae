current_design wphy_byte

# CLOCKS
# clk_word and clk_ser come from one source with rising edges aligned, so paths between them are timed.
create_clock -name clk_word -period 8 [get_ports clk_word]
create_clock -name clk_ser -period 4 [get_ports clk_ser]
set_clock_uncertainty -setup 0.2 [get_clocks {clk_word clk_ser}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk_word clk_ser}]

# ON-CHIP VARIATION
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
# The slice takes d and ck250 through an input buffer of about 6 fF. ck250 reaches the eight lanes.
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we word[*] rx_word[*] zq_high}]
set word_outputs [get_ports {reg_rdata[*] zq_pd_on zq_pu_on zq_swap zq_strobe}]
set static_outputs [get_ports {sel[*] clk_sel[*] pun[*] pd[*] phase[*] trim_main[*] trim_clock[*] duty_sel[*] duty_on}]
set gearbox_outputs [get_ports {d[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# rst_n reaches every flop. The fanout and slew limits make the flow build it as a tree of sized buffers,
# where slew repair alone left a chain some 10 ns long.
set_max_fanout 20 [current_design]
set_max_transition 1.0 [current_design]

set_load 0.02 $word_outputs
set_load 0.02 $static_outputs
set_load 0.02 $gearbox_outputs
set_load 0.1 [get_ports ck250]

# STATIC OUTPUTS
# Select codes, trims, phase and the detector selection change only between training points, and the slice
# uses them after SETTLE words of settling, so no clock edge captures them.
set_false_path -to $static_outputs

# The gearbox window of d against the forwarded ck250 is in window.sdc, which the timing sessions read with
# one corner loaded. With both corners in one session a forwarded clock's latency mixes them, so the flow
# itself neither times nor repairs d and ck250.

# PORT BUDGETS ON CLK_WORD
# Registers outside the block sit on the same tree, so budgets count from the mean clock arrival here.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_word]
set_input_delay {*}$outside -max 2.4 $word_inputs
set_input_delay {*}$outside -min 0.1 $word_inputs
set_output_delay {*}$outside -max 2.4 $word_outputs
set_output_delay {*}$outside -min 0 $word_outputs

# RESET RELEASE
# rst_n is released by the controller's synchroniser on clk_word, one clock-to-Q after the edge.
set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# Every clk_ser flop of the gearbox has its reset value at its D input until toggle_q first changes, at the
# first clk_word edge after the release, so it may leave reset one clk_ser cycle late without effect. The
# forwarded clock's toggle flop would only start ck250 one clk_ser cycle later. Their recovery is checked one
# clk_ser cycle later, and removal where it was.
set_multicycle_path -setup 2 -from [get_ports rst_n] -to [get_clocks clk_ser]
set_multicycle_path -hold 1 -from [get_ports rst_n] -to [get_clocks clk_ser]

# ck250's copy flop takes the toggle flop's reset value until the toggle first changes, so leaving reset one
# clk_ser cycle late only makes ck250's first high time a whole cycle long, while d is still all zeros. Its
# recovery is checked on the falling clk_ser edge after the toggle flop's check. The window cells sit at the end of
# the reset tree, by the ports.
set_multicycle_path -setup 3 -from [get_ports rst_n] -to [get_cells {ck250_copy_q*}]
set_multicycle_path -hold 2 -from [get_ports rst_n] -to [get_cells {ck250_copy_q*}]
