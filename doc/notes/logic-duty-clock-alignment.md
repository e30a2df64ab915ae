# Clock trim and the checker's alignment

## What failed

The first clock step took each lane's even and odd error-free ranges from one scan, with the checker counting the errors of both samplers and splitting them by sampler. On the logic bench's synthetic tables with clkb two phase codes late (62.5 ps), it measured no skew and left the clock trim where the duty step had put it, while the model's eye estimate put the odd eyes 49 to 73 ps early against the even ones. Lane 0's ranges were right (even codes 8 to 22, odd 6 to 21), but lanes 2 and 4 showed their odd ranges starting at code 8 like the even ones, and the ANDs of the lanes' runs came out as codes 8 to 20 for both samplers. Figures from the model, run /work/runs/dutylogic/dbg (a Verilator build of the byte with its internal masks readable, on the synthetic tables).

## Cause

A point aligns once, on a 32-bit window of both samplers' bits, and latencies move in two-bit steps. At the edge of one sampler's range that sampler slips by a bit and returns the other sampler's bits, and with the window only 32 bits long, one of the 62 wrong latencies often matches better than the right one with half its bits wrong. The point then counts the good sampler as wrong too. Each sampler's outer edge, the one that lies inside the other sampler's range, is lost this way, and the ranges shrink towards their common part, which has no skew.

## Fix

The checker takes a sampler selection. In the clock step a pass scans with the even samplers alone, then with the odd ones, and the checker aligns and counts on the selected sampler's bits only, so a slipping neighbour cannot move the alignment. The logic bench's case clock_skew now moves the clock trim from 26 to 14, 66.5 ps at the samplers against the 62.5 ps of skew, and the model's worst odd less even eye centre falls from -73 ps to -18 ps (model, runs /work/runs/dutylogic/lb5 and /work/runs/dutylogic/sk). Aligning by sampler costs about 0.03 mm² in synthesis: the byte was 0.377 mm² with the errors split by sampler in the counting stage only and is 0.403 mm² with the selection in every candidate comparator.
