# Forwarded clock at the cold crossing

The bench `clock_cold` (`benches/clock_cold.sh`, deck `benches/clock_cold.sp`) runs the lane's own clock path from source to sampler. A 1 GHz bench clock passes through 50 Ω and a kit clkbuf_8 into clk_fwd, whose clock cursor_path sends the 1010 pattern to all four clock segments on main. The clock pair is the fourth pair of the long four-pair ladder. At the far end it meets io_pad, rx_term and clk_rx inside dram_end, so both StrongARM samplers load clk and clkb. The DQ pair and both aggressors are driven by 50 Ω sources with 60 ps edges and PRBS streams (seeds 0x01, 0x5a and 0x33), and the aggressors switch throughout.

The pull-up and pull-down codes come from the logic's ZQ search on the model, over a leg table that the bench runs at the corner (block run `legs`, under a CPU second). The clock trim (code 16) and the phase (code 0) are the logic's reset values, so the bench shows the clock path before the duty corrector and training. Every code bit is an E source on the slice's ramped rail, and the deck prints the codes it ran with, which the script compares with those from ZQ.

At ss the deck repeats its 20 ns transient at -40 °C on the run's own supply, the crossing of ss, 1.71 V and high poly with the cold end of the range. The cold pass takes ZQ codes from its own leg table at -40 °C, since the interface calibrates at the temperature it starts at. `reset` restores the corner's temperature, so `option temp=-40` follows it, and a tc1 resistor reads back the temperature of each pass, which the script checks.

## Figures

| Figure | Definition |
|---|---|
| clock_edges | clk rises in ten periods, from half a period before the first rise after 9 ns |
| clock_duty_pct | high time of clk over eight periods from that rise, less 50 %, printed only with ten rises |
| clock_pad_cm_mv | mean of the pad voltages of the clock pair at the DRAM, 9 to 19 ns |
| clock_pad_diff_max_mv, clock_pad_diff_min_mv | extremes of the differential pad voltage over the same window |
| clock_pad_duty_pct | high time of the pads' differential zero crossings over eight periods from the first rise after 9 ns, less 50 % |

The cold pass prints the same figures with `_cold` after the name. A pass with no rise after 9 ns prints 0 edges and no duty, and the script still succeeds, so only the rows fail. Every other failed measure is an ngspice error and stops the bench.

Rows clock_edges and forwarded_clock_duty hold at every corner, and clock_cold_edges and clock_cold_duty at ss. The duty limit is ±2 %, the timing budget's ±1 % TX and ±1 % RX after correction taken together at the sampler.

## Results

All figures are from the schematic with the extracted cursor_path. The receiver of the time stopped at the cold pass (runs under /work/runs/h_cold), and the AC-coupled receiver toggles there (runs B/rx_tt, B/rx_ss, B/rx_ff).

| Pass | Receiver | ZQ pu, pd | Edges | clk duty | Pads' crossing duty | Pad common mode | Pad differential |
|---|---|---|---|---|---|---|---|
| tt | old | 20, 21 | 10 | -5.71 % | not printed | 884.9 mV | +349.2 / -436.5 mV |
| ss (105 °C) | old | 36, 45 | 10 | -5.03 % | not printed | 795.7 mV | +342.9 / -410.8 mV |
| ss, 1.71 V, -40 °C (cold pass) | old | 35, 27 | 0 | none | not printed | 739.1 mV | +235.2 / -477.7 mV |
| tt | AC-coupled | 20, 21 | 10 | -0.13 % | -5.33 % | 884.6 mV | +346.8 / -433.8 mV |
| ss (105 °C) | AC-coupled | 36, 45 | 10 | +0.33 % | -4.10 % | 795.4 mV | +341.9 / -408.9 mV |
| ss, 1.71 V, -40 °C (cold pass) | AC-coupled | 35, 27 | 10 | -0.06 % | -15.87 % | 738.7 mV | +232.1 / -475.3 mV |
| ff | AC-coupled | 8, 5 | 10 | -0.78 % | -6.26 % | 974.0 mV | +323.2 / -409.2 mV |

The same bench run at the crossing itself through `benches/crossed/wphy_crossed.toml` (run h_cold/ss_cold, one pass, 49 CPU s) gave exactly the cold pass's codes and figures, so the pass after `reset` runs the crossing.

With the clock trim at its reset code the pads' crossings show the untrimmed clock path's duty error, and more of it on the long channel than at the TX, because the channel passes the DC part better than the 1 GHz fundamental. The old receiver sliced at zero and passed it on to clk. The AC-coupled receiver slices about the pads' mean, so clk stays within 0.8 % of 50 % at every pass. The cold pass has the widest pad error, -15.9 %.

## CPU

| Corner | Transient | Leg tables |
|---|---|---|
| tt | 68 s | 0.5 s |
| ss, with the cold pass | 105 s | 1.2 s |

These are the runs under /work/runs/h_cold with the old receiver. With the AC-coupled receiver the transient took 42 s at tt, 59 s at ss with the cold pass and 41 s at ff (runs B/rx_*), on a loaded machine.
