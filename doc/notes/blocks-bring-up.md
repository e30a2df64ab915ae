# Block runs: bring-up

Failures met while the block runs were brought up, each with its cause and its fix. Figures are from the schematic. The development runs named here were made once at tt with the hand codes of the lane (pu 20, pd 21) and are not kept in the project.

## Operating point of a deck with a ladder

The first edges deck on the nine-pair ladder spent 380 CPU s in its operating point and 19 s in its first 3 ns of transient. Under KLU every Newton step of the operating point took about 2 s to factor, against 3 ms for a transient step of the same matrix. In DC the ladder's inductors become zero-volt branches with no diagonal term, so KLU leaves its precomputed pivot order and the factors fill in. Sparse 1.3 finds the same operating point in 17 s, but its transient costs 111 s a nanosecond on this matrix.

An operating point from Sparse, handed to the KLU deck as `.ic` lines with `uic`, was no fix either. The DC solution holds some closed latches of the serialiser at a balance point, and in the transient they fell the other way: the main cursor rose at 3 ns with no data behind it.

The decks now find their operating point by a pseudo-transient (`optran 0 0 0 0.1n 10n 0` in the control block): 17 to 30 s, and the latches settle as they would after power-up. In the development runs the mux inputs of the main cursor never moved before the first step. The edges table checks both: each mux input must switch exactly once for each step of the pattern, and the own far end must move by under 1 mV in the 2 ns before the first step (0.02 mV at tt).

A side effect is that the common mode of the pairs is 4 to 60 mV short of its DC value at time 0 and settles over the first 10 ns. On the differential far end of the driven pair this moved the level by 0.02 mV.

## Slow start of the forwarded clock

The first clock run held the clock segment at one level through the operating point and averaged the crossings from 12 to 24 ns. A 150 ns development run of the same deck showed that the high time of `clk` was still falling there, by about 1 ps a nanosecond, and settled only after about 120 ns, at 450 ps. Averaged over 12 to 24 ns, `clk_rise_s` came out 10.6 ps early and `clk_fall_s` 10.8 ps late against the crossings after 100 ns.

The cause is the long channel's slow tail. The operating point leaves the line's slow states at the full swing of the held level, and they decay with a time constant of several tens of nanoseconds. The mean of the rise and the fall crossing settles at once (746.95 ps against 746.85 ps), only the duty drifts.

The fix starts the line near its own mean. The clock segment is written as two groups of 8 legs, one driving high and one low through the operating point, which gives zero differential, and both take the clock pattern from 0.2 ns. Averaged from 12 ns, the crossings then fall within 1.7 ps (rise) and 1.9 ps (fall) of the steady state, and the run stops at 20.2 ns.

## Sampler windows at ss

The fine sampler passes first covered 60 ps around points placed 40 ps either side of the centre, from the 80 to 100 ps aperture that the bench `sampler_aperture` measures with ±20 mV steps. At ss the 10 % point of the ±10 mV step fell more than 70 ps ahead of the centre, the 10 % pass saw no flip, and the table failed as it must. The 10 and 90 % passes now cover 10 to 130 ps either side of the centre at 3 ps a cycle.

## Undecided cycles at the flip

With the wider windows the 90 % pass at ss stopped on a cycle in which neither strongarm output fell before the clock went low: with the step at the flip the weighted input is near zero, and at ss the latch had not regenerated in half a period. Such a cycle carries no decision, and it lies exactly at the flip. The measurement now counts it as undecided and places the flip between the last one and the first zero around it. It still fails on more than two undecided cycles, or on one away from the flip. The unit test "sampler aperture by vernier" holds both cases.

## A failed measurement that did not stop the script

That ss failure showed that `block_runs.sh` did not stop at the failing `block_table` call. Each run was started as `( run ) || ...`, and bash switches errexit off for every command inside a subshell whose status an `||` list tests. The script then failed later, on the missing table. Each run now starts in a subshell of its own with errexit set inside, and its status is read afterwards.
