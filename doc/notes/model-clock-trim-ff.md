# Clock path out of trim range at ff

## What failed

At ff the byte trained no lane on the model. The duty step walks the clock path's trim up past code 31 and training stops with FailDutyEnd (fail 8, DUTY_PATH 8). The clock path's mismatch is drawn at 3 sigma, -4.11 %, and its detector reads -2.1 % at zero mismatch and code 16 (det_offset_clock_v -85.8 mV at 40.8 mV a per cent), so the walk looks for +6.2 % above the table's code 16 where the extracted cursor_path gives +5.9 % at code 31 (model, run me/m4_ff). The clock step in training would then still have to add about 2 % for the skew of clk and clkb at the DRAM end (31 ps at ss and 21 ps at tt and ff, the architecture's section on duty-cycle correction).

The detector offset is the duty error of the ck1g source, a kit clkbuf_8 behind 50 Ω, as the lane bench has it. The duty bench, which takes duty from out's own crossings, reads +5 mV at zero duty at ff, so the detector itself is near zero, and the block run's -85 mV is the buffer's ck1g high about 2 % of the period longer than low after the path's inversion. The trim must take it out, and with the 3-sigma draw on the same side the clock path needs about +7 % and the clock step up to 1 % more, against the +5.9 % that the rise bank had at ff.

## Attempts

1. Detector offset of the clock path itself and a buffer of its own. The duty block run put one detector on the main path only, with its segments parked, while the clock path drives live segments, and both paths shared one buffer that the lane does not share. A second detector on the clock path gave -65.3 mV at tt and -85.8 mV at ff against -67.0 and -85.2 for the main path (runs me/m4_tt, me/m4_ff), and a buffer of its own for the clock path gave -85.4 mV at ff (run me/dvar). Both changes stay, because they are what the lane has, but neither moves the clock path's need.
2. Larger rise units. The rise bank's gate caps went from W = 0.5 to 0.7 µm (40 % more area) in the schematic and in the layout, which passed DRC, LVS and its duty row (812.8 µm², run me/cur5). The range above code 16 grew from +5.9 % to +6.5 % at ff, only a tenth, because the 0.55 µm switch passes only the upper part of the gate_p fall and its resistance limits what a larger cap adds, while at ss the top codes compressed to 0.3 % a step (runs me/m5_ff, me/m5_ss). The byte still stopped at code 31 at ff, and tt lost 0.04 UI of margin, so the change was taken out.
3. The clock path's detector result as a start only. With the duty step taking the clock path's range end as a start point for the clock step instead of a fail, the clock step ended at its limit with 2 half codes of skew left and failed FailClockEnd (model, RTL changed in a copy, blocks of run me/m4_ff). The range, not the rule, is short, and the rule stays as it was.

## Fix

The switch passes the unit's charge only while it conducts, so the unit and its switch must grow together. The rise switches went from 0.55 to 0.9 µm and the rise caps from W = 0.5 to 0.8 µm. The larger switch drains load gate_p at every code, which moved code 16 to +1.5 % at ss in the drawn cell (row cursor_layout_duty, run me/cur7, with 0.77 µm switches and unchanged fall switches), so the fall switches went from 0.42 to 0.65 µm to load gate_n alike. On the extracted cell (828.2 µm², DRC clean, LVS match, cursor_layout_duty met, run me/cur9) the range above code 16 is +9.9, +11.6 and +7.9 % at tt, ss and ff, and below it -12.4, -13.6 and -12.1 %. The first step above 16 is 0.86, 1.51 and 0.70 %.

With it the byte trains all eight lanes at every corner on the model, clock trims 24, 20 and 30 with the last pass's skew 0, 2 and 0 half codes, and timing margins of 0.404, 0.343 and 0.383 UI at tt, ss and ff (runs me/m9_tt, me/m9_ss, me/m9_ff). At ff the clock trim sits at the clock step's limit of 30, so the range there is met with little to spare. One intermediate run with 0.77 µm rise switches, 0.7 µm caps and 0.59 µm fall switches trained at tt and ss but stopped at code 31 at ff again (runs me/m8_*), because balancing code 16 lowered the clock path's duty there by 0.5 %.
