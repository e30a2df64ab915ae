# Clock path out of trim range at ff

## What fails

At ff the byte trains no lane on the model. The duty step walks the clock path's trim up past code 31 and training stops with FailDutyEnd (fail 8, DUTY_PATH 8). The clock path's mismatch is drawn at 3 sigma, -4.11 %, and its detector reads -2.1 % at zero mismatch and code 16 (det_offset_clock_v -85.8 mV at 40.8 mV a per cent), so the walk looks for +6.2 % above the table's code 16 where the extracted cursor_path gives +5.9 % at code 31 (model, run me/m4_ff). The clock step in training would then still have to add about 2 % for the skew of clk and clkb at the DRAM end (31 ps at ss and 21 ps at tt and ff, the architecture's section on duty-cycle correction).

The detector offset is the duty error of the ck1g source, a kit clkbuf_8 behind 50 Ω, as the lane bench has it. The duty bench, which takes duty from out's own crossings, reads +5 mV at zero duty at ff, so the detector itself is near zero, and the block run's -85 mV is the buffer's ck1g high about 2 % of the period longer than low after the path's inversion. The trim must take it out, and with the 3-sigma draw on the same side the clock path needs about +8.3 % against the +5.9 % that the rise bank has at ff.

## Attempts

1. Detector offset of the clock path itself and a buffer of its own. The duty block run put one detector on the main path only, with its segments parked, while the clock path drives live segments, and both paths shared one buffer that the lane does not share. A second detector on the clock path gave -65.3 mV at tt and -85.8 mV at ff against -67.0 and -85.2 for the main path (runs me/m4_tt, me/m4_ff), and a buffer of its own for the clock path gave -85.4 mV at ff (run me/dvar). Both changes stay, because they are what the lane has, but neither moves the clock path's need.
2. Larger rise units. The rise bank's gate caps went from W = 0.5 to 0.7 µm (40 % more area) in the schematic and in the layout, which passed DRC, LVS and its duty row (812.8 µm², run me/cur5). The range above code 16 grew from +5.9 % to +6.5 % at ff, only a tenth, because the 0.55 µm switch passes only the upper part of the gate_p fall and its resistance limits what a larger cap adds, while at ss the top codes compressed to 0.3 % a step (runs me/m5_ff, me/m5_ss). The byte still stopped at code 31 at ff, and tt lost 0.04 UI of margin, so the change was taken out.
3. The clock path's detector result as a start only. With the duty step taking the clock path's range end as a start point for the clock step instead of a fail, the clock step ended at its limit with 2 half codes of skew left and failed FailClockEnd (model, RTL changed in a copy, blocks of run me/m4_ff). The range, not the rule, is short, and the rule stays as it was.

## Next

The switch and the unit must grow together, with the gate_p recharge pmos (2.2 µm) sized so that the top codes do not compress at ss, and the range checked at ff on the extracted cell before the layout is rerun. Until then lanes_trained and timing_margin stay open at ff, with 0 lanes as the best figure.
