# Block benches without rows

Three block benches of the sign-off configuration printed figures that no row held: ser2_mux (ser2_latch_mux alone), ser_retime (ffe_retime alone) and sampler_aperture (StrongARM aperture and noise). Each costs CI time at every corner, so each either gets a row that guards something the lane depends on or leaves the configuration.

## Figures at the three corners

All figures are from the schematic (`signoff sim signoff/wphy.toml ser2_mux ser_retime --corner tt,ss,ff`, run v6_ser, and `signoff sim signoff/wphy.toml sampler_aperture --corner tt,ss,ff`, run v6_aperture).

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| ser2_mux | setup_ps, hold_ps | 95, -80 | 135, -100 | 65, -60 |
| ser2_mux | clk_to_q_fall_ps, clk_to_q_rise_ps | 92, 76 | 107, 110 | 81, 55 |
| ser2_mux | d_cap_ff, ck_cap_ff | 2.42, 9.38 | 2.42, 9.35 | 2.43, 9.39 |
| ser_retime | ffe_errors | 0 | 0 | 0 |
| ser_retime | setup_ps, hold_ps | -10, 15 | 5, 30 | -10, 25 |
| ser_retime | d_cap_ff, ck_cap_ff | 2.50, 4.80 | 2.51, 4.79 | 2.51, 4.84 |
| sampler_aperture | aperture_ps (10 to 90 % of the cumulative weight) | 86.2 | 96.1 | 78.2 |
| sampler_aperture | sample_point_ps (after the clock crossing) | 58.4 | 66.2 | 51.4 |
| sampler_aperture | noise_mv (input-referred, rms) | 0.31 | 0.37 | 0.26 |

## ser2_mux and ser_retime

Both are dropped. The serializer bench runs the same six ser2_latch_mux cells and the ffe_retime in place, with the bench clocks through 50 Ω and a buffer, the cursor paths as load and words at both ends of the capture window. Its rows serial_setup_slack and serial_hold_slack take the worst slack of every storage node of those cells, and serial_order, pre_cursor_order and post_cursor_order check the taps that ffe_errors counts. The standalone benches drive the clock straight from an ideal pulse and load the outputs with a plain 5 or 8 fF, so a row on them would judge the latches under conditions the slice never presents.

## sampler_aperture

The aperture itself needs no row here. The model's sampler block run measures the 10 to 90 % aperture at each corner and filters every step response with it, so its effect reaches the timing_margin row. The timing budget of the architecture still carries 0.05 UI (25 ps) for the sampler aperture, against a 10 to 90 % width of 78 to 96 ps. Read as closure, that width would take 0.16 to 0.19 UI and leave the budget below 0.3 UI open. Because the aperture mostly delays the sampling instant and filters an eye whose edges are already slow, the closure is much smaller than the width. The model gives the real figure, and the budget line should quote it once the model runs.

The noise figure gets a row. The model's 1e-12 estimate assumes 1 mV rms of input-referred noise (model.noise_rms_mv), and nothing else compares that assumption with the sampler. The bench estimates the noise of the input pair from its transconductance and the measured aperture, 0.26 to 0.37 mV at the three corners and 0.25 to 0.40 mV at the crossed corners, so a limit of 1 mV holds the assumption with margin. The row fails when a change to the StrongARM makes it noisier than the model assumes.
