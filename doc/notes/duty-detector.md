# Duty detector

## Design

duty_det averages out and outb of one cursor path, each through two sections of 20 kΩ (kit poly) and 260 fF (kit MIM), and a transmission-gate pair puts the two averages on the byte's detector bus while en is high. zq_cal reads the bus with duty_on high through one more pair of chop switches, so both comparator inputs still pass three gates and the kickback stays common mode (note "ZQ comparator kickback").

Two sections were chosen over one of 100 ns. The 1 GHz ripple falls with the square of the frequency, so 5 ns a section leaves a few millivolts between the sides, while the slower pole stays near 15 ns and a trim step settles in tens of nanoseconds. The closed loop on transistors then fits in a few hundred nanoseconds.

| Port | Direction | Use |
|---|---|---|
| out, outb | in | the cursor path's outputs |
| en | in | puts the averages on the bus (static logic level) |
| avg_p, avg_n | out | the bus, det_p and det_n of zq_cal |
| vdd, vss | supply | |

## Figures

Bench `duty_det` at tt on the clock-pattern path with its 16-leg segment load, codes 16, 8 and 24 held 70 ns each (schematic, run duty/det_tt):

| Figure | Value |
|---|---|
| det_mv_per_pct | 35.5 mV a percent of duty |
| det_gain_error_pct, against 2·vdd/100 | -1.3 % |
| det_offset_mv, at zero duty error | -5.7 mV (-0.16 % of duty) |
| det_nonlinearity_mv | 1.0 mV |
| det_ripple_mv, peak to peak | 5.4 mV |
| det_tau_ns, slower pole | 15.8 ns |
| bus_to_input_mv | 0.003 mV |

With a deliberate offset of about 11 mV placed on the comparator's + input behind the chop switch, the comparison with swap 0 flips at +10 mV and with swap 1 at -12 mV, so the chopped threshold sits at -1 mV, within the 2 mV grid of the ramp. Ten input steps inside the offset gave ties and none of the agreeing decisions was wrong (run duty/det_tt, chop part).

## Design failures met

### The detector reads the clock buffer's duty too

In the detector block run the detector gave -52 mV at zero duty error of the path, against -6 mV in the bench. The block run drives ck1g through the kit clkbuf_8 as the lane does, and its output is high 51.8 % of the period at tt. The path's duty error is taken against the ck1g edges, while the detector averages what out really does. The offset therefore belongs to the lane's own clock and stays in duty.keys, so the model nulls what the lane would null (schematic, run duty/blk_tt).

### Table read on the first edge after a code change

The block run steps both paths through all 32 codes, 1.5 ns a code. Read on the first ck1g edge after each change, the table's step from code 16 to 24 was 12 % smaller than the detector's settled change, because units just switched onto gate_p or gate_n share the charge they floated with. The table is now read on the second and third edges, and codes 0 and 31 run once before the table, since the first code 31 read 1.5 % against 0.5 % between its neighbours (run duty/blk_tt).
