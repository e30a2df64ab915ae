# CPU of the logic's flow

The architecture budgets 15 CPU minutes for the flow. Nearly all of it goes to the router on this block of about 14,700 cells and 3,300 flops: pin access runs twice (before global routing and again in the detailed router) and the detailed router's first passes start from some ten thousand violations.

## Attempts

| trial | settings | pin access, each run | first detailed route | whole flow |
|---|---|---|---|---|
| flow5 | utilisation 45 %, density 0.55, no padding, placement neither timing- nor routability-driven, five antenna repairs after routing | 17 CPU min | 13,737 violations after pass 0, 0 after pass 10, 2 h 58 CPU min | over 5 CPU h |
| flow8 | utilisation 30 %, density 0.40, otherwise as flow5 | 14 to 15 CPU min | 12,876 violations after pass 0 | stopped in routing |
| flow9 | utilisation 30 %, density 0.45, routability-driven placement, cells padded by 4 sites in global and 2 in detailed placement, no antenna repair after routing | 4.5 to 5 CPU min | 10,106 after pass 0, 0 after pass 8, 66 CPU min | 100 CPU min, 28 min on 8 cores |
| flow14 | flow9 with one antenna repair after routing | 4.5 to 5 CPU min, three times | as flow9, then 26 CPU min for the repair's route | 116 CPU min, 26 min on 8 cores |
| flow17 | flow14 with up to three antenna repairs after routing and the window's cells placed by hand (the configuration in `flow/`) | | 34 nets over their ratio after the first route, 5 after one repair, none after two | about 135 CPU min (user time of every stage), on a machine shared with other runs |

1. Fewer router passes and no repair after routing (DETAILED_ROUTE_END_ITERATION 12, SKIP_ANTENNA_REPAIR_POST_DRT) bound the run but leave the first route, which alone took three CPU hours in flow5.
2. A lower utilisation alone changed little (flow8). The violations of flow5's later passes sat where the 128 error-count bits of the lanes meet the trainer and the register block, and the early passes were shorts between neighbouring cells' pins on met1 and met2.
3. Padding and routability-driven placement (flow9) cut pin access by two thirds, because padded cells share fewer access patterns with their neighbours, and the first route by two thirds. That run left 39 nets over their antenna ratio after routing (1.0 to 2.9 times the limit), which the global router's repair had not seen, so one repair after routing is back. In flow14 it left 2 nets over their ratio, and the run was identical to flow9 up to the clock tree (each stage's database checksum) and through the same violation counts in its first detailed route.

The flow stays over its budget (pending item flow_cpu). What would bring it under is a smaller block, for example fewer error-count and register read bits meeting at the trainer, or a router that reuses the first pin access.
