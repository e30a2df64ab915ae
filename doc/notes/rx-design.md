# DRAM-end receiver

The receiving end of the slice is built from three leaf cells. The clock receiver `clk_rx` turns the forwarded 1 GHz pair into two complementary CMOS clocks, `clk` and `clkb`. Two `strongarm` samplers sit on the data pair, the even one clocked by `clk` and the odd one by `clkb`, and each drives its own `sr_latch`, which holds the decision for a full clock period. The same `strongarm` is used as the ZQ comparator.

| Cell | Ports | Devices |
|---|---|---|
| strongarm | inp inn clk outp outn vdd vss | 11 MOS, 5 wire loads |
| sr_latch | s_n r_n q qb vdd vss | 8 MOS, 4 wire loads |
| clk_rx | inp inn clk clkb vdd vss | 28 MOS, 2 MIM capacitors, 2 xhigh-poly resistors, 14 wire loads |

The samplers and latches use nfet_01v8 and pfet_01v8 only. clk_rx uses low-threshold devices in its amplifiers and converters, because a regular-Vt inverter biased at its trip point has no gain left at 1 GHz at ss, 1.71 V and -40 °C.

## Sampler

The sampler is a plain StrongARM latch. Its outputs and the drains of the input pair are precharged high while `clk` is low. After the rising edge, `outn` falls when `inp` is above `inn` and `outp` falls otherwise.

The input pair (W=10 L=0.4) sets the offset. The kit's mismatch model gives it 1.9 mV of Vt sigma a device. We shifted each gate in turn by 10 mV to see how much of each device's offset reaches the input: all of it for the pair, a tenth for the cross-coupled nfets and a hundredth for the pfets. The precharge devices do not contribute. The first sizing had a 4 µm tail and 2 µm latch pfets. It took 261 ps from clock to output for 10 mV at ss, and the falling output was still at 0.25 V 360 ps after the edge. An 8 µm tail and 1 µm latch pfets, with the larger input pair, bring this to 206 ps.

The SR latch is two NANDs driven directly by `outn` (set) and `outp` (reset). Each input drives the lower nfet of its stack and a 1 µm pfet, so the load on the sampler outputs hardly depends on the held state. The first version showed hysteresis, described in the note "Sampler hysteresis from the SR latch".

## Clock receiver

Each input is AC-coupled through a 260 fF MIM into a CMOS inverter, which an 11 kΩ xhigh-poly resistor from its output to its input biases at its own trip point. Path A takes `inn` and path B takes `inp`, so `amp_a` is high when `inp` is above `inn`. Each amplifier is followed by three inverter stages (conversion, pre-driver and output driver), and every stage has a cross-coupled inverter pair between the A and B paths.

The coupling makes the receiver independent of the input common mode, which the forwarded clock sets itself (0.74 V at ss, 1.71 V and -40 °C, about 0.88 V at tt). The amplifiers (3 µm nfet at L=0.15, 12 µm pfet at L=0.35, the kit's shortest for pfet_01v8_lvt) and the converters (2 and 8 µm) are low-threshold devices at one ratio, so the converters trip at the amplifiers' own bias at every corner. The self-bias cancels each amplifier's threshold mismatch, and what is left is the difference of the two trip points at the amplifier outputs, divided by the stage's gain.

The receiver slices each input about its own mean. A duty error of the transmitter leaves a DC part on the clock pair, which the coupling removes, so clk carries little of it (note "Clock receiver at the cold slow crossing").

The two paths are identical and driven in antiphase, so the rising edge of `clk` and the falling edge of `clkb` come from opposite edges of the two paths. The coupling pairs pull each of those edges to the mean of the two, which cancels the rise and fall asymmetry of a single path. The coupling at the outputs matters most. The output drivers (4/8 µm) give edges under 50 ps at ss into one sampler clock input (15 fF) and 5 fF of wire.

## Benches

Every bench is a plain deck that signoff runs at a corner, for example `signoff sim CONFIG strongarm --corner ss`. The data and clock pairs are driven through 25 Ω a side, which is the line in parallel with the 50 Ω termination. The sampler benches clock the strongarm from a pulse source through 50 Ω and two bench inverters, and load each SR latch output with a small inverter.

| Bench | What it does |
|---|---|
| strongarm | Twelve decisions at each input common mode (0.86 V and 0.95 V), with ±10 mV inputs after ±200 mV and after each other. A decision counts as an error unless `q` is right and the outputs are 80 % of vdd apart 450 ps after the clock edge. Also prints delays, reset time, kickback, power, clock charge and the input capacitance of two held copies at 1 GHz. |
| strongarm_aperture | An input step that slips 2 ps a cycle against the clock, at five offsets. The cycle where the decision flips gives the time at which the input before the step carries 10, 30, 50, 70 and 90 % of the weight. |
| sampler | Offset search on one strongarm: a coarse rising ramp of 2 mV a cycle, then a rising and a falling ramp of 0.2 mV a cycle around the crossing. A run keeps its mismatch sample across reset. |
| clk_rx | Sine input at 0.3 V and 1 V differential amplitude, at 0.6, 0.9 and 1.2 V common mode, into clk_rx loaded by both samplers and their SR latches. Four periods are measured after 10 ns. The sweep runs at the corner and again at -40 °C and 105 °C with the corner's process, passives and supply, and counts the cases in which clk stops. |
| clk_rx_mismatch | One case (0.3 V amplitude, 0.9 V common mode), run with mismatch samples. |

The offset is the differential input (`inp` minus `inn`) at which the decision changes, taken as the mean of the rising and falling crossings. The duty error is the high time of `clk` or `clkb` at vdd/2 over the period, minus 50 %. Skew is the `clkb` edge minus the opposite `clk` edge. Delay is taken from the rising zero crossing of the input pair to the rising edge of `clk`. The clk_rx input capacitance is the fundamental of the input current over that of the pin voltage, so it includes the coupling capacitor in series with the amplifier's input.

## Results

All figures are from the schematics with estimated wire loads.

| Sampler figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| decision errors at ±10 mV | 0 | 0 | 0 | strongarm |
| clock to output, 10 mV (ps) | 177 | 206 | 151 | strongarm |
| clock to q, 10 mV (ps) | 325 | 391 | 277 | strongarm |
| output back to 90 % after the clock falls (ps) | 204 | 250 | 179 | strongarm |
| kickback at the pins, differential peak (mV) | 8.0 | 7.6 | 8.4 | strongarm |
| kickback at the pins, common-mode peak (mV) | 4.4 | 7.0 | 3.1 | strongarm |
| charge drawn by `inp` around the clock edge (fC) | 16.9 | 15.4 | 17.4 | strongarm |
| strongarm power at 1 GHz (µW) | 158 | 155 | 161 | strongarm |
| SR latch power at 1 GHz (µW) | 13.8 | 12.8 | 14.9 | strongarm |
| clock input, charge over vdd (fF) | 15.1 | 14.9 | 15.3 | strongarm |
| `inp` capacitance while precharged (fF) | 10.2 | 10.3 | 10.5 | strongarm |
| `inp` capacitance once decided (fF) | 33.0 | 32.1 | 34.0 | strongarm |
| aperture, 10 to 90 % of the input weight (ps) | 86 | 96 | 78 | strongarm_aperture |
| sample point after the `clk` crossing (ps) | 58 | 66 | 51 | strongarm_aperture |
| input-referred noise, estimated (mV rms) | 0.31 | 0.37 | 0.26 | strongarm_aperture |
| offset without mismatch (mV) | 0 | 0 | 0 | sampler |
| hysteresis (mV) | 0.8 | 0.4 | 1.2 | sampler |

With 20 mismatch samples at tt the sampler bench gives offsets from -7.1 to +7.7 mV with a sigma of 3.46 mV. The mean ±3 sigma is -10.2 to +10.6 mV against the ±20 mV of the `sampler_offset` row.

The noise figure is an estimate and not a simulation, because ngspice has no device noise in a transient. It is 4kT/gm times the integral of the squared input weight, with γ taken as 1, gm that of one input device at the tail voltage of the sample point (1.41 mS at tt), and a Gaussian weight of the measured aperture. It covers the input pair only.

| Clock receiver figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| duty error, worst signed (%) | -0.14 | -0.07 | -0.30 | clk_rx |
| duty error at -40 °C and 105 °C, worst signed (%) | -0.31 | -0.50 | -0.30 | clk_rx |
| cases in which clk stops, of 18 | 0 | 0 | 0 | clk_rx |
| skew between `clk` and `clkb`, worst signed (ps) | +1.4 | +0.7 | -3.0 | clk_rx |
| delay, input crossing to `clk` (ps) | 185 to 213 | 246 to 291 | 132 to 143 | clk_rx |
| `clk` edge, 20 to 80 % (ps) | 37.4 | 44.0 | 30.7 | clk_rx |
| supply current (µA) | 1018 | 804 | 1406 | clk_rx |
| power (µW) | 1832 | 1375 | 2658 | clk_rx |
| input capacitance at 1 GHz, each pin (fF) | 36.6 | 32.9 | 46.6 | clk_rx |
| clk rises in ten periods of the lane's forwarded clock | 10 | 10, and 10 at -40 °C | 10 | clock_cold |
| clk duty on the lane's forwarded clock, trim at its reset code (%) | -0.13 | +0.33, and -0.06 at -40 °C | -0.78 | clock_cold |

The figures are from runs B/rx_tt, B/rx_ss and B/rx_ff, on the schematic with the extracted cursor_path. With 20 mismatch samples at tt the clk_rx_mismatch bench gives duty errors with a sigma of 0.216 %, and a mean ±3 sigma of -0.74 to +0.56 % (run B/mc_tt).

## Use as the ZQ comparator

The comparator draws about 17 fC from `inp` at each rising clock edge and returns it in the precharge half. Behind the 25 Ω of a terminated line this gives the spike of about 8 mV in the table. Behind a high-impedance divider it settles with the divider's own time constant, so `vref_div` must be sized for it or decoupled.

## Open problems

- The measured aperture of 86 ps at tt (96 ps at ss) is larger than the 0.05 UI that the timing budget holds for it. The budget line should be taken from the measured aperture.
- Wire loads are estimates until the cells are drawn.
