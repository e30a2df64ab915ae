# Block runs

The link model takes its parameters from five ngspice runs on the transistor cells at the corner being judged. `benches/block_runs.sh` builds and runs their decks, and `build/bin/block_table` (`meas/block_table.cpp`) turns the waveforms into the plain-text tables that the model reads. Every command bench that needs the tables makes its own, since benches share no results.

```
benches/block_runs.sh OUTDIR --ladder long4|long9 --pu N --pd N --runs legs,edges,clock,sampler,aggressor
```

The script runs from the project root inside a command bench. It reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_VDD` and `$SIGNOFF_DIR`, works in `$SIGNOFF_DIR/block_runs/RUN` with the house `.spiceinit` of `benches/run_deck.sh`, writes only the tables into OUTDIR and prints its figures as `name = number`, the CPU seconds of each run last. It exits non-zero on a failed ngspice run, a failed measurement, an unreadable line or a missing table, and it removes the tables of the runs it was asked for before it starts.

| Run | Deck | Circuit | Writes |
|---|---|---|---|
| legs | `benches/blocks/legs.sp` | one sst_leg, legs=1, both trims swept 0 to 63 in DC, pad held at vdd/2 | legs.txt |
| edges | `benches/blocks/edges.sp` | word bits and bench clocks as in the lane, tx_front, all sixteen segments on the main cursor as one tx_segment (legs=16), pads, the ladder, far ends in pads, rx_term and both samplers in reset, idle pairs in 50 Ω to mid-rail with pads | edges.txt, edges.keys |
| clock | `benches/blocks/clock.sp` | phase code 0 through 50 Ω and clkbuf_8, the clock cursor_path, 16 clock legs, pads, the four-pair ladder, dram_end | clock.keys |
| sampler | `benches/blocks/sampler.sp` | dram_end, its clock pads driven at 0.3 V differential through 50 Ω, a data step through 50 Ω that slips against the clock | sampler.keys |
| aggressor | `benches/blocks/aggressor.sp` | two copies of the four-pair ladder, one bench aggressor (50 Ω a side, 60 ps edge, vdd a side) stepping on pair 1 in one and on pair 3 in the other, the quiet aggressor held through 50 Ω, both aggressor pairs with pads at each end and rx_term at the far end, DQ and clock pairs idle | aggressor.txt, aggressor.keys |

The formats are those of the interface between the blocks: tables with one header line and rows in SI units, key files of `name = number`, comments after `#`.

## Edges

The line bits rise on bit 2, fall on bit 27, rise on bit 51 and fall on bit 76, so that each direction comes once on an even and once on an odd bit and each step is followed by at least 12 ns of constant bits. The run itself finds which ck1g source edge launches a bit. The mux input of the main cursor_path that carries the bit (`xfront.e_main` or `xfront.o_main`) changes half a UI before the ck1g edge that selects it, so the launching edge is the first buffered ck1g crossing after the earlier of the two input changes, and its source edge is the PULSE edge (start of the 50 ps ramp) that the buffer followed. All four steps must give the same `launch_s`, and it must sit on the 0.5 ns grid.

The table is the change of each far-end differential from its value at the launching source edge, divided by the sixteen segments that step (`block_table edges --segments 16`), on a 1 ps grid from 0 to 12 ns. With one segment stepping and fifteen held at a level, cursor_path drove one segment's gates instead of sixteen and the whole table came 77 ps early at tt (note "Timing of the link model against the transistor lane"). A column is `rise_even_O` when the source edge was a rising one, whatever the parity of the bit. The tool checks that:

- each mux input switches once for each step and in its direction, so start-up junk on the cursor fails the run;
- the own far end moves by under 1 mV in the 2 ns before the first step;
- the own far end settles in the direction of the bit, which catches swapped p and n;
- the run reaches 12 ns past the last step.

`level_per_segment_v` is half the mean of the two rises at 12 ns. `dq_far_cross_s` is the mean over the four steps of the time at which the own far end has made half of its change at 12 ns. It is written into edges.keys as well as aggressor.keys, because only the edges run measures it. The aggressor run therefore needs the edges run in the same call.

## Clock, sampler and aggressor

The clock crossings are taken at vdd/2 on the samplers' clock pins from 12 to 20 ns, folded modulo 1 ns about their first value, and averaged. The far-end amplitude is half the peak-to-peak differential, and the slope is the mean magnitude of the differential slope at its zero crossings, over ±5 ps. The clock runs on the four-pair ladder for both ladders, because its pair has one neighbour in each and the nine-pair ladder doubles the run's CPU. Its segment starts from zero differential (note "Block runs: bring-up").

The sampler step is ±10 mV at the pads, shifted so that a given share of the aperture weight lies ahead of the step where the even sampler's decision flips. A coarse pass at 50 % and 8 ps a cycle finds the flip against the clock source, and fine passes at 10, 50 and 90 % place it to 1 to 1.5 ps. `aperture_s` is the 50 % point after the clk crossing at the strongarm's pin, `aperture_width_s` the 10 to 90 % span, and `decision_s` the mean clk-to-output delay of the coarse cycles whose step lies ahead of the 10 % point, so at a 10 mV input. A cycle in which neither output falls within half a period counts as undecided, and up to two of them are allowed at the flip.

The aggressor source edge is the centre of its PWL edge, as `prbs_pwl` writes it. `agg_far_cross_s` is the mean delay from the source edges to the own far-end crossings of a PRBS7 stream, built by superposing the aggressor's measured step (its source and the ladder are linear), averaged over both aggressors. On the long channel it comes about 110 ps before the isolated step's half-way point (`agg_step_cross_*`), because a short run has not settled when the next edge arrives; the transistor lane's aggressor crossings agree with it (note "Timing of the link model against the transistor lane").

## Results

Schematic, hand codes of the lane (pu/pd 20/21 at tt, 36/45 at ss, 7/5 at ff). The runs are `final_blocks4_tt` and `_ff` and `final2_blocks4_ss` (four-pair ladder, every run), `final_blocks9_*` (nine-pair ladder, edges) and `final2_clocks_tt` and `_ff` (clock and sampler after their last change), all from a development configuration that adds the script to a copy of `signoff/wphy.toml`.

| Figure | tt | ss | ff |
|---|---|---|---|
| launch_s | 4.0 ns | 4.0 ns | 4.0 ns |
| dq_far_cross_s | 1.849 ns | 2.156 ns | 1.647 ns |
| level_per_segment_v | 50.17 mV | 53.50 mV | 46.65 mV |
| half the fall step at 12 ns | 49.00 mV | 52.35 mV | 45.45 mV |
| edges_tail_drift_mv, last 2 ns of any window | 0.99 | 1.00 | 1.00 |
| clk_rise_s | 519.9 ps | 893.8 ps | 262.5 ps |
| clk_fall_s | 974.0 ps | 349.5 ps | 714.0 ps |
| clkb_rise_s | 974.5 ps | 348.3 ps | 716.6 ps |
| clk_far_amplitude_v | 0.344 V | 0.345 V | 0.334 V |
| aperture_s | 59.6 ps | 81.5 ps | 40.4 ps |
| aperture_width_s | 92.4 ps | 126.9 ps | 65.4 ps |
| decision_s | 148 ps | 211 ps | 100 ps |
| agg_far_cross_s | 913.9 ps | 914.0 ps | 913.9 ps |
| pull-up leg at code 0, 32, 63 | 1080, 706, 560 Ω | 1273, 829, 656 Ω | 904, 594, 473 Ω |
| pull-down leg at code 0, 32, 63 | 1080, 712, 560 Ω | 1299, 885, 711 Ω | 871, 551, 420 Ω |

The own-pair figures of the two ladders agree to 0.01 mV and 0.03 ps. On the nine-pair ladder a segment puts a far-end crosstalk peak of 4.1 mV on each neighbour at 1.59 ns (tt), 0.12 mV on the second neighbours and nothing on the third. The bench aggressor peaks at 69.5 mV on the DQ far end, 0.69 ns after its source edge.

With these figures the lane's aggressor delay of the note "Lane bring-up" follows as dq_far_cross_s less agg_far_cross_s, modulo one UI: 435 ps at tt against the 455 ps set by hand, 242 ps at ss (280 ps) and 233 ps at ff (235 ps).

## What the tables leave out

- The long channel's step is not settled at 12 ns. The own far end still moves by about 1 mV over the last 2 ns of each window, and in a development run of the ladder alone, stepped by a 50 Ω source, 6 % of the step was still to come at 13 ns and 3 % at 40 ns. Each step after the first also carries the tail of the one before it, which is one reason why half the fall step comes out 1.2 mV under half the rise step at tt.
- The forwarded clock at the samplers is high for 454 ps of the 1 ns period at tt, 456 ps at ss and 452 ps at ff. A 150 ns development run of the clock deck settled at 450 ps at tt, with the far-end differential clock 43 mV below zero on average. The clock tables carry this as it is.

## CPU

CPU seconds of ngspice, user plus system, on this machine with other benches running beside it. Each run is meant to stay under two CPU minutes at every corner.

| Run | tt | ss | ff |
|---|---|---|---|
| legs | 0.6 | 0.7 | 1.3 |
| edges, four-pair ladder | 307 | 302 | 334 |
| edges, nine-pair ladder | 483 | 476 | 499 |
| clock | 91 | 80 | 106 |
| sampler | 29 | 25 | 29 |
| aggressor | 34 | 37 | 34 |

The edges run misses the two minutes by a factor of 2.5 on the four-pair ladder and 4 on the nine-pair one. It simulates 54 ns of about 950 MOS (474 in the serialiser and cursor paths, 330 in the three segment groups, 140 in the bench buffers), at about 5 CPU s a nanosecond on the four-pair ladder and 8 on the nine-pair one, plus about 20 s for the operating point. Two ways to go faster were tried and neither is in the deck. A 20 ps maximum step cut a 6 ns development run by 40 %, but its effect on the tables has not been measured, and the lane runs at 10 ps. Bypass of unchanged devices saved 17 % on the 6 ns run and nothing on a whole tt run, whose table it moved by under 0.1 mV.
