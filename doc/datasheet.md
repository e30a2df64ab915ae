# tailored-write-phy: write-direction DQ slice

tailored-write-phy is the write-direction DQ slice of a memory controller's DRAM interface on SKY130 at 1.8 V. One lane carries 2 Gb/s NRZ on one differential pair, and a byte is eight lanes and one forwarded 1 GHz clock, trained together by the byte's logic. All equalisation, margining and timing calibration sit on the controller side. The DRAM end of the slice (termination, clock receiver and samplers) is part of the IP so that a lane can be judged end to end.

The transmitter is a half-rate serialiser (8:4, 4:2, a retimer and three final 2:1 muxes for the pre, main and post cursors) driving 16 source-series-terminated segments a side. The same segments form a three-tap FFE in long mode, a data set and an offset set in margin mode, and a 100 Ω driver with post off in short mode. A four-segment copy of the driver forwards the clock. Every cursor path carries a 5-bit duty trim set by the logic from an RC duty detector read by the ZQ comparator. The logic calibrates the driver against an off-chip 200 Ω resistor, trims every duty, searches the FFE taps and centres the byte's one phase code.

```
 wphy_byte (8 lanes)        TX slice                                            DRAM end
 word[15:0] @125M -> gearbox -> d[7:0], ck250 -> 8:4 -> 4:2 -> ffe_retime -> cursor_path x3 -> 16 segments a side -> pad == channel == pad -> rx_term, strongarm x2 -> sr_latch
 ZQ FSM, duty FSM <- chopped strongarm <- replica legs, duty detectors           ck1g (phase code) -> cursor_path -> 4 clock segments -> pad == clock pair == pad -> rx_term -> clk_rx -> clk, clkb
```

## Pins

### Transmitter, one lane (tx_slice)

| Pin | Direction | Meaning |
|---|---|---|
| d7 to d0 | in | word bits at 250 MHz from the byte's gearbox, d0 first on the line |
| ck250, ck500, ck1g | in | serialiser clocks, rising edges aligned; ck250 is forwarded by the byte's logic |
| s0p2 to s15n0 | in | 3-bit select code of each data segment side (sKp for side P of segment K, sKn for side N): 0, 6, 7 park, 1 main, 2 pre, 3 post, 4 high, 5 low |
| pun5 to pun0, pd5 to pd0 | in | impedance trim of every leg, pull-up active low |
| dt4 to dt0 | in | duty trim of the lane's three cursor paths, code 16 centre |
| padp, padn | out | the lane's pads |
| vdd, vss | supply | 1.8 V ± 5 % |

### Forwarded clock (clk_fwd) and ZQ (zq_cal)

| Pin | Direction | Meaning |
|---|---|---|
| ck1g_ph | in | ck1g delayed by the phase code, 31.25 ps a step, modulo 32 |
| c0p2 to c3n0 | in | select code of each clock segment side |
| dt4 to dt0 | in | duty trim of the clock-pattern cursor path |
| pun5 to pun0, pd5 to pd0 | in | the same impedance trim as the lanes |
| padp, padn | out | clock pads |
| zq | analog | ZQ pad, to 200 Ω off chip to vdd |
| pd_on, pu_on, swap, strobe, duty_on | in | replica enables, chop, comparator clock, detector bus select |
| det_p, det_n | analog | duty detector bus, one path at a time |
| high | out | comparator decision, to the logic's zq_high |

### DRAM end (dram_end)

| Pin | Direction | Meaning |
|---|---|---|
| dqp, dqn, ckp, ckn | in | far-end pads of the lane and the clock pair |
| q_even, q_odd | out | decisions of the samplers on clk and clkb, held a full period by SR latches |
| clk, clkb | out | the clock receiver's outputs |

The logic's own ports are listed in `rtl/README.md`.

## Registers

The byte's registers are 16 bits at addresses 0x00 to 0x38 on clk_word. A write takes effect at the clk_word edge that sees `reg_we`, and a read returns on `reg_rdata` two edges after its address, because the address and the data are both registered. The main registers are below, and `rtl/README.md` gives every field.

| Address | Register | Use |
|---|---|---|
| 0x00 | CTRL | start, mode (0 long, 1 short, 2 margin, 3 calibrate), override, PRBS |
| 0x01 | STATUS | step, busy, done, fail code, loaded |
| 0x02 | TRIM | pu, pd from ZQ |
| 0x03 | PHASE | the byte's phase code |
| 0x04 | OFFSET | margining offset code, -4 to +4 |
| 0x05 | LANES | lanes taking part in training |
| 0x07 | DUTY | duty comparison settle, clock trim gain and passes, step skips |
| 0x08 to 0x0F | TAPS_n | pre and post of lane n |
| 0x10 to 0x17 | ERRORS_n | errors of lane n in its last point |
| 0x18 to 0x1F | SEED_n | PRBS7 seed of lane n |
| 0x20 to 0x25 | TIMEOUT_* , BITS_PER_POINT | time-outs in units of 256 cycles, bits a point |
| 0x26, 0x27 | CLOCK_SKEW, DUTY_PATH | last clock pass, last duty search |
| 0x28 to 0x2F | LATENCY_n | loop delay of lane n |
| 0x30 to 0x38 | TRIM_MAIN_n, TRIM_CLOCK | duty trims |

## Modes

| Mode | Segments a side | Swing at a matched pad |
|---|---|---|
| long | pre 0 to 3, post 0 to 7, the rest main | ±0.9 V peak |
| margin | data set of 12 (pre 0 to 2, post 0 to 5), offset set of 4, code -4 to +4 | about 56 mV a code at the TX pad |
| short | pre 0 to 3 and main on 8 segments, 8 parked, post off | ±0.6 V peak, 100 Ω source |
| calibrate | every segment parked, replica legs on the ZQ pad | none |

In margin mode an active offset segment is held high on one side and low on the other, and unused offset segments are held in pairs, one both high and one both low. At the odd codes the unpaired segment sends main, so the impedance and the common mode stay put and the data set is 13 segments instead of 12. Every segment is parked after reset, during calibration and after a failed training.

## Training

A start in long mode runs these steps in order, each with its own time-out and fail code:

1. Duty trims. Every lane sends the clock pattern with its segments parked, and the duty FSM walks each lane's main trim and then the clock path's trim from code 16 until its detector reads half, chopping the comparator. When the walk ends between two neighbouring codes, the FSM alternates the trim between them and keeps the nearer one.
2. ZQ pull-down, then pull-up, each a chopped 6-bit successive approximation against 200 Ω, keeping the mean code.
3. FFE search in margin mode: every (pre, post) of the data set, each over the 32 phase codes and the 9 offset codes, scored by its error-free points, with the higher total error count breaking ties.
4. The winner mapped to 16 segments and compared in long mode with its two nearest post settings.
5. Clock trim: the even and odd samplers' error-free phase ranges are found apart, and the clock path's trim moves until their centres agree.
6. Phase scan and centring: the byte's code is the centre of the overlap of all lanes' error-free ranges, modulo 32. When the overlap holds an even number of codes, its centre falls between two, and the byte takes the later one with the clock trim moved 4 steps towards code 16, which through the AC-coupled clk_rx brings both sampler clocks about half a code earlier. A last point runs at the trained codes.

Short mode runs the duty trims, ZQ, the clock trim and steps 6 with pre 0 and post off. Margin and calibrate modes run the duty trims and ZQ. At 125 MHz a long-mode training takes 531,229 clk_word cycles, 4.25 ms (logic bench run h_d1/logic_final2, case trained_byte), and a short-mode one about 208 µs (computed from the same steps). The FFE search dominates, at 63 latency candidates and S + W + 73 cycles a point.

## Results

Figures below come from `signoff sim signoff/wphy.toml BENCH --corner C` runs and the clean-clone CI runs of commits af14a9d and 8df04b2, on this machine, with the run named beside each table. "Schematic" means transistor cells from `cells/` with the one drawn block, cursor_path, always simulated from its extracted netlist (capacitance only); "model" means the C++ link model on block runs of those same transistors at the corner. No figure comes from silicon. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high poly and capacitors) and ff (1.89 V, -40 °C, low). The margining and detector runs named below were made on the cursor_path before its rise bank was widened for the clock path at ff (note "Clock path out of trim range at ff"); the CI run repeats them on the present cell.

### Long mode, one lane on transistors

PRBS7 at 2 Gb/s through the long channel (10.4 dB at 1 GHz) with both neighbouring aggressors switching, codes trained by the logic on the model (runs L3/lane at tt, ss and ff, with the low-threshold detector switches, equal in every lane figure to runs L/lane2_tt, _ss and _ff before them, schematic with extracted cursor_path):

| Corner | Phase, main and clock trims | Errors / bits | Eye height | Eye width | Energy | Model against transistors, height and width | Clock time interval error, transistors and model |
|---|---|---|---|---|---|---|---|
| tt | 17, 18, 19 | 0 / 308 | 415.2 mV | 0.524 UI | 29.41 pJ/bit | 0.8 %, 9.5 % | 56.1, 54.2 ps |
| ss | 14, 17, 19 | 0 / 308 | 445.5 mV | 0.529 UI | 26.77 pJ/bit | 4.0 %, 12.8 % | 76.9, 76.5 ps |
| ff | 19, 19, 21 | 0 / 306 | 484.5 mV | 0.670 UI | 33.73 pJ/bit | 0.5 %, 0.8 % | 36.5, 35.3 ps |

At ss, 1.71 V and -40 °C the same transistor lane with the ss run's trained taps, phase and trims and the ZQ codes of the crossing (pu 35, pd 27) carried 0 errors in 308 bits, with a 359.9 mV and 0.409 UI eye and 25.60 pJ/bit (run L/cold_lane, the deck of L/lane_ss at -40 °C). The lane bench itself does not yet train at that crossing (an open item in `signoff/pending`).

Limits: no errors, 120 mV and 0.5 UI at the sampler inputs (the width at ss), 35 pJ/bit at tt, 20 % between model and transistors.

### Short mode, one lane on transistors

Post off, 8 data and 2 clock segments parked, the short channel (3.3 dB at 1 GHz), codes trained by the logic on the model in short mode (runs L/short_tt, L/short_ss and L/short_ff; the tt run's edges block run began its pattern at bit 2, the others at bit 10):

| Corner | Phase, main and clock trims | Errors / bits | Eye height at the pad | Eye width | Energy |
|---|---|---|---|---|---|
| tt | 17, 18, 19 | 0 / 130 | 707.5 mV | 0.771 UI | 18.24 pJ/bit |
| ss | 15, 17, 17 | 0 / 130 | 672.5 mV | 0.704 UI | 16.21 pJ/bit |
| ff | 19, 19, 19 | 0 / 130 | 743.0 mV | 0.826 UI | 20.47 pJ/bit |

Limits: no errors and 200 mV at every corner; 20 pJ/bit at tt is a stretch goal, met. The model's eye width in short mode is within 14 % of the transistors' at every corner (13.8 % at ss).

### The byte on the model

Eight lanes and the clock pair on the nine-pair ladder, trained by the logic. The eye at an estimated 1e-12 is a statistical eye with independent bits on every lane (note "Statistical eye of the model"), with 2 ps rms of random jitter, 1 mV rms of noise, sampler offsets with the worst lane at 20 mV, TX duty mismatch with the worst lane and the clock path at 3 sigma, and RX duty errors of the larger of 1 % and clk_rx's mean ±3 sigma, alternating by lane. Both spreads come from the bench's own ten mismatch samples at the corner (note "Duty spreads of the model from its own mismatch runs"). Training breaks FFE ties towards the higher total error count (note "FFE ties on the statistical eye"), the duty search keeps the nearer of two neighbouring codes, and the centring takes the half code of an even overlap from the clock trim (note "Timing margin and the centring's half code"). clk_rx is AC-coupled and slices the clock about its own mean, so the model takes the clock's crossings about the pattern's mean too: a step of the clock trim moves both sampler clocks, by 0.39 and 0.61 of its duty step, and their spacing by only 0.20 to 0.22 of it (clock_crossing_gain). Clean-clone CI run of b91d824, model on block runs of the schematic with extracted cursor_path:

| Corner | TX duty sigma | RX duty sigma, mean | RX error | Lanes trained | Main trims | Clock trim | Phase | Timing margin |
|---|---|---|---|---|---|---|---|---|
| tt | 0.947 % | 0.147 %, -0.143 % | ±1.00 % | 8 | 15 to 19 | 18 | 17 | 0.3582 UI |
| ss | 1.669 % | 0.192 %, -0.105 % | ±1.00 % | 8 | 12 to 17 | 16 | 15 | 0.3161 UI |
| ff | 0.618 % | 0.141 %, -0.303 % | ±1.00 % | 8 | 16 to 20 | 26 | 19 | 0.3100 UI |

Limit: 0.3 UI and all eight lanes at every corner, met. The worst eye is lane 4's odd one at tt and ss and lane 3's odd one at ff. At every corner the lanes' overlap of error-free codes was ten codes long, so the byte took the later middle code with the clock trim 4 steps nearer 16 (3 at ss, where it stopped at 16). The RX error's sign alternates by lane, which helps a lane whose own skew has the other sign, so a larger error can give a larger margin (an open item in `signoff/pending`), and the clock step's reach through the AC-coupled receiver is short: at ff it ends at trim 30, its limit, before the centring moves it to 26 (an open item too).

### Margining

Offset at the DRAM pad for codes -4 to +4 in margin mode, transistor tx_slice on the long channel (runs margin/tt, margin/ss, margin/ff):

| Corner | Largest positive | Largest negative | Step at the DRAM pad | Reversals |
|---|---|---|---|---|
| tt | 218.1 mV | 218.1 mV | 53.8 to 55.0 mV | 0 |
| ss | 223.0 mV | 223.1 mV | 54.0 to 57.2 mV | 0 |
| ff | 209.7 mV | 209.7 mV | 52.2 to 52.7 mV | 0 |

Limits: 120 mV each way and no reversal. At the odd codes the common mode stays within 0.43 mV of code 0.

### Calibration and duty correction

| Figure | tt | ss | ff | Source and run |
|---|---|---|---|---|
| pull-up, pull-down after ZQ | 49.3, 50.6 Ω | 48.6, 48.3 Ω | 50.5, 50.8 Ω | schematic, zq bench (me/zq_tt at tt, the clean-clone run of 8751555 at ss and ff) |
| duty detector gain | 36.9 mV/% | 35.3 mV/% | 38.6 mV/% | extracted cursor_path, duty_det bench with the segments parked and the legs at the reset codes (run L3/model) |
| duty detector offset | -0.62 mV | -8.42 mV | +4.74 mV | same |
| duty detector at ss, 1.71 V, -40 °C: gain, offset, settling | | 35.7 mV/%, +20.8 mV (missed), 19.5 ns | | same run, the bench's cold pass at ss |
| chopped comparator threshold, 9 to 12 mV offset applied | 0 mV | -1 mV | +1 mV | same |
| closed duty loop on transistors: code, residual | 17, -0.31 %, and 17, +0.18 % from -0.77 % on code 16 | | | extracted cursor_path, duty_loop bench at tt only (h_d1/loop_final2_tt) |

Limits: 45 to 55 Ω after ZQ; the detector and loop rows are the project's own (gain 30 mV/% or more, offset within ±10 mV, residual within ±0.5 %). The offset is taken against out's own duty. At ss, 1.71 V and -40 °C out and outb of the cursor path differ in duty by 0.9 %, and against the mean of the two, which is what the detector averages, its offset is +1.1 mV (note "Duty detector at the cold slow crossing").

The ZQ codes hold 45 to 55 Ω only near the temperature and supply at which the loop found them. Codes found at one end of the temperature range and held at the other were seen to leave that range, so ZQ must be run again, by a new training, after the temperature or the supply has moved.

### Drawn block

cursor_path is 34.23 × 24.12 µm (828.19 µm²). It has no DRC error in the kit's KLayout deck or in Magic's full rules, LVS matches its schematic, and its clock-pattern duty at code 16 is within the ±1 % of its row at tt, ss and ff on the extracted netlist (`signoff run signoff/wphy_cursor.toml`, SIGNOFF PASS, run me/cur9). Its duty trim spans +9.9 / -12.4 % at tt, +11.6 / -13.6 % at ss and +7.9 / -12.1 % at ff about code 16 (duty block runs of me/m9_*).

### Logic

wphy_byte synthesises with Yosys to 14,856 sky130hd cells, 3,322 flops and 0.154 mm² with no latch (`make rtl`, which fails above 15,000 cells). The logic bench runs 26 cases around the model with no failure, and no output is unknown after reset in Icarus (run F/logic1). The byte goes through the kit's stock OpenROAD flow in CI (bench `flow`) with the slow and fast Liberty, a 5 % derate early and late, and the gearbox window of d against the forwarded ck250 (0.2 to 1.8 ns after its rise) timed with each corner alone.

| Figure | ss_100C_1v60 | ff_n40C_1v95 | Limit |
|---|---|---|---|
| setup slack | +0.041 ns | +1.225 ns | 0 or more |
| hold slack | +0.245 ns | +0.046 ns | 0 or more |
| router violations | 0 | | 0 |
| antenna violations | 0 | | 0 |

The figures are from the routed block of trial flow26, the configuration in `flow/` on eight cores as CI runs it, on the present logic (parasitics extracted by the flow); the flow bench of the clean-clone CI run of 2f00a6e gave the same figures. The worst setup path at ss is the gearbox window's ck250 copy flop (+0.041 ns), and the worst clk_word path +0.245 ns; the gearbox window holds by +0.177 ns at its late end at ss and +0.045 ns at its early end at ff. Nine of the placer's timing buffers drive 21 to 30 pins against the SDC's fanout limit of 20; no net is over its slew or capacitance limit. The setup slack at ss was -1.058 ns in lane 3's checker before its mismatch count was split in halves and global placement made timing-driven (note "Flow of the logic with the FFE tie rule and the duty pair").

## Plots

| Plot | What | Script |
|---|---|---|
| `doc/plots/channel_loss.png` | loss and far-end crosstalk of the channels | `scripts/plot_channel.py` |
| `doc/plots/lane_eye_tt.png` | the transistor lane's eye at tt | `scripts/plot_eye.py` |
| `doc/plots/model_training_tt.png` | error-free points of each tap setting and the byte's phase overlap | `scripts/plot_training.py` |
| `doc/plots/model_bathtub_tt.png` | bathtubs of every sampler | `scripts/plot_bathtub.py` |
| `doc/plots/margin_scan.png` | offset against code at ss and ff, and the model's voltage-time error map | `scripts/plot_margin.py` |
| `doc/plots/cursor_path_layout.png` | the drawn cursor_path | `layout/render.py` |
| `doc/plots/flow_layout.png` | the routed logic, met2 to met5 (trial flow17) | `flow/render.py` (`make flow-plot`) |

The training, bathtub and eye plots were made before the duty trims and the drawn cursor_path.

## Out of reach and open

No row of the specification is left out of reach. Every open item, with its reason, is listed in `signoff/pending`, which CI prints.
