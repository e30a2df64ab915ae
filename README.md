# tailored-write-phy

tailored-write-phy is the write-direction DQ slice of a memory controller's DRAM interface on SKY130 at 1.8 V, carrying 2 Gb/s NRZ on one differential pair. All equalisation and margining sit on the controller side. A segmented source-series-terminated (SST) driver of 16 segments per side forms a three-tap FFE, the same segments regroup into data and offset sets for a transmitter-side margining offset, and a four-segment copy of the driver forwards a 1 GHz clock. The DRAM end holds a 100 Ω termination, a clock receiver and two half-rate StrongARM samplers with SR latches.

Every block of the lane's data and clock paths is on transistors (`cells/`, one leaf a file, with the levels `tx_slice`, `clk_fwd`, `dram_end` and `zq_cal` in `levels/`), beside the channel generator (`channel/`), the lane's measurements in C++ (`meas/`), the logic of the byte in SystemVerilog (`rtl/`, described in its own README) and a bit-by-bit C++ link model around the Verilated logic (`model/`, described in `doc/model.md`). The logic trims the duty of every cursor path from a detector read by the ZQ comparator, calibrates the driver by ZQ and trains the taps, the clock path's duty and the forwarded-clock phase on the model, and the transistor lane runs with the codes it found. cursor_path, the final mux with its ck1g split, duty trim and pre-driver, is drawn by `layout/cursor_path.py` (klayout.db), and every bench simulates its extracted netlist. The margining and short-mode benches run on transistors, and the logic goes through the kit's stock OpenROAD flow by one script (`flow/`), timed after routing at the slow and the fast Liberty. The datasheet, `doc/datasheet.md`, describes the IP and gives its results at every corner; `signoff/pending` lists what is still open.

```
 word bits d[7:0] @250M -> 8:4 (ck250) -> 4:2 (ck500) -> ffe_retime (ck1g) -> cursor_path x3 (pre, main, post)
                                                                               |
                                   16 x (seg_drv + sst_leg) per side  <--------+--> io_pad ==== long or short channel ==== io_pad -+- rx_term
                                                                                              (aggressor, DQ, aggressor, clock)  +- strongarm even/odd -> sr_latch
 ck1g, phase code -> cursor_path (1010) -> 4 x (seg_drv + 4-leg sst_leg) per side -> io_pad ==== clock pair ==== io_pad -> rx_term -> clk_rx -> clk, clkb
```

## Results

The datasheet gives every result with its run and its source. In short, on transistors with the extracted cursor_path and codes that the logic found on the model:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| long mode, errors / bits, eye height, eye width (runs L3/lane, equal to L/lane2_tt, _ss, _ff) | 0 / 308, 415.2 mV, 0.524 UI | 0 / 308, 445.5 mV, 0.529 UI | 0 / 306, 484.5 mV, 0.670 UI | 0, 120 mV, 0.5 UI at ss |
| long mode, energy (same runs) | 29.41 pJ/bit | 26.77 | 33.73 | 35 at tt |
| short mode, errors / bits, eye height at the pad (runs L/short_tt, _ss, _ff) | 0 / 130, 707.5 mV | 0 / 130, 672.5 mV | 0 / 130, 743.0 mV | 0, 200 mV |
| short mode, energy (same runs) | 18.24 pJ/bit | 16.21 | 20.47 | 20 at tt, stretch |
| margining offset, largest positive / negative (runs margin/*) | 218.1 / 218.1 mV | 223.0 / 223.1 mV | 209.7 / 209.7 mV | 120 mV, no reversal |
| byte on the model, lanes trained, timing margin on the statistical eye with duty spreads from the bench's own mismatch runs (clean-clone CI run of b91d824) | 8, 0.3582 UI | 8, 0.3161 UI | 8, 0.3100 UI | 8, 0.3 UI |

clk_rx is AC-coupled, so it runs at any input common mode and at every crossing of the specification's supply and temperature range (note "Clock receiver at the cold slow crossing"), and the lane trains and carries PRBS7 without error at ss, 1.71 V and -40 °C (note "Crossed corners"). Every open item stands in `signoff/pending` with its reason.

## Commands

| Command | What it does |
|---|---|
| `make test` | builds everything from source, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make all` | builds the channel netlists, the measurement and block-table tools, the Verilated model (`build/bin/wphy_model`), the logic bench and the logic's synthesis (`make rtl`: Verilator lint, then Yosys to sky130hd cells, printing cells, flops and area and failing on any latch, any combinational loop or more than 15,000 cells) |
| `make lane` | runs the lane at the typical corner: block runs, training on the model, the transistor lane and the comparison |
| `signoff sim signoff/wphy.toml model --corner tt` | the eight-lane byte on the model: block runs at the corner, ZQ and training by the logic, the timing margin at an estimated 1e-12 |
| `signoff sim signoff/wphy.toml lane --corner ss --at phase=7,10,13` | repeats the lane with the forwarded clock at other phase codes than the trained one |
| `signoff sim signoff/wphy.toml lane_short --corner tt` | the lane in short mode on the short channel (`bash benches/lane.sh --mode short`), codes trained in short mode on the model |
| `signoff sim signoff/wphy.toml margin --corner ss` | the transistor tx_slice in margin mode on the long channel, offset codes -4 to +4 from the logic's segment map |
| `bash benches/reset.sh FOLDER` | the Icarus reset test of the logic alone |
| `make flow`, `make flow-plot` | the logic's OpenROAD flow into build/flow (also bench `flow`), and the routed-block plot from its GDS |
| `make crossed` | every deck bench and the forwarded-clock bench at the four crossed corners, and the lane at ss, 1.71 V, -40 °C, outside CI (note "Crossed corners") |
| `python3 scripts/plot_training.py TRACE`, `python3 scripts/plot_bathtub.py BATHTUB` | the training-trace and bathtub plots from a model bench run's trace.txt and bathtub.txt |
| `python3 scripts/plot_margin.py --run ss=... --run ff=... --trace ...` | the margin-scan plot from margin bench runs and a model bench trace |

`.ci/run` installs what the build needs and runs `make test`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine, which judges what the project builds and builds nothing itself. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on rows listed in `signoff/pending`, each with its reason, and is not a sign-off.

## CPU budget and CI time

The architecture budgeted about 200 CPU minutes for CI, with the longest benches starting first. The transistor lane costs 4.0 to 6.3 CPU s a bit with other simulations sharing the cores, against the 2 budgeted (R9); the model takes about a microsecond a lane-bit in training, some three million times less.

CPU of the command benches at each corner, user and system time (schematic with the extracted cursor_path; runs named in the datasheet):

| bench | part | tt | ss | ff |
|---|---|---|---|---|
| lane | block runs, training and the transistor lane, 320 bits (clean-clone CI run of 8df04b2) | 1,869 s | 1,906 s | 2,227 s |
| lane_short | block runs and the transistor lane, 144 bits (same run) | 1,272 s | 1,240 s | 1,397 s |
| model | block runs, training and the statistical eye (same run) | 982 s | 923 s | 1,080 s |
| model | the same with the duty mismatch run (runs me_int/model_*) | 1,315 s | 1,245 s | 1,462 s |
| margin | legs run and the offset walk (runs margin/*) | 177 s | 131 s | 185 s |
| duty_det | detector and chopped comparator (run me/dutycfg) | 532 s | 515 s | 579 s |
| duty_loop | closed loop at tt only, two cases side by side (run h_d1/loop_final2_tt) | 2,360 s | | |
| zq | closed loop and the side's impedance (run me/zq_tt) | 20 s | | |

Block runs take 300 to 500 s for the edges run alone against the two minutes budgeted for each (pending item block_run_cpu), and lane_short takes about 65 CPU minutes for its three corners against 25 (pending item lane_short_cpu).

The logic's flow runs in CI as bench `flow`. Trial flow17, with the configuration then in `flow/`, took about 135 CPU minutes (user time of every stage, most in detailed routing and its two antenna repairs) against the 15 budgeted (pending item flow_cpu, note "CPU of the logic's flow"). Routed, it has no router or antenna violation, setup slack of +0.044 ns at ss and +1.268 ns at ff, and hold slack of +0.140 ns at ss and +0.072 ns at ff, with a 5 % derate early and late. `doc/plots/flow_layout.png` shows the routed block (met2 to met5). On the present logic, with the checker's newer count in halves, timing-driven global placement and the repair's last pass, trial flow26 (eight cores, as CI runs it) meets every flow row: setup slack +0.041 ns at ss and +1.225 ns at ff, hold slack +0.245 ns at ss and +0.046 ns at ff, no router or antenna violation (note "Flow of the logic with the FFE tie rule and the duty pair").

The clean-clone `.ci/run` of commit 2f00a6e (the checker's newer count in halves and timing-driven placement) took 43 minutes of wall time on this machine's 8 cores and exited 0. `signoff run signoff/wphy.toml` ended SIGNOFF OPEN with 97 of 99 spec items passed, the two others (serial_duty at 1.028 % at ss, duty_detector_offset_cold at +20.8 mV) under their pending rows, setup_slack_slow met at +0.0414 ns, timing_margin at 0.3582 / 0.3161 / 0.3100 UI, and the faults caught 3 of 3; `signoff run signoff/wphy_cursor.toml` ended SIGNOFF PASS. The flow bench gave exactly trial flow26's figures in 18.7 minutes of wall time and 59 CPU minutes. The clean-clone `.ci/run` of commit b91d824 (the centring's half code) took 106 minutes of wall time, with other runs sharing the machine. `signoff run signoff/wphy.toml` passed 96 of 100 items: the model bench met timing_margin at tt, ss and ff (0.3582, 0.3161, 0.3100 UI), which failed the run only because that commit's pending list still held the row ("remove the row", done since); the three others (setup_slack_slow at -1.058 ns, serial_duty at 1.028 % at ss, duty_detector_offset_cold at +20.8 mV) stand under their pending rows, and the faults were caught 3 of 3; `signoff run signoff/wphy_cursor.toml` ended SIGNOFF PASS. The clean-clone `.ci/run` of commit 4fc342b took 3,412 s of wall time on this machine's 8 cores (57 minutes) and 23,775 CPU seconds (396 CPU minutes, user and system). `signoff run signoff/wphy.toml` ended SIGNOFF OPEN with 95 of 99 rows passed, the four others (timing_margin, setup_slack_slow, serial_duty, duty_detector_offset_cold) under their pending rows, and the faults caught 3 of 3; `signoff run signoff/wphy_cursor.toml` ended SIGNOFF PASS. The bench figures equal those of the runs named in the datasheet (timing margin 0.2811 UI at ss as in run L3/model, detector offset +20.8 mV at the cold pass of ss). The clean-clone `.ci/run` of commit 37c7157 took 5,330 s of wall time on this machine's 8 cores (89 minutes) and 35,788 CPU seconds (596 CPU minutes, user and system). `signoff run signoff/wphy.toml` ended SIGNOFF OPEN with 87 of 90 rows passed, the three others (timing_margin at ss, setup_slack_slow, serial_duty) under their pending rows, and the faults caught 3 of 3; `signoff run signoff/wphy_cursor.toml` ended SIGNOFF PASS. The flow bench gave exactly trial flow20's figures. The clean-clone `.ci/run` of commit 8df04b2 took 5,224 s of wall time on this machine's 8 cores (87 minutes) and 34,987 CPU seconds (583 CPU minutes, user and system), against the 30 minutes that the specification aims at and the architecture's 200 CPU minutes. `signoff run signoff/wphy.toml` ended SIGNOFF OPEN with 88 of 90 rows passed, the two others under their pending rows, and the faults caught 3 of 3; `signoff run signoff/wphy_cursor.toml` ended SIGNOFF PASS. The flow bench took 42 minutes and 127 CPU minutes and gave exactly trial flow17's figures. The transistor lane took 1,144 to 1,371 CPU s in long mode and 588 to 609 s in short mode, a third less than before its deck options changed (note "CPU of the transistor lane"); the lanes' block runs (627 to 838 s a corner), the model bench (923 to 1,080 s) and the flow are the places to cut next.
