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

This is an RTL change in `wphy_check`, outside the flow: register the eight scores before the comparison, and compare them as a tree rather than a chain, or take fewer candidates a cycle. The slack rows stay in `signoff/pending` until then. No constraint of the flow is relaxed for it.
