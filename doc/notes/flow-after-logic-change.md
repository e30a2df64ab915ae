# Flow of the logic with the FFE tie rule and the duty pair

The logic changed in two places after trial flow17: training breaks FFE ties towards the higher total error count (note "FFE ties on the statistical eye"), and the duty search compares two neighbouring codes once more with the trim alternated on the falling clock edge (note "Duty loop on transistors"). `make rtl` gives 14,775 cells and 3,285 flops against 14,943 and 3,282. The flow configuration is unchanged.

## Trial flow20

The stock flow on that logic (run flow20, `flow/run.sh` with three cores, 6,920 CPU s of user time and 51 minutes of wall time with the machine shared):

| Figure | flow17 | flow20 | Limit |
|---|---|---|---|
| route_violations | 0 | 0 | 0 |
| antenna_violations | 0 | 0 | 0 |
| setup_slack_slow_ns | +0.044 | -1.515 | 0 or more |
| hold_slack_slow_ns | +0.140 | +0.211 | 0 or more |
| setup_slack_fast_ns | +1.268 | +1.224 | 0 or more |
| hold_slack_fast_ns | +0.072 | +0.071 | 0 or more |

Six paths miss setup at ss_100C_1v60, all in two lanes and none in the changed modules:

- In lane 2 the gearbox's next_q[0], [2] and [4] (clk_ser) are loaded from word_q and load_q (clk_word) through a nand2_1 whose output takes 1.7 to 1.9 ns, so its slew adds 1.2 ns of setup time at the flop (-1.020 to -1.314 ns).
- In lane 4 the checker's older_q and newer_q registers are reached from the lane's rx flops through six or seven cells, two of them 1.0 to 1.4 ns on long wires (-1.101 to -1.515 ns).

The slow cells on these paths are the smallest of their kind (nand2_1, xnor2_1, o21ai_0) and were left so by the flow's timing repair. The new netlist moved global placement, and the repair's logs were not read further for why these paths were passed over. The max-slew section of the same report shows why: the nets from those cells carry eight to ten antenna diodes each, added by the repair after detailed routing, and their slew reaches 2.22 to 2.35 ns against the 1 ns limit.

## Trial flow21

The repairs before routing were given 30 % of slew and capacitance margin (SLEW_MARGIN and CAP_MARGIN of 30), so that the diodes and detours added later would find stronger drivers (run flow21, eight cores, 7,254 CPU s of user time and 28 minutes of wall time). Setup at ss improved to -0.700 ns, hold was +0.125 and +0.030 ns at ss and ff and setup at ff +1.252 ns, but one net was left over its antenna ratio after the three repairs, so antenna_violations read 1. It was not taken.

Setup at ss was then left missed, as the first recorded attempt.

## Trials flow22 to flow26 on the logic with the centring's half code

The logic gained the centring's half code (note "Timing margin and the centring's half code"), and the CI run of b91d824 missed setup at ss by 1.058 ns. Trial flow22 is that configuration on that logic again (`flow/run.sh`, eight cores) and gives the same -1.0580 ns. Its worst path is lane 3's checker, probe_q[5] to newer_q[6]: a clkbuf_1 (0.81 ns) spreads probe_q to the expected stream's XOR tree (xnor3_1 1.21 ns, xor2_1 0.92 ns), and an eight-bit count of mismatches takes eight more cells, 10.83 ns of arrival against 9.78 required. The next endpoints are the register block's pre_q and post_q behind reg_we and reg_addr (-0.066 and -0.02 ns), and every clk_word endpoint the repair touched ends within 0.3 ns of zero, so a change of placement alone moves the worst path from block to block.

| Trial | Change | Repair after global routing, worst slack | Routed, setup at ss | Worst routed path |
|---|---|---|---|---|
| flow22 | none (the configuration of the CI run) | -0.263 ns | -1.058 ns | lane 3's checker, newer_q |
| flow23 | the checker counts the newer word's mismatches in halves of four bits, added in the next stage | -0.246 ns | stopped after global routing | register block's post_q |
| flow24 | flow23 with the repair's last pass (SKIP_LAST_GASP 0) | -0.219 ns | -0.238 ns | lane 5's gearbox, load_q to next_q[0]; reg_rdata and bits_q -0.04 to -0.06 |
| flow25 | flow24 with timing-driven global placement (GPL_TIMING_DRIVEN 1), four cores | +0.030 ns | +0.041 ns | ck250's copy flop in the gearbox window |

The halves take the checker's path out of the list (flow24) and leave the score register's value the same in every cycle: the logic bench gives the same 26 case lines and the same training cycles, codes and duty residual on both (runs F/logic0 and F/logic1). `make rtl` gives 14,856 cells and 3,322 flops against 14,790 and 3,290. Timing-driven placement then pulls the register block's and the gearboxes' paths short enough that the repair after global routing ends with positive slack (flow25). flow25 has no router or antenna violation, hold slack of +0.245 ns at ss and +0.046 ns at ff, and setup slack of +1.225 ns at ff; its only design-rule findings are nine of the placer's timing buffers driving 21 to 30 pins against the fanout limit of 20, where flow22 had nets at 1.32 ns of slew against 1.0 ns. The worst clk_word endpoint is +0.245 ns and the gearbox's load_q paths +0.87 ns. By the CPU times that the stage logs print, flow25 and flow24 took 59 and 77 user minutes on four cores, and flow22 48 on eight.

Trial flow26, the configuration in `flow/` on eight cores as CI runs it, gives the same figures as flow25 to the last digit (setup slack +0.0414 ns at ss); the datasheet takes them from it.
