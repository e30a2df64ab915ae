# tailored-write-phy

tailored-write-phy is the write-direction DQ slice of a memory controller's DRAM interface on SKY130 at 1.8 V, carrying 2 Gb/s NRZ on one differential pair. All equalisation and margining sit on the controller side. A segmented source-series-terminated (SST) driver of 16 segments per side forms a three-tap FFE, the same segments regroup into data and offset sets for a transmitter-side margining offset, and a four-segment copy of the driver forwards a 1 GHz clock. The DRAM end holds a 100 Ω termination, a clock receiver and two half-rate StrongARM samplers with SR latches.

Every block of the lane's data and clock paths is on transistors (`cells/`, one leaf a file, with the levels `tx_slice`, `clk_fwd`, `dram_end` and `zq_cal` in `levels/`), beside the channel generator (`channel/`), the lane's measurements in C++ (`meas/`), the logic of the byte in SystemVerilog (`rtl/`, described in its own README) and a bit-by-bit C++ link model around the Verilated logic (`model/`, described in `doc/model.md`). The logic calibrates the driver by ZQ and trains the taps and the forwarded-clock phase on the model, and the transistor lane runs with the codes it found. The duty-cycle corrector, the drawn cursor_path, the logic's OpenROAD flow, the margining and short-mode benches and the datasheet are not built yet; `signoff/pending` lists them.

```
 word bits d[7:0] @250M -> 8:4 (ck250) -> 4:2 (ck500) -> ffe_retime (ck1g) -> cursor_path x3 (pre, main, post)
                                                                               |
                                   16 x (seg_drv + sst_leg) per side  <--------+--> io_pad ==== long or short channel ==== io_pad -+- rx_term
                                                                                              (aggressor, DQ, aggressor, clock)  +- strongarm even/odd -> sr_latch
 ck1g, phase code -> cursor_path (1010) -> 4 x (seg_drv + 4-leg sst_leg) per side -> io_pad ==== clock pair ==== io_pad -> rx_term -> clk_rx -> clk, clkb
```

## Results

Every figure here comes from the schematic, from one run of `signoff run signoff/wphy.toml` on this machine on 2026-12-20 (the sign-off as CI runs it, which ended SIGNOFF OPEN). No block is drawn yet, so no figure comes from a layout, and the link model is not built, so none comes from the model.

### The lane

The whole slice on transistors at each corner: PRBS7 at 2 Gb/s through the long channel, both aggressors switching on the DQ's edges, bits compared with those sent over both samplers, eye at the sampler inputs, energy from the slice's supply currents (`benches/lane.sh`).

| corner | codes set by hand: pu, pd, pre, post, phase | errors / bits | eye height | eye width | energy | CPU |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 20, 21, 0, 4, 14 | 0 / 306 | 457.3 mV | 0.570 UI | 29.92 pJ/bit | 1.84 s/bit |
| ss, 1.71 V, 105 °C | 36, 45, 0, 4, 10 | 0 / 308 | 516.3 mV | 0.590 UI | 26.71 pJ/bit | 1.71 s/bit |
| ff, 1.89 V, -40 °C | 7, 5, 0, 4, 16 | 0 / 306 | 444.2 mV | 0.604 UI | 33.21 pJ/bit | 1.79 s/bit |

The trim codes are those nearest 800 Ω a leg in the leg_sweep bench, the taps come from the long channel's pulse response, and each phase code is the middle of the error-free codes of a phase scan at that corner (note "Lane bring-up"). `benches/lane.sh` states each with its reason; the logic will train them.

The lane runs segments that share a select code as one segment of N legs, to keep its CPU time in budget. The bench `levels` drives the levels `tx_slice` and `clk_fwd`, segment by segment, beside those folded groups at every corner, so that the levels stay checked although the lane no longer instantiates them.

### Rows of the specification

| Row | What | Limit | Figure (where) | Status, bench |
|---|---|---|---|---|
| prbs_typical | PRBS7 bit errors at 2 Gb/s, transistors, typical corner | ≤ 0  | 0 (tt) | met, `lane` |
| prbs_every_corner | PRBS7 bit errors at 2 Gb/s with both aggressors switching, transistors | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `lane` |
| bits_compared | bits compared with those sent, over both samplers | ≥ 254  | 306 (tt); 308 (ss); 306 (ff) | met, `lane` |
| eye_height_slow | differential eye height at the sampler inputs | ≥ 120 mV | 516.3 (ss) | met on the schematic, `lane`; the specification states it on the extracted layout, which waits for the drawn cursor_path (pending item cursor_path_layout) |
| eye_width_slow | eye width at the sampler inputs | ≥ 0.5 UI | 0.59 (ss) | met (stretch), `lane` |
| energy_long | energy per bit in long mode, whole slice including the clock path | ≤ 35 pJ/bit | 29.92 (tt) | met, `lane` |
| model_eye_height | model against transistors, eye height at the sampler inputs | ≤ 20 % | — | not built: in signoff/pending |
| model_eye_width | model against transistors, eye width at the sampler inputs | ≤ 20 % | — | not built: in signoff/pending |
| short_eye_height | short-mode differential eye height at the receiver pad | ≥ 200 mV | — | not built: in signoff/pending |
| short_prbs | PRBS7 bit errors in short mode on the short channel | ≤ 0  | — | not built: in signoff/pending |
| energy_short | energy per bit in short mode, whole slice including the clock path | ≤ 20 pJ/bit | — | not built: in signoff/pending |
| pullup_impedance | pull-up impedance per side after calibration | ≥ 45, ≤ 55 ohm | — | not built: in signoff/pending |
| pulldown_impedance | pull-down impedance per side after calibration | ≥ 45, ≤ 55 ohm | — | not built: in signoff/pending |
| pullup_impedance_mismatch | pull-up impedance after calibration, mismatch samples | ≥ 45, ≤ 55 ohm | — | not built: in signoff/pending |
| pulldown_impedance_mismatch | pull-down impedance after calibration, mismatch samples | ≥ 45, ≤ 55 ohm | — | not built: in signoff/pending |
| offset_positive | largest positive differential offset at the receiver pad | ≥ 120 mV | — | not built: in signoff/pending |
| offset_negative | largest negative differential offset at the receiver pad, as a magnitude | ≥ 120 mV | — | not built: in signoff/pending |
| offset_monotonic | steps of the offset code that move the receiver pad the wrong way | ≤ 0  | — | not built: in signoff/pending |
| sampler_offset | StrongARM sampler input offset, mean +- 3 sigma | ≥ -20, ≤ 20 mV | -10.16 (tt, 3sigma of 20 samples); 10.61 (tt, 3sigma of 20 samples) | met, `sampler` |
| pad_capacitance | pad and ESD capacitance at each end | ≥ 200 fF | 255.4 (tt); 294.0 (ss); 216.6 (ff) | met, `pad` |
| long_channel_loss | long channel differential loss at 1 GHz | ≥ 10 dB | 10.43 (tt) | met, `channel` |
| short_channel_loss | short channel differential loss at 1 GHz | ≥ 3 dB | 3.288 (tt) | met, `channel` |
| far_end_crosstalk | long channel far-end crosstalk per neighbour at 1 GHz | ≥ -26 dB | -25.45 (tt) | met, `channel` |
| channel_pulse | transient pulse response against the inverse transform of the AC response | ≤ 5 % | 0.526 (tt) | met, `channel` |
| timing_margin | worst of eight trained lanes, eye width at an estimated 1e-12 | ≥ 0.3 UI | — | not built: in signoff/pending |
| lanes_trained | lanes that finished training | ≥ 8  | — | not built: in signoff/pending |
| assumed_jitter | random jitter that the estimate assumes, rms | ≥ 1 ps | — | not built: in signoff/pending |
| assumed_offset | sampler offset of the worst lane that the estimate assumes, at least the sampler row's 3 sigma limit | ≥ 20 mV | — | not built: in signoff/pending |
| assumed_noise | input-referred noise that the estimate assumes, rms |  mV | — | not built: in signoff/pending |
| logic_failures | failed checks of the self-checking bench around the model | ≤ 0  | — | not built: in signoff/pending |
| logic_cases | cases run by the self-checking bench | ≥ 3  | — | not built: in signoff/pending |
| reset_unknowns | outputs unknown after reset, in Icarus | ≤ 0  | — | not built: in signoff/pending |
| route_violations | router violations after detailed routing | ≤ 0  | — | not built: in signoff/pending |
| antenna_violations | antenna violations after routing | ≤ 0  | — | not built: in signoff/pending |
| setup_slack_slow | worst setup slack at the slow corner | ≥ 0 ns | — | not built: in signoff/pending |
| hold_slack_slow | worst hold slack at the slow corner | ≥ 0 ns | — | not built: in signoff/pending |
| setup_slack_fast | worst setup slack at the fast corner | ≥ 0 ns | — | not built: in signoff/pending |
| hold_slack_fast | worst hold slack at the fast corner | ≥ 0 ns | — | not built: in signoff/pending |
| timing_derate | on-chip variation derate applied, early and late | ≥ 5 % | — | not built: in signoff/pending |

### Rows of the project's own configuration

| Row | What | Limit | Figure (where) | Status, bench |
|---|---|---|---|---|
| level_data_match | mean differential pad difference, tx_slice against the lane's folded groups, all four select codes | ≤ 20 mV | 3.666 (tt); 4.176 (ss); 2.657 (ff) | met, `levels` |
| level_clock_match | mean differential pad difference, clk_fwd against the lane's folded clock segment, one segment parked | ≤ 20 mV | 0.656 (tt); 0.685 (ss); 0.521 (ff) | met, `levels` |
| level_data_swing | differential swing of tx_slice into 50 ohm a pad, so that two dead forms cannot agree | ≥ 1000 mV | 1803.3 (tt); 1568.9 (ss); 2065.0 (ff) | met, `levels` |
| level_clock_swing | differential swing of clk_fwd into 50 ohm a pad, so that two dead forms cannot agree | ≥ 1000 mV | 1533.2 (tt); 1314.0 (ss); 1783.6 (ff) | met, `levels` |
| serial_order | main cursor carries d0 to d7 of each word in order | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `serializer` |
| pre_cursor_order | pre cursor one UI ahead of main | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `serializer` |
| post_cursor_order | post cursor one UI behind main | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `serializer` |
| serial_setup_slack | worst latch setup slack along the chain, with words at both ends of the 0.2 to 1.6 ns window | ≥ 0.1 ns | 0.285 (tt); 0.209 (ss); 0.338 (ff) | met, `serializer` |
| serial_hold_slack | worst latch hold slack along the chain | ≥ 0.05 ns | 0.101 (tt); 0.132 (ss); 0.0775 (ff) | met, `serializer` |
| serial_duty | half-rate duty error of the cursor and clock-pattern outputs, magnitude | ≤ 1 % | 0.209 (tt); 0.221 (ss); 0.0375 (ff) | met, `serializer` |
| cursor_duty_mismatch | duty error of the clock-pattern cursor path under mismatch, against the +-1 % of the timing budget | ≥ -1, ≤ 1 % | -4.140 (tt, 3sigma of 10 samples); 3.786 (tt, 3sigma of 10 samples) | missed, in signoff/pending, `cursor` |
| trim_headroom_pu_low | steps from code 0 to the pull-up code for 800 ohm | ≥ 2  | 20 (tt); 36 (ss); 7 (ff) | met, `leg_sweep` |
| trim_headroom_pu_high | steps from code 63 to the pull-up code for 800 ohm | ≥ 2  | 43 (tt); 27 (ss); 56 (ff) | met, `leg_sweep` |
| trim_headroom_pd_low | steps from code 0 to the pull-down code for 800 ohm | ≥ 2  | 21 (tt); 45 (ss); 5 (ff) | met, `leg_sweep` |
| trim_headroom_pd_high | steps from code 63 to the pull-down code for 800 ohm | ≥ 2  | 42 (tt); 18 (ss); 58 (ff) | met, `leg_sweep` |
| trim_step_pu | largest pull-up trim step | ≤ 2 % | 1.891 (tt); 1.892 (ss); 1.874 (ff) | met, `leg_sweep` |
| trim_step_pd | largest pull-down trim step | ≤ 2 % | 1.824 (tt); 1.781 (ss); 1.896 (ff) | met, `leg_sweep` |
| trim_monotonic_pu | smallest pull-up trim step, positive when the code is monotonic | ≥ 0 % | 0.548 (tt); 0.55 (ss); 0.484 (ff) | met, `leg_sweep` |
| trim_monotonic_pd | smallest pull-down trim step, positive when the code is monotonic | ≥ 0 % | 0.448 (tt); 0.228 (ss); 0.673 (ff) | met, `leg_sweep` |
| segment_function | select codes that give the wrong pad level | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `segment` |
| segment_park | park codes that leave a switch on | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `segment` |
| segment_make_up | pull-down off before pull-up on | ≥ 0 ps | 7.621 (tt); 11.98 (ss); 3.730 (ff) | met, `segment` |
| segment_make_down | pull-up off before pull-down on | ≥ 0 ps | 14.64 (tt); 38.23 (ss); 3.695 (ff) | met, `segment` |
| clock_segment_function | select codes that give the wrong pad level, four-leg clock segment | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `segment_clock` |
| clock_segment_park | park codes that leave a switch on, four-leg clock segment | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `segment_clock` |
| clock_segment_make_up | pull-down off before pull-up on, four-leg clock segment | ≥ 0 ps | 7.565 (tt); 12.02 (ss); 3.834 (ff) | met, `segment_clock` |
| clock_segment_make_down | pull-up off before pull-down on, four-leg clock segment | ≥ 0 ps | 14.73 (tt); 38.19 (ss); 3.823 (ff) | met, `segment_clock` |
| sampler_decision | wrong decisions at +-10 mV after +-200 mV, at both input common modes | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `sampler_decision` |
| clock_duty | clock receiver duty error at 0.3 V and 1 V amplitude | ≥ -1, ≤ 1 % | -0.138 (tt); 0.108 (ss); -0.291 (ff) | met, `clk_rx` |
| clock_duty_mismatch | clock receiver duty error under mismatch, against the +-1 % of the timing budget | ≥ -1, ≤ 1 % | -1.109 (tt, 3sigma of 20 samples); 1.179 (tt, 3sigma of 20 samples) | missed, in signoff/pending, `clk_rx_mismatch` |
| termination_p | untrimmed termination, P half, kit poly with heads | ≥ 40, ≤ 60 ohm | 49.98 (tt); 58.48 (ss); 42.15 (ff) | met, `rx_term` |
| termination_n | untrimmed termination, N half, kit poly with heads | ≥ 40, ≤ 60 ohm | 49.98 (tt); 58.48 (ss); 42.15 (ff) | met, `rx_term` |
| termination_cm_corner | centre-tap corner, under the longest PRBS7 run at 2 Gb/s | ≤ 143 MHz | 97.33 (tt); 74.14 (ss); 130.5 (ff) | met, `rx_term` |
| vref_ratio | divider ratio error against vdd/2 | ≥ -0.2, ≤ 0.2 % | -1.05e-11 (tt); 8.88e-13 (ss); -2.07e-11 (ff) | met, `passives` |
| vref_ratio_mismatch | divider ratio error, mean +- 3 sigma of mismatch | ≥ -0.2, ≤ 0.2 % | -0.0949 (tt, 3sigma of 20 samples); 0.115 (tt, 3sigma of 20 samples) | met, `passives` |
| vref_current | divider current | ≤ 50 uA | 30.05 (tt); 24.01 (ss); 38.02 (ff) | met, `passives` |
| chop_on_resistance | worst transmission-gate path at vdd/2 | ≤ 10000 ohm | 4373.7 (tt); 6783.4 (ss); 2216.7 (ff) | met, `passives` |
| chop_settling | comparator inputs within 1 mV after a swap, 40 fF each | ≤ 3 ns | 1.387 (tt); 1.863 (ss); 0.774 (ff) | met, `passives` |
| chop_routing | outputs more than 1 mV from their sources, straight and crossed | ≤ 0  | 0 (tt); 0 (ss); 0 (ff) | met, `passives` |
| chop_kick | disturbance of ref at a swap, under a ninth of a ZQ step | ≤ 1 mV | 0.61 (tt); 0.541 (ss); 0.702 (ff) | met, `passives` |

The four level rows come from `signoff sim signoff/wphy.toml levels`, run after the sign-off run above when the bench was added; CI runs it with the rest.

Every row, cell and fault that is not built or not met stands in `signoff/pending` with its reason, and CI prints that list after the sign-off.

Plots: `doc/plots/channel_loss.png` (loss and far-end crosstalk of both channels, made by `scripts/plot_channel.py` from the channel bench) and `doc/plots/lane_eye_tt.png` (the lane's eye at the sampler inputs at tt, made by `scripts/plot_eye.py` from the `lane.txt` of the run above).

## Commands

| Command | What it does |
|---|---|
| `make test` | builds everything from source, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make all` | builds the channel netlists, the measurement and block-table tools, the Verilated model (`build/bin/wphy_model`), the logic bench and the logic's synthesis (`make rtl`: Verilator lint, then Yosys to sky130hd cells, failing on any latch or combinational loop) |
| `make lane` | runs the lane at the typical corner: block runs, training on the model, the transistor lane and the comparison |
| `signoff sim signoff/wphy.toml model --corner tt` | the eight-lane byte on the model: block runs at the corner, ZQ and training by the logic, the timing margin at an estimated 1e-12 |
| `signoff sim signoff/wphy.toml lane --corner ss --at phase=7,10,13` | repeats the lane with the forwarded clock at other phase codes than the trained one |
| `bash benches/reset.sh FOLDER` | the Icarus reset test of the logic alone |
| `make crossed` | every deck bench at the four crossed corners, outside CI (note "Crossed corners") |
| `python3 scripts/plot_training.py TRACE`, `python3 scripts/plot_bathtub.py BATHTUB` | the training-trace and bathtub plots from a model bench run's trace.txt and bathtub.txt |

`.ci/run` installs what the build needs and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, which judges what the project builds and builds nothing itself. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in `signoff/pending`, each with its reason, and is not a sign-off.

## CPU budget and CI time

The architecture budgeted the transistor lane at 2 CPU seconds a bit (R9) and asked for the figure to be measured on the first lane. ngspice user and system time over the 320 bits sent, at tt, schematic:

| lane | MOS | kit resistors | CPU | run |
|---|---|---|---|---|
| first lane: segments one by one, 5 ps maximum step | 2,958 | 336 | 5.38 s/bit | `lane --corner tt`, code 17, eight runs sharing the machine |
| segments folded by select code, 10 ps maximum step (the bench as committed) | 1,088 | 64 | 1.95 s/bit | `signoff sim signoff/wphy.toml lane --corner tt`, alone on the machine |

In the sign-off run above the lane took 1.84, 1.71 and 1.79 s a bit at tt, ss and ff. The MOS count includes 160 MOS of the bench's kit buffers; the slice itself holds 928 in the folded lane. The note "Lane bring-up" says where the time goes and what was cut: the kit's BSIM4 devices cost 3 to 9 µs each a Newton iteration and the lane takes 1,100 to 1,400 iterations a nanosecond, while the channel costs under 0.1 s a bit. Folding runs segments on one select code as one segment of N legs; no circuit changed.

Redone from these figures: a lane run of 336 bits (40 words and 8 ns of warm-up) costs about 11 CPU minutes at one corner, 33 for the three corners, which run side by side. The block benches, with their mismatch runs of 10 and 20 samples, take most of the rest. `signoff run signoff/wphy.toml` took 596 s of wall time on this machine's 8 cores before the levels bench was added, which takes about 85 CPU seconds a corner; the build and unit tests that `.ci/run` adds take about a minute, so CI stays inside the 30 minutes that the specification aims at. The model, the logic and its flow, the short-mode lane, the zq and margin benches and the faults are not built yet and will add to this; the architecture's estimate of 2 minutes for the model's block runs and 1 minute for nine-pair training stands until they exist.
