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

Bench `duty_det` on the clock-pattern path with its 16-leg segment load, codes 16, 8 and 24 held 70 ns each, duty taken from out's own crossings (cursor_path schematic without the wire loads that its drawn layout now carries, `signoff sim` with the bench added, run duty/det2):

| Figure | tt | ss | ff |
|---|---|---|---|
| det_mv_per_pct, mV a percent of duty | 36.6 | 34.7 | 38.4 |
| det_gain_error_pct, against 2·vdd/100 | +1.7 | +1.5 | +1.5 |
| det_offset_mv, out high half the period | -0.02 | +1.7 | +4.2 |
| det_nonlinearity_mv, code 16 off the line through 8 and 24 | -2.2 | -1.1 | -0.8 |
| det_ripple_mv, peak to peak in one period | 1.7 | 1.1 | 3.9 |
| det_tau_ns, slower pole | 15.8 | 20.7 | 11.8 |
| ck1g_duty_pct of the bench buffer | +0.45 | -0.04 | +0.79 |

With a deliberate offset of 11 mV on the comparator's + input behind the chop switch, the comparison with swap 0 flips at +10 mV (+12 at ff) and with swap 1 at -12 mV (-10 at ff), so the chopped threshold sits at -1 mV (+1 at ff), within the 2 mV grid of the ramp, and no agreeing decision was wrong at any corner (same run).

The detector block run, on the main path with its segments parked and ck1g from the kit clkbuf_8, gives 38.1, 40.1 and 40.8 mV a percent of the path's duty error, -52, -25 and -80 mV at zero duty error of the path, and 15.2, 22.0 and 11.0 ns at tt, ss and ff (schematic, runs duty/blk_tt, blk_ss, blk_ff). Its gain is taken against the table's duty steps and comes out 4 to 15 % above the bench's.

## On the extracted cursor_path

The same bench on the extracted cursor_path, as every configuration now simulates it (`signoff run` of a configuration holding the two duty benches, run me/dutycfg):

| Figure | tt | ss | ff |
|---|---|---|---|
| det_mv_per_pct | 36.9 | 35.2 | 38.8 |
| det_offset_mv | +0.02 | -10.45 | +4.96 |
| det_ripple_mv | 1.9 | 1.5 | 4.1 |
| det_tau_ns | 15.8 | 20.7 | 11.8 |
| chopped_threshold_mv, 11 mV of comparator offset | -1 | -1 | +1 |
| chop_wrong_decisions | 0 | 0 | 0 |
| CPU, detector and chop | 532 s | 515 s | 579 s |

The offset at ss, -10.45 mV or -0.30 % of duty, misses the row duty_detector_offset (±10 mV) and stands in `signoff/pending`. It is under a step of the trim (0.75 to 0.86 % at ss), so the walk's result moves by at most one code.

## Design failures met

### The detector reads the clock buffer's duty too

In the detector block run the detector gave -52 mV at zero duty error of the path at tt, where the first bench, which then also took the duty against the ck1g edges, gave -6 mV. The block run drives ck1g through the kit clkbuf_8 as the lane does, and its output is high 51.8 % of the period at tt. The path's duty error is taken against the ck1g edges, while the detector averages what out really does. In the block run the offset therefore belongs to the lane's own clock and stays in duty.keys, so the model nulls what the lane would null (schematic, run duty/blk_tt). The bench now takes the duty from out's own crossings, so its offset is the detector's alone.

### Table read on the first edge after a code change

The block run steps both paths through all 32 codes, 1.5 ns a code. Read on the first ck1g edge after each change, the table's step from code 16 to 24 was 12 % smaller than the detector's settled change, because units just switched onto gate_p or gate_n share the charge they floated with. The table is now read on the second and third edges, and codes 0 and 31 run once before the table, since the first code 31 read 1.5 % against 0.5 % between its neighbours (run duty/blk_tt). The block run's gain is still 4 % (tt) to 15 % (ss) above the bench's. Its steps from 16 to 24 agree with the bench's within 4 % at tt and ss and 8 % at ff, so most of the difference lies in the detector's own change on the main path with its segments parked, which the bench does not run.
