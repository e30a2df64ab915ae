# Duty detector at the cold slow crossing

duty_det puts its two averages on the detector bus through a transmission-gate pair that passes vdd/2. The gates are now low-threshold devices, nfet_01v8_lvt W=2 L=0.15 and pfet_01v8_lvt W=2 L=0.35, as in chop_switch. The averaging sections and the ports are unchanged.

All figures are from the schematic with the extracted cursor_path.

## Fault

At ss, 1.71 V and -40 °C the lane bench stopped in its duty block run, so training and the transistor lane never ran there (run L/lane_ss_cold). After the main path's step to code 24 the detector readings at 10, 14 and 18 ns were -171, -145 and -118 mV, a ramp rather than one exponential (ratio 1.014), and at code 16 the readings settled with a time constant near 34 ns against 15 to 22 ns at the sign-off corners.

## Cause

The bus switches were standard nfet_01v8 W=1 and pfet_01v8 W=2. With their source near vdd/2, the body effect adds to the cold, slow threshold, and both devices sat below threshold at the crossing, as the chop switches once did (note "Chop switch at the cold crossing"). The bus then followed the averages through a resistance far above the 40 kΩ of the sections. Swapping only these four devices for the low-threshold ones in the failing block run's own folder made the run pass, with a 19.7 ns time constant and a -80 mV offset at code 16 (scratch runs D/det0 and D/det1, 58 CPU s each).

The duty_det bench at the crossing shows the same fault in its offset and linearity:

| duty_det at ss, 1.71 V, -40 °C | Standard switches (run S2/old_dd_ss_cold) | Low-threshold switches (run S2/ss_cold) | Limit |
|---|---|---|---|
| det_mv_per_pct | 37.8 | 35.7 | at least 30 |
| det_offset_mv | +32.0 | +20.8 | within ±10 |
| det_nonlinearity_mv | -30.1 | +1.4 | |
| det_tau_ns | 15.4 | 19.5 | at most 25 |

## Offset left at the crossing

The bench takes the duty from out's own crossings, while the detector averages out and outb. At the crossing the two differ. At code 16 out is high 4.56 % less than half the period and outb 3.65 % more, so the pair's mean duty is -4.10 %, and at codes 8 and 24 it is -16.42 % and +2.48 % against out's -16.59 % and +1.86 %. Against the pair's mean the detector's gain is 34.8 mV/% and its offset +1.1 mV (the bench's deck with outb's crossings added, scratch run D/ddc). The detector is therefore right, and the 20.8 mV is the cursor path's out against outb. In the lane the pads take the two sides, so the trimmed clock pair sees the mean. The row stays as it is, missed at the cold pass, and stands in `signoff/pending`.

## Bench

The duty_det bench repeats its detector deck at -40 °C at ss (its cold pass), which is exactly this crossing, so three rows at corners = ["ss"] hold it in CI: duty_detector_settling_cold (19.5 ns, at most 25), duty_detector_gain_cold (35.7 mV/%, at least 30) and duty_detector_offset_cold (+20.8 mV, within ±10, missed). The cold figures take their own names, so a cold deck that prints nothing cannot pass on the warm figures. At tt, ss and ff the figures barely moved: gain 36.9, 35.3 and 38.6 mV/%, offset -0.62, -8.42 and +4.74 mV, settling 16.2, 21.3 and 12.2 ns (run L3/model). The lanes at tt, ss and ff trained to the same codes and gave the same errors, eyes, energies and clock jitter as before (run L3/lane against L/lane2_*).

The byte on the model moved, though not through the detector. The mismatch run draws its ten samples in the order of the devices in its deck, and the detector's devices come before clk_rx, so clk_rx drew new values. The RX duty sigma fell from 0.374, 0.453 and 0.331 % to 0.147, 0.192 and 0.141 % (clk_rx_mismatch reads 0.216 % from twenty samples), training chose other clock trims, and timing_margin fell from 0.317, 0.307 and 0.357 UI to 0.2922, 0.2811 and 0.2999 UI, under its 0.3 UI at every corner (runs L/model2_* and L3/model). The TX draws stayed the same to four digits. On the same block runs the margin does not fall as the assumed RX error grows (0.281, 0.330 and 0.307 UI at ss for 1.0, 1.2 and 1.45 %, scratch runs D/mx), so it is set by training's clock trim and phase choices and by the lane-alternating RX sign more than by the detector; both stand in `signoff/pending`.

## Lane at the crossing

With the new switches the lane bench trains at the crossing and runs the transistor lane (`signoff sim benches/crossed/wphy_crossed.toml lane --corner ss_cold --samples 0`, run S2/ss_cold). The duty step ends on main trim 23 and clock trim 23, inside the 0 to 31 range. The lane carried 0 errors in 308 bits with a 483.3 mV, 0.562 UI eye, 73.1 ps of clock time interval error and 26.17 pJ/bit, and the model matched its eye within 0.23 % in height and 4.88 % in width. The bench's aggressors land 52.6 ps from the DQ's crossings there, against the ±50 ps of aggressor_alignment (note "Crossed corners").

The closed duty loop on transistors also runs at the crossing. Its walk starts from -4.97 % and needs more than the bench's five codes, so it ran with `--at codes=10`. It first failed to end because the deck stopped on done at 0.8 V, under the 0.855 V that its own check reads as high at 1.71 V. The stop level is now 1.2 V. The loop then ends in its nominal case on code 21 with a residual of -0.38 % (limit ±0.5 %), and in its low case on code 20 with -0.57 %, a miss (run S2/loop10b_ss_cold). The residual is out's own duty, which lies 0.46 % below the pair's mean here, so against the mean the two cases end at +0.08 % and -0.11 %. At tt the loop still ends on code 17 with -0.31 % and +0.18 % (run S2/loop_tt).
