# Crossed corners

The sign-off corners pair the slow process with the low supply and 105 °C, and the fast process with the high supply and -40 °C, with the poly and capacitors moving with the process. The specification's range (1.8 V ±5 %, -40 to 105 °C) also allows the other pairings. We ran every deck bench of the sign-off configuration once at four crossings of that range, without mismatch. The lane and levels benches were left out. Both are command benches that run whole levels, and the lane alone takes about 11 CPU minutes a corner. All figures are from the schematic.

## Crossings

| Crossing | Process | Supply | Temperature | Poly and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot_low | ff | 1.71 V | 105 °C | low |
| ss_rc_low | ss | 1.8 V | 27 °C | low |
| ff_rc_high | ff | 1.8 V | 27 °C | high |

The configuration `benches/crossed/wphy_crossed.toml` includes the sign-off configuration, so the benches, cells and rows are those of CI, and adds the four crossings as corners. It sits outside signoff/, so CI never runs it. Each crossing was run with

    signoff sim benches/crossed/wphy_crossed.toml pad sampler serializer ser2_mux ser_retime cursor leg_sweep segment segment_clock sampler_decision sampler_aperture clk_rx clk_rx_mismatch rx_term passives --corner CROSSING --samples 0 -j 1 --out /work/runs/repairs/crossed_CROSSING

which took 12 to 13 minutes a crossing on one core, 50 CPU minutes in all. The cursor figures come from the same command for the cursor bench alone, after its window was moved (run cursor_final_crossed), and equal those of the first runs.

## Results

A row named in the last column missed or gave no value. "Mismatch row only" marks a bench whose only row needs mismatch samples, so nothing was judged.

| Bench | Crossing | Figures | Rows held |
|---|---|---|---|
| pad | ss_cold | cap_ff 283 | all met |
| pad | ff_hot_low | cap_ff 228 | all met |
| pad | ss_rc_low | cap_ff 263 | all met |
| pad | ff_rc_high | cap_ff 247 | all met |
| sampler | ss_cold | offset_mv 0, hysteresis_mv 0.4 | mismatch row only, not run |
| sampler | ff_hot_low | offset_mv 0, hysteresis_mv 1.2 | mismatch row only, not run |
| sampler | ss_rc_low | offset_mv 0, hysteresis_mv 0.4 | mismatch row only, not run |
| sampler | ff_rc_high | offset_mv 0, hysteresis_mv 1.2 | mismatch row only, not run |
| serializer | ss_cold | ser_errors 0, setup_slack_ns 0.214, hold_slack_ns 0.132, duty_error_pct 0.166 | all met |
| serializer | ff_hot_low | ser_errors 0, setup_slack_ns 0.302, hold_slack_ns 0.0904, duty_error_pct 1.08 | serial_duty missed |
| serializer | ss_rc_low | ser_errors 0, setup_slack_ns 0.239, hold_slack_ns 0.123, duty_error_pct 0.406 | all met |
| serializer | ff_rc_high | ser_errors 0, setup_slack_ns 0.319, hold_slack_ns 0.0858, duty_error_pct 0.493 | all met |
| ser2_mux | ss_cold | setup_ps 120, hold_ps -105 | no row |
| ser2_mux | ff_hot_low | setup_ps 95, hold_ps -70 | no row |
| ser2_mux | ss_rc_low | setup_ps 115, hold_ps -90 | no row |
| ser2_mux | ff_rc_high | setup_ps 85, hold_ps -60 | no row |
| ser_retime | ss_cold | ffe_errors 0, setup_ps 0, hold_ps 25 | no row |
| ser_retime | ff_hot_low | ffe_errors 0, setup_ps -15, hold_ps 20 | no row |
| ser_retime | ss_rc_low | ffe_errors 0, setup_ps -5, hold_ps 20 | no row |
| ser_retime | ff_rc_high | ffe_errors 0, setup_ps -10, hold_ps 25 | no row |
| cursor | ss_cold | delay_ps 611, duty_error_pct -1.49, duty_error_b_pct -0.924, ddj_ps 13.1 | mismatch row only, not run |
| cursor | ff_hot_low | delay_ps 462, duty_error_pct 0.621, duty_error_b_pct 0.459, ddj_ps 2.06 | mismatch row only, not run |
| cursor | ss_rc_low | delay_ps 566, duty_error_pct -1.08, duty_error_b_pct -0.715, ddj_ps 10 | mismatch row only, not run |
| cursor | ff_rc_high | delay_ps 420, duty_error_pct 0.00275, duty_error_b_pct -0.00638, ddj_ps 1.04 | mismatch row only, not run |
| leg_sweep | ss_cold | pu_code_800 35, pd_code_800 27, pu_max_step_pct 1.79, pd_max_step_pct 1.96 | all met |
| leg_sweep | ff_hot_low | pu_code_800 13, pd_code_800 18, pu_max_step_pct 1.84, pd_max_step_pct 1.66 | all met |
| leg_sweep | ss_rc_low | pu_code_800 14, pd_code_800 13, pu_max_step_pct 1.63, pd_max_step_pct 1.76 | all met |
| leg_sweep | ff_rc_high | pu_code_800 26, pd_code_800 28, pu_max_step_pct 2.06, pd_max_step_pct 1.95 | trim_step_pu missed |
| segment | ss_cold | function_errors 0, park_errors 0, make_up_ps 15.7, make_down_ps 37.5 | all met |
| segment | ff_hot_low | function_errors 0, park_errors 0, make_up_ps 11.7, make_down_ps 3.04 | all met |
| segment | ss_rc_low | function_errors 0, park_errors 0, make_up_ps 9.1, make_down_ps 32 | all met |
| segment | ff_rc_high | function_errors 0, park_errors 0, make_up_ps 6.97, make_down_ps 3.6 | all met |
| segment_clock | ss_cold | function_errors 0, park_errors 0, make_up_ps 15.7, make_down_ps 37.3 | all met |
| segment_clock | ff_hot_low | function_errors 0, park_errors 0, make_up_ps 11.8, make_down_ps 3.07 | all met |
| segment_clock | ss_rc_low | function_errors 0, park_errors 0, make_up_ps 9.13, make_down_ps 32 | all met |
| segment_clock | ff_rc_high | function_errors 0, park_errors 0, make_up_ps 6.95, make_down_ps 3.67 | all met |
| sampler_decision | ss_cold | errors 0 | all met |
| sampler_decision | ff_hot_low | errors 0 | all met |
| sampler_decision | ss_rc_low | errors 0 | all met |
| sampler_decision | ff_rc_high | errors 0 | all met |
| sampler_aperture | ss_cold | aperture_ps 104, noise_mv 0.248 | no row |
| sampler_aperture | ff_hot_low | aperture_ps 70.2, noise_mv 0.403 | no row |
| sampler_aperture | ss_rc_low | aperture_ps 102, noise_mv 0.301 | no row |
| sampler_aperture | ff_rc_high | aperture_ps 74.2, noise_mv 0.324 | no row |
| clk_rx | ss_cold | no output, the receiver stops toggling | clock_duty not measured |
| clk_rx | ff_hot_low | duty_error_pct 0.173, delay_min_ps 198, delay_max_ps 214 | all met |
| clk_rx | ss_rc_low | duty_error_pct -0.266, delay_min_ps 290, delay_max_ps 352 | all met |
| clk_rx | ff_rc_high | duty_error_pct -0.109, delay_min_ps 195, delay_max_ps 203 | all met |
| clk_rx_mismatch | ss_cold | no output, the receiver stops toggling | mismatch row only, not run |
| clk_rx_mismatch | ff_hot_low | duty_error_pct 0.097 | mismatch row only, not run |
| clk_rx_mismatch | ss_rc_low | duty_error_pct -0.126 | mismatch row only, not run |
| clk_rx_mismatch | ff_rc_high | duty_error_pct -0.0851 | mismatch row only, not run |
| rx_term | ss_cold | term_ohm_p 55.5, term_cm_corner_mhz 78.2 | all met |
| rx_term | ff_hot_low | term_ohm_p 44.4, term_cm_corner_mhz 124 | all met |
| rx_term | ss_rc_low | term_ohm_p 42.9, term_cm_corner_mhz 128 | all met |
| rx_term | ff_rc_high | term_ohm_p 56.8, term_cm_corner_mhz 76.3 | all met |
| passives | ss_cold | vref_ratio_error_pct 0, chop_ron_ohm 39918, chop_settle_ns 23.8, chop_ref_kick_mv 0.475 | chop_on_resistance missed; chop_settling missed |
| passives | ff_hot_low | vref_ratio_error_pct 0, chop_ron_ohm 2714, chop_settle_ns 0.782, chop_ref_kick_mv 0.701 | all met |
| passives | ss_rc_low | vref_ratio_error_pct 0, chop_ron_ohm 7862, chop_settle_ns 2.65, chop_ref_kick_mv 0.666 | all met |
| passives | ff_rc_high | vref_ratio_error_pct 0, chop_ron_ohm 2561, chop_settle_ns 0.79, chop_ref_kick_mv 0.558 | all met |

## Failures

- **clk_rx at ss_cold.** The receiver of these runs stopped toggling at 0.9 and 0.95 V input common mode with 0.3 V of amplitude, so clock_duty got no value there and clk_rx_mismatch printed nothing. Cold, slow and at 1.71 V, its self-biased amplifiers ran starved and never reached the converter's trip point. On the lane's own forwarded clock, which arrives at 0.74 V common mode at this crossing, it gave no edge at all. The receiver is now AC-coupled into self-biased low-threshold inverters and toggles at every crossing of 1.71 to 1.89 V and -40 to 105 °C with tt, ss and ff devices (note "Clock receiver at the cold slow crossing"). The clk_rx bench repeats its sweep at -40 °C and 105 °C at every corner, and the clock_cold bench repeats the forwarded clock cold at ss, so rows clock_receiver_toggles, clock_duty_crossed, clock_cold_edges and clock_cold_duty hold these crossings in CI.
- **chop_switch at ss_cold.** chop_on_resistance was 39.9 kΩ (limit 10 kΩ) and chop_settling 23.8 ns (limit 3 ns), because both devices of each transmission gate sat near threshold at vdd/2 when cold and slow. The gates are now low-threshold devices, and the crossing reads 4,375 Ω and 1.44 ns (note "Chop switch at the cold crossing"). The passives bench repeats its analysis at -40 °C, so rows chop_on_resistance_cold and chop_settling_cold hold this crossing in CI.
- **serializer at ff_hot_low.** serial_duty is 1.08 % (limit 1 %). The serializer bench still loads the cursor paths with the stand-in. On the real load the cursor bench shows +0.62 % for the clock pattern at this crossing.
- **leg_sweep at ff_rc_high.** trim_step_pu is 2.06 % (limit 2 %). The step between the pull-up branches grows when high poly meets fast switches.

Close to their limits without missing: rx_term at ss_rc_low (42.9 Ω against 40), chop_settling at ss_rc_low (2.65 ns against 3), and the serializer hold slack at ff_rc_high (0.086 ns against 0.05). The cursor path's nominal duty error reaches -1.49 % at ss_cold and -1.08 % at ss_rc_low on the real load, which the duty corrector's range must cover. The sampler aperture widens to 104 ps at ss_cold.

## AC-coupled clock receiver

The clk_rx and clock_cold benches were run again with the AC-coupled receiver at the four crossings (`CROSSED_BENCHES="clk_rx clk_rx_mismatch" CROSSED_LANE_CORNERS=none bash benches/crossed/run.sh`, run X, schematic with the extracted cursor_path, no mismatch). Every row of both benches was met. The clk_rx figures cover its own crossing and that crossing at -40 °C and 105 °C.

| Crossing | clk_rx duty error, at the crossing and at both temperature ends | clk_rx delay | Forwarded clock: clk rises in ten periods, clk duty, pads' crossing duty, pad common mode |
|---|---|---|---|
| ss_cold | -0.50 %, -0.50 % | 225 to 262 ps | 10, -0.06 %, -15.9 %, 739 mV |
| ff_hot_low | +0.05 %, -0.37 % | 177 to 206 ps | 10, -0.12 %, -4.2 %, 890 mV |
| ss_rc_low | -0.23 %, -0.42 % | 203 to 228 ps | 10, -0.07 %, -7.2 %, 867 mV |
| ff_rc_high | -0.14 %, -0.33 % | 168 to 197 ps | 10, -0.14 %, -5.0 %, 902 mV |

## Lane at ss_cold

The lane bench trains at the crossing and runs the transistor lane (`signoff sim benches/crossed/wphy_crossed.toml lane --corner ss_cold --samples 0`, run S2/ss_cold). ZQ gives pu 35 and pd 27, training phase 14 with pre 0 and post 4, and the duty step ends on main trim 23 and clock trim 23, inside the trim range. The lane carried 0 errors in 308 bits with a 483.3 mV, 0.562 UI eye, 73.1 ps of clock time interval error and 26.17 pJ/bit. The model matched the eye within 0.23 % in height and 4.88 % in width.

With the centring's half code the lane trains there to phase 15 and clock trim 19 (the clock step's 23 moved 4 steps towards 16), with the same ZQ codes, taps and main trim (run M/ss_cold). Its transistor lane was cut off by the bench's 100-minute time-out while CI shared the machine, so the same deck was run again in that folder and read by lane_measure with the bench's own options: 0 errors in 308 bits, a 478.3 mV, 0.557 UI eye (454.8 mV at the sampler's instant), 70.7 ps of clock time interval error and 26.14 pJ/bit. The model's side of the comparison was not run for these codes.

Two parts of the bench needed changes for the crossing. The edges run reads the mux inputs from 3 ns and begins its pattern at bit 10, because the retiming latch powers up high there and e_main pulses once before 2 ns. The duty run needed the detector's bus switches made low-threshold (note "Duty detector at the cold slow crossing").

One row missed. aggressor_alignment reads 52.6 ps against ±50 ps (52.5 ps at the new codes). The bench aligns its aggressors on the model's DQ wave, whose far-end crossings there lie 38 ps from the transistors' (model_aggressor_offset_ps 14.1 ps). At ss the same gap is 32 ps and the row holds at 37.0 ps (run L3/lane).

## Duty detector and closed loop

The duty_det bench was run at the four crossings (runs S2/ss_cold and S2/dd_x) and the closed loop at ss_cold with room for ten codes (`--at codes=10`, run S2/loop10b_ss_cold, after the stop fix of note "Duty detector at the cold slow crossing").

| Crossing | Detector gain, offset, settling | Chopped threshold, wrong decisions | Rows missed |
|---|---|---|---|
| ss_cold | 35.7 mV/%, +20.8 mV, 19.5 ns | +1 mV, 0 | duty_detector_offset |
| ff_hot_low | 35.0 mV/%, +5.5 mV, 13.1 ns | -20 mV, 10 | duty_chop_threshold, duty_chop_errors, duty_chop_offset_applied |
| ss_rc_low | 36.8 mV/%, +9.7 mV, 12.2 ns | +1 mV, 0 | none |
| ff_rc_high | 36.9 mV/%, -10.2 mV, 20.7 ns | -4 mV, 0 | duty_detector_offset, duty_chop_threshold |

- At ss_cold the offset comes from out's duty differing from outb's by 0.9 %. Against the mean of the two, which the detector averages, it is +1.1 mV (note "Duty detector at the cold slow crossing").
- At ff_hot_low the chopped comparator decides the same way at every input from -20 to +20 mV. With duty_on high, the off half of zq_cal's duty switch joins det_p to the steering node, which the zq pad holds at vdd through the off-chip 200 Ω while ZQ is idle. At 105 °C its low-threshold devices leak about 1 µA into the 40 kΩ of the bus side, and det_p sits 36 mV above its source. With the zq pad held at vdd/2 instead, det_p and det_n follow their sources within the deliberate offset's 9 mV (scratch decks D/ch, D/ch2 and D/ch3, the bench's deck with the strobe held low and then the pad at vdd/2). det_n sees ref at vdd/2 through the same devices and no leak, so the bus offset is differential. Not mended yet.
- At ff_rc_high the detector's offset misses by 0.2 mV, and the chopped threshold sits at -4 mV against ±2 mV.
- The closed loop at ss_cold starts from -4.97 % in its nominal case and ends on code 21 with a residual of -0.38 % (limit ±0.5 %). In its low case it starts from -4.38 % and ends on code 20 with -0.57 %, a miss. The residual is out's own duty, and out lies 0.46 % below the mean of out and outb at this crossing, which the loop nulls, so against that mean the two cases end at +0.08 % and -0.11 %.

The ZQ bench met both its rows at the four crossings, with the pull-up at 47.2 to 50.9 Ω and the pull-down at 49.3 to 50.7 Ω (run S2/zq_x). Its comparator input error reached -10.7 mV at ff_hot_low against about 1 mV elsewhere, but the loop still lands inside 45 to 55 Ω.

## Make target

The runs are repeated by `make crossed`, which runs every deck bench of `signoff/wphy.toml`, the forwarded-clock bench `clock_cold` and the duty_det and zq benches at each crossing, and the lane and the closed duty loop (with `--at codes=10`) at ss_cold alone. It writes one folder and one log a crossing under build/crossed, runs every crossing even after a failure, and exits non-zero when any crossing missed a row or could not run a bench. The rows that the sign-off configuration holds at ss alone, the cold passes of clock_cold and duty_det, print no value at the crossings, where those benches run no cold pass, so `make crossed` exits non-zero for them too. The deck benches take about 30 minutes on two cores, and the lane and loop add about 70 CPU minutes.

    .PHONY: crossed
    crossed:
    	bash benches/crossed/run.sh build/crossed
