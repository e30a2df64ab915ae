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

The cold pass prints the same figures with `_cold` after the name. A pass with no rise after 9 ns prints 0 edges and no duty, and the script still succeeds, so only the rows fail. Every other failed measure is an ngspice error and stops the bench.

Rows clock_edges and forwarded_clock_duty hold at every corner, and clock_cold_edges and clock_cold_duty at ss. The duty limit is ±2 %, the timing budget's ±1 % TX and ±1 % RX after correction taken together at the sampler.

## Results

All figures are from the schematic with the extracted cursor_path, and the run folders are under /work/runs/h_cold.

| Pass | Run | ZQ pu, pd | Edges | Duty | Pad common mode | Pad differential |
|---|---|---|---|---|---|---|
| tt | tt | 20, 21 | 10 | -5.71 % | 884.9 mV | +349.2 / -436.5 mV |
| ss (105 °C) | ss | 36, 45 | 10 | -5.03 % | 795.7 mV | +342.9 / -410.8 mV |
| ss, 1.71 V, -40 °C (cold pass) | ss | 35, 27 | 0 | none | 739.1 mV | +235.2 / -477.7 mV |

The same bench run at the crossing itself through `benches/crossed/wphy_crossed.toml` (run ss_cold, one pass, 49 CPU s) gives exactly the cold pass's codes and figures, so the pass after `reset` runs the crossing. The cold pass shows the fault. The clock reaches the DRAM pads at a 739 mV common mode, and clk_rx gives no edge at all, with the aggressors switching. At 105 °C the same path arrives at 796 mV and clk_rx toggles every cycle. The receiver redesign of note "Clock receiver at the cold slow crossing" is not in `cells/clk_rx.sp`, so clock_cold_edges and clock_cold_duty stand in `signoff/pending`.

The duty error of about -5 % is the untrimmed clock path. At tt and ss the differential swing is 68 to 87 mV larger on the negative side, because the channel passes the TX duty error's DC part better than the 1 GHz fundamental, and on a near-sine that offset moves the crossings. Training's clock trim cancels it (code 19 at tt and ss in the lane), but taking the trained trim from the bench's own block runs would cost 300 to 500 CPU s against the transient's 68 to 105 s, so forwarded_clock_duty is pending too.

## CPU

| Corner | Transient | Leg tables |
|---|---|---|
| tt | 68 s | 0.5 s |
| ss, with the cold pass | 105 s | 1.2 s |
