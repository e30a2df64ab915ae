# GEARBOX WINDOW AT THE SLICE
# Read after the flow's own SDC in a session with one corner loaded. With both corners in one session the
# forwarded clock's latency mixes them, so the flow itself never sees this window.

# ck250 leaves the byte from clk_ser flops behind the port, so its latency runs through their clock-to-Q. Its
# jitter is that of the edge that launches d, so the window carries no uncertainty.
create_generated_clock -name ck250 -source [get_ports clk_ser] -divide_by 1 [get_ports ck250]
set_propagated_clock [get_clocks ck250]
set_clock_uncertainty 0 [get_clocks ck250]

# ck250 rises when its toggle flop changes and falls when the falling-edge flop has copied it. The timer cannot
# tell the gate's inputs apart, so the copy's input to the gate is disabled and ck250's rising edge is timed
# from the toggle flop alone.
set_disable_timing [get_pins -of_objects [get_nets -of_objects [get_pins {ck250_copy_q*/Q}]] -filter "direction == input"]

# d must change 0.2 to 1.8 ns after the ck250 rise that reaches the slice. Setup (multicycle 0) and hold
# (multicycle -1) are both checked on the ck250 edge of the same clk_ser cycle, so the late end is the
# setup bound and the early end the hold bound.
set gearbox_outputs [get_ports {d[*]}]
set_output_delay -clock ck250 -max -1.8 $gearbox_outputs
set_output_delay -clock ck250 -min -0.2 $gearbox_outputs
set_multicycle_path -setup 0 -to $gearbox_outputs
set_multicycle_path -hold -1 -to $gearbox_outputs
