# The gearbox outputs and the forwarded clock sit in one row on the bottom edge, in lane order with ck250
# in the middle, so that every d wire and the ck250 wire are short and alike.
set window_pins {}
for {set bit 0} {$bit < 32} {incr bit} { lappend window_pins "d\[$bit\]" }
lappend window_pins ck250
for {set bit 32} {$bit < 64} {incr bit} { lappend window_pins "d\[$bit\]" }
set_io_pin_constraint -pin_names $window_pins -region bottom:* -group -order
