# Setup of the checker's search at the slow corner

The flow meets neither setup row on clk_word as the RTL stands. Every failing path ends in a lane's checker (`wphy_check`), in the registers that the candidate search loads in its Search state (`best_q`, `best_count_q`) or the error count behind it.

## Cause

In one clk_word cycle the search takes eight candidates, and for each it counts the errors of a 32-bit window (a sum of 32 one-bit terms), counts the odd bits again for the sampler selection, subtracts, and then compares the score with the best of the candidates before it, one after the other, and last with the best of the earlier groups. Yosys maps the counts to carry-save trees of full adders, about six levels deep, and the eight comparisons form a chain, so the worst path to `best_count_q` after placement in run `flow/w1` crosses 87 cells, eleven of them full or half adders.

Timed on the synthesised netlist without wires (run `flow/w1`, logic), the longest clk_word path takes:

| Liberty | area mapping | speed mapping (the flow's default) |
|---|---|---|
| ss_100C_1v60 | 24.6 ns | 29.8 ns |
| tt_025C_1v80 | 11.8 ns | 14.3 ns |
| ff_n40C_1v95 | 7.3 ns | 8.6 ns |

against an 8 ns period less 0.2 ns of uncertainty and the setup time. After placement the worst slack at the slow corner was -23.65 ns (area mapping, run `flow/w1`) and -37.10 ns (speed mapping, run `flow/w4`). The timing repair after the clock tree recovers a few nanoseconds at most, because the depth is in the logic, so the flow bounds it (TNS_END_PERCENT and an iteration limit) rather than running it on thousands of endpoints.

## Remedy

The search was rebuilt in the RTL, and no constraint of the flow was relaxed for it.

- One latency candidate a cycle. Each lane's expected bits come from its own PRBS7 state, stepped by a fixed XOR matrix, and are compared with the live window of the last two returned words, so no history, snapshot or 63:1 select is left.
- The mismatch counts are registered by even and odd bits before they are summed, and the ranking against the best candidate is a 6-bit compare a cycle later.
- One sequencer steps the search and the count for all eight lanes, so the control is not built eight times.

Timed alone before placement (Yosys to sky130hd, OpenSTA, ideal clocks, 5 % derate, no wires), one lane's checker went from -25.5 ns to +1.23 ns of setup slack at ss_100C_1v60 and 3,752 to 642 cells, and the byte from 45,222 to 14,676 cells (`make rtl`). A point now takes 60 cycles more, so a long-mode training takes 544,840 cycles instead of 213,850. The bounds on the flow's setup repair (TNS_END_PERCENT and an iteration limit) and the skipped repair after global routing were taken out again.

The first flow run on the rebuilt logic (run `flow2`) then missed by 1.4 ns at ss in the time-out counters of `wphy_zq` and `wphy_train`, 24-bit increments that the stock flow had mapped to a ripple of the kit's half-adder cells. The flow now leaves adders to abc (ADDER_MAP_FILE empty in `flow/config.mk`). The register writes and reads then missed by up to 1.3 ns at ss behind the 2.4 ns port budget (run `flow4`), so CTRL's start reaches the sequencer a cycle after the write, and the read address and data are both registered.
