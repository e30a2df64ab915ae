# Clock receiver at the cold slow crossing

At ss, 1.71 V and -40 °C, inside the specification's range, the old clk_rx stopped on the lane's own forwarded clock, so the lane received no bit. The receiver is now AC-coupled, and it toggles at every crossing of 1.71 to 1.89 V and -40 to 105 °C with tt, ss and ff devices and high or low passives.

## Fault

- On the lane's forwarded clock at the crossing (clk_fwd through the long channel into dram_end), the clock reached the DRAM pads as a near-sine of +0.24 / -0.48 V differential about a common mode of 739 mV, and clk_rx gave no edge (bench `clock_cold`, cold pass of run h_cold/ss, schematic). At ss and 105 °C the same path arrived at 796 mV and clk_rx toggled.
- The clk_rx bench of the time drove clean sines at 0.86 and 0.95 V common mode and held no row at the crossing, and the crossed-corner runs left the lane out, so CI passed.

## Cause

The old amplifiers were self-biased complementary stages, in which the pfet tail, the pfet pair, the nfet pair and the nfet tail carry one current in series. They need about Vtn + |Vtp| plus two tail drops below vdd. At ss, 1.71 V and -40 °C a 3 µm device biased at 0.9 V has a Vt of 0.81 V (nfet_01v8) and 0.91 V (pfet_01v8), so the sum is above the supply. The stack starves, `amp_a` stays between 1.00 and 1.24 V, and the converter (trip point near 0.72 V) never toggles. The receiver also took the channel's common mode as it came, which falls to 0.74 V at the crossing with real pull-up and pull-down edges.

## Fix

Each input is AC-coupled through a 260 fF MIM into a CMOS inverter of low-threshold devices, which an 11 kΩ xhigh-poly resistor from its output biases at its own trip point. The receiver therefore no longer depends on the input common mode at all, and an inverter needs only Vtn + |Vtp| of the low-threshold devices (0.68 + 0.55 V at the crossing) plus its overdrive. Path a takes `inn` and path b takes `inp`, so `amp_a` keeps its sense. The converters are low-threshold copies of the amplifier at the same ratio, so they trip at the amplifier's own bias at every corner. The coupling pairs, pre-drivers and output drivers are unchanged, as are the ports.

The self-bias also cancels each amplifier's own threshold mismatch. What remains is the difference of the two trip points at the amplifier outputs, which the stage's gain divides down before it reaches the input.

- The resistor sets how fast the coupling settles. With 75 kΩ and 420 fF the duty error was still -0.23 % at 10 ns and -0.004 % at 35 ns at tt. With 11 kΩ and 260 fF it is within 0.02 % of its final value after 3 ns at tt and within 0.05 % at the crossing, which the model's duty mismatch run needs (runs rx/h/s_v3b_*).
- The receiver slices about the mean of each input, not about zero. A duty error of the transmitter puts a DC part on the clock pair, which the coupling removes, so most of it never reaches clk. On the long channel at tt, with the clock trim at its reset code, the pads' crossings show about -5 % duty while clk shows -0.13 % (bench `clock_cold`, run rx/cc_tt). The clock path's trim therefore moves clk less than it used to, and the model slices its clock pattern about the mean too.

## Attempts

| Attempt | Change | Cold crossing | clock_duty_mismatch, mean ±3 sigma | Runs |
|---|---|---|---|---|
| 1 | parallel nfet and pfet halves, lvt pairs 18 / 0.15 and 16 / 0.35, regular-Vt mirrors | stops at 1.2 V | not run | q1_ss, q1_ff |
| 2 | lvt mirrors 8 / 0.5 and 4 / 0.5, stronger tails | toggles, -0.39 to -0.68 % | -1.21 to +1.19 %, missed | q2_ss, q2_mc |
| 3 | pairs 36 / 0.25 and 48 / 0.35, mirrors 12 / 0.75 and 8 / 1 | toggles, -0.30 to -0.72 % | -1.03 to +1.04 %, missed | final_ss, q3_mc |
| 4 | AC-coupled self-biased lvt inverters, 420 fF and 75 kΩ | toggles, -0.63 % at 10 ns | -0.91 to +0.18 %, met, the mean still settling | rx/h/v1_*, rx/v1_mc |
| 5 | the same with 260 fF and 11 kΩ, taken | toggles, -0.38 % | see Results | rx/h/v3b_*, B/mc_tt |

Attempts 1 to 3 kept the receiver DC-coupled, with an nfet pair and a pfet pair in parallel so that either half alone carried the clock. They all toggled cold from the second on, but the lvt mirrors carried more threshold spread than regular devices, and the mismatch row was missed by up to 4 % of its limit. Their runs are under /work/runs/clkrx of an earlier machine.

## Results

All figures are from the schematic. The crossings were run with a scratch deck (runs rx/h/v3b_*) that drives clk_rx through 25 Ω a side with both samplers and latches as load, at 0.6, 0.74, 0.9, 1.05 and 1.2 V of common mode and 0.2, 0.3 and 1 V of differential amplitude, and measures two periods of clk after 10 ns.

| Transistors | Passives | Supply, temperature | Toggles | Worst duty error | Delay |
|---|---|---|---|---|---|
| tt | typical | 1.8 V, 27 °C | every case | -0.07 % | 180 to 222 ps |
| tt | high or low | 1.71 or 1.89 V, -40 or 105 °C | every case | -0.26 to +0.11 % | 148 to 269 ps |
| ss | high or low | 1.71 or 1.89 V, -40 or 105 °C | every case | -0.38 to +0.09 % | 171 to 305 ps |
| ff | high or low | 1.71 or 1.89 V, -40 or 105 °C | every case | -0.31 to -0.01 % | 128 to 241 ps |

The supply current is 624 µA at ss, 1.71 V, -40 °C and 1,816 µA at ff, 1.89 V, 105 °C (1,094 µA at tt).

On the lane's own forwarded clock the receiver gives ten clk rises in ten periods at the cold pass, with a duty error of -0.06 % (bench `clock_cold`, run B/rx_ss). The lane bench, trained at the crossing itself, carried 0 errors in 308 bits with a 483.3 mV, 0.562 UI eye (run S2/ss_cold, once the duty detector's bus switches were made low-threshold, note "Duty detector at the cold slow crossing"). The lanes at tt, ss and ff, retrained on the model with the new receiver, carried 0 errors with eye widths of 0.524, 0.529 and 0.670 UI (runs L/lane2_*), against 0.490, 0.527 and 0.603 UI before.
