# CPU of the edges block run

The architecture budgets two CPU minutes for each block run. The edges run takes 210 to 235 CPU s on the
four-pair ladder at tt (runs `diag2/fix_run` and `me/lane_tt`, sixteen segments stepping) and about 480 s on the
nine-pair one. It simulates 54.2 ns: four steps, each followed by the 12 ns span that the long channel's slow
tails need before the table may end.

## Where the time goes

A 12 ns copy of the four-pair deck with `rusage all` (run `me/edges_acct`) spent 67 s in analysis: 26 s in the
operating point reached by `optran` (2,720 iterations) and 40 s in 1,371 accepted time points (4,799
iterations). Of the transient, 28 s is the loading of devices, 4.5 s the factorisation and 1.3 s the solution,
so the about 330 MOS of the serialiser, the three cursor paths and the segments cost more than the channel
ladder's 5,800 elements. The time step is held near 10 ps by the deck's maximum step and by the bench clocks,
whose edges come every 0.5 ns for the whole run.

## Attempts

1. Larger maximum step. At 25 ps the full run took 154 s and at 50 ps 125 s (against 211 s at 10 ps, runs
   `me/edges_25`, `me/edges_50`), but `dq_far_cross_s` moved 5.0 ps and 10.4 ps later. The model's timing
   against the lane is what the run is for, so both were rejected.
2. Device bypass (`.options bypass=1`). The 12 ns copy went from 67 s to 61 s, within the spread of a shared
   machine. Rejected as too small to matter.
3. Operating point without `optran`. It converged in 76 iterations and saved most of the 26 s, but the
   transient then took longer on the shared machine (61 s in all). Even with 2 and 3 together the full run would
   stay near 160 s.

The run stays over its budget. What would bring it under is fewer devices switching for the whole 54 ns,
for example stopping the bench clocks once a step has left the serialiser, which changes the serialiser's
state between steps and needs its own check that the table does not move. It is listed in `signoff/pending`
as block_run_cpu.
