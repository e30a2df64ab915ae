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

The row setup_slack_slow stands in `signoff/pending` until the flow is closed again on this logic, for example by placing each lane's word_q and load_q flops beside its gearbox window, as the window cells already are.
