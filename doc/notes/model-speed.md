# Model speed

The first complete model trained the byte in 60 CPU seconds and took 78 s for the 1e-12 estimate, against a target well under a minute for training. Training is 197,376 clk_word cycles of the logic, 3.16 million line bits a lane, so the cost of one sample sets the time. All figures here are from the model, `wphy_model byte` on synthetic nine-pair tables (a two-pole channel with a 1.2 ns tail and derivative-shaped far-end crosstalk, written into the model's run folder and not a block run), on the shared 8-core machine at a load of 5 to 9.

## Causes and fixes

| Step | Cause found with perf | Fix | Training | Estimate |
|---|---|---|---|---|
| first model | tables of 6 slots over the whole settling span for every stream, rebuilt at every select-code change | | 60 s | 78 s |
| spans | far-end crosstalk settles in a few slots and the own pair in 27 | each stream its own span and newest live slot, 8-slot tables, held segments refresh only the levels | 106 s | 23 s |
| settling search | the span was searched again at every build | kept with each coupling, tables built one slot at a time | 34 s | 22 s |
| cache misses | 64 % of the time waited on table reads, 18 tables of about 150 kB | float entries, the clock's 1010 pattern as a constant, streams under 20 µV left out | 35 s | 21 s |
| table size | as above | 6-slot tables again (128 entries) | 23 s | 22 s |
| order | each lane's samplers were read in turn, even and odd alternating | eight even samples, then eight odd | 16 s | |
| copy | the per-cursor responses were built on a copy of the stream, bits and all | launch and cursors passed alone | 18 s | 15 s |
| units | every cursor evaluated at every select-code change | main-cursor responses at phase changes only, pre and post read as its neighbours, cursor changes only reweigh | 15 s | 15 s |
| phase | an unchanged phase code still marked the tables for a rebuild | only a new code does | 14 s | 15 s |

The spans step was slower because margin-mode points change the main cursor at every odd offset code, so every point rebuilt the now larger tables; the steps after it made the build itself cheap. The margin-mode offset codes otherwise only move held segments. The timing margin stayed at 0.5714 UI with the trained phase 30 through the table size step. The order step changes the sequence of noise draws, which moved two lanes' trained post taps, and the margin is 0.5711 UI from there on.

The unit test "pattern table agrees with the direct sum" holds the tables to the plain superposition within 1 µV, with an alternating stream and a change of held segments.
