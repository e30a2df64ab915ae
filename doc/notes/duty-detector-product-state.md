# Duty detector at the product's state

The duty trims run first in training, before ZQ. While `duty_on` is set, training's link mode is calibrate, so every segment is parked, the forwarded-clock segments included, and the legs still hold the reset codes pu 32 and pd 32. Every lane sends the clock pattern (d = 0x55). Bench `duty_det` now measures the detector in exactly that state.

Every figure below is from `signoff sim` of bench `duty_det` with `build/layout/cursor_path.gds` present, so the cursor_path is the extracted one and every other cell is a schematic.

## Detector deck

The clock-pattern cursor path and its duty_det are loaded as before by one seg_drv and sst_leg of 16 legs on each of out and outb, into 50 Ω at vdd/2. The loads are now parked (select 0) with the legs at pun 011111 and pd 100000. The old deck ran them live on select 1, wired to pu 18 and pd 21 (its comment said pu 20).

| Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| det_mv_per_pct (mV) | ≥ 30 | 36.87 | 36.85 | 35.23 | 35.21 | 38.69 | 38.62 |
| det_offset_mv (mV) | ±10 | -0.75 | -0.56 | -9.66 | -8.05 | +4.65 | +4.76 |
| det_ripple_mv (mV) | ≤ 9 | 1.81 | 1.81 | 1.77 | 1.78 | 3.57 | 3.56 |
| det_tau_ns (ns) | ≤ 25 | 16.01 | 16.01 | 20.93 | 20.93 | 11.95 | 12.05 |

Before is runs before_tt, before_ss and before_ff (the deck at the last commit), after is runs final_tt, final_ss and final_ff.

Parking the segments moves the offset by 0.2 mV at tt and ff and by 1.6 mV at ss, towards zero. A parked seg_drv holds pg high and ng low, so the legs never switch and their codes cannot reach the path. The path then carries only the select gates and data buffers of the parked drivers. The earlier concern that the leg codes move the offset by tens of millivolts came from the block run, whose forwarded-clock segments are live. At the product's state every row holds at every corner. The ss offset of -8.05 mV is the closest to its limit.

## Chopped comparator on the real bus, not taken

A version of the chop deck carried the same ck1g buffer, second cursor path on the pin, clock-pattern path at code 16, parked loads and duty_det as the detector deck, and zq_cal reads the detector's own bus with duty_on high. Its comparator was `strongarm_offset`, a bench copy of the strongarm whose + input device is 8.6 um wide against 10 um. Alone, with ideal inputs at vdd/2, it flips at +11.5 to +12 mV at tt, ss and ff, where the product strongarm flips within 0.5 mV of zero (scratch decks in run folder dev_offset). zq_cal itself was unchanged.

The bus was stepped by ck1g's duty. The detector deck's level at code 16 and its gain set the centre, and 15 steps of 32 ns aim at -16 to +16 mV, 2 mV apart near the two flip points and 3 mV apart near zero. Each decision took as its input the bus's mean over the ck1g period before its strobe. A chop state's threshold is halfway between its last input below and its first above.

| Figure | Limit | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|
| comparator_offset_mv (mV) | ≥ 5 | 12 | -0.72 | 9 | -0.82 | 11 | -1.83 |
| chopped_threshold_mv (mV) | ±2 | 0 | +0.30 | -1 | -1.28 | +1 | -0.87 |
| chop_wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| chop_ties | | 11 | 2 | 9 | 1 | 11 | 1 |

The before figures are the committed deck, run on the same corner files (runs before_chop_tt, before_chop_ss and before_chop_ff), the after figures runs final_tt, final_ss and final_ff.

On the real bus the deliberate offset is gone. At tt the two chop states flip at -0.42 and +1.02 mV, so comparator_offset_mv reads -0.72 mV (-0.82 mV at ss and -1.83 mV at ff) and the row duty_chop_offset_applied (at least 5 mV) is missed at every corner. The chopped threshold and the wrong decisions hold, but with no offset to cancel they show only that the bus and the comparator agree. A narrower input device also has less gate capacitance. When the strobe rises, both inputs dip through the input pair's gate capacitance behind the three chop gates and the bus (note "ZQ comparator kickback" gives 5 to 100 mV of dip), and the + input now dips about 14 % less. That difference is of the size of the 11.5 mV that the narrower device costs, and of the opposite sign, so the offset cancels itself. The bus also moves by a few millivolts where the decisions change, which is the kickback that the old deck's ideal sources hid.

Because it would have missed duty_chop_offset_applied at every corner and doubled the bench's CPU, that version was not taken, and the committed chop deck still drives the bus from ideal sources (D3 stays open). The offset should come from a part of the comparator that leaves the input capacitance matched, for example a kit capacitor on one drain node or a width mismatch in one latch device, sized by the standalone deck in dev_offset and then checked on the bus. The second attempt below did that.

### Behavioural clock in that version

The first version of the deck made ck1g from a behavioural source, a triangle compared with the duty. Its edges carry no breakpoints, and with a 50 ps maximum step the time step straddled them. The bus then wandered by up to 20 mV between decisions 16 ns apart, and the thresholds meant nothing (runs after_tt and after_ss). The clock then came from 15 pulse sources in series, each sending only its own step's periods, so every edge is a breakpoint.

### CPU of that version

The chop deck simulated about 430 devices for 498 ns where the committed one has about 100 behind ideal sources, and took 551 to 746 CPU s a corner against 6 to 8. The detector deck takes 457 to 556 CPU s a corner at the product's state (479 to 564 before).

## Chopped comparator on the real bus, second attempt, not taken

The second version ran the product's cells from ck1g to the decision: ck1g through 50 Ω and the detector deck's buffer, the clock-pattern cursor_path on its parked 16-leg loads, its duty_det, and zq_cal on the detector's bus with duty_on high. The offset came from a bench copy of the strongarm with the gate of a kit nfet (W 0.42 µm, L 0.3 µm) added on drain_p, so the input devices and their gate capacitance stayed as in the product. Alone, with ideal inputs, the copy flips at +12, +11 and +13 mV at tt, ss and ff. The bus was stepped by a second kit nfet (W 1 µm) leaking the buffer's first stage, placed by a 52 ns calibration of out's duty against its gate and two 75 ns probe runs of the real bus, and then ramped in 15 steps of 32 ns with one decision of each chop state per step.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| comparator_offset_mv (mV) | ≥ 5 | 9.97 | 8.07 | 14.02 |
| chopped_threshold_mv (mV) | ±2 | -0.55 | -1.00 | -8.04 (missed) |
| chop_wrong_decisions | 0 | 0 | 0 | 0 |
| chop deck CPU (s) | | 776 | 500 | 884 |

The figures are from `signoff sim` of bench `duty_det` on that deck (runs h_d23/after3_tt, h_d23/after2_ss and h_d23/after4_ff, extracted cursor_path and schematic cells). On the real bus the drain load's offset holds, and at tt and ss the chop cancels it to within 1 mV. At ff the ramp overshot the band where the two chop states disagree: swap 1 read below at -33.4 mV and above at -10.7 mV on its first two decisions, so its threshold came from a bracket 23 mV wide. Taken from each state's last transition the chopped threshold is near -2.5 mV, still outside the row.

The probe runs show why the ramp is hard to place. With a decision every 16 ns the comparator's kickback held the real bus 28 mV below the detector deck's line at tt, and at ss and ff the skew moved the bus by only 0.52 and 0.27 of what the line predicts, because the pumped charge depends on the decisions and pulls the bus towards the disagreeing band. The FSM strobes every 48 ns at a settle of three cycles, a third as often.

That version was not taken, because it misses duty_chop_threshold at ff and costs 500 to 900 CPU s a corner against 7 to 10 for the committed deck, while CI is already over its CPU budget. The committed chop deck still drives the bus from ideal sources, and D3 stays open in `signoff/pending`. A third attempt should strobe at the FSM's own 48 ns cadence and place the ramp from more probe points.

