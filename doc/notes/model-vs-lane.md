# Link model against the transistor lane

The lane bench trains its own setup on the model, runs the transistor lane with those codes, and writes the
model's waveform under the same conditions (codes, bits, aggressor streams, no jitter, noise or offset), so that
`lane_measure` reads both the same way. All figures here are from the lane at tt,
`signoff sim signoff/wphy.toml lane --corner tt`, with the block runs made in that run (schematic).

| | transistors | model | error |
|---|---|---|---|
| errors / bits | 0 / 306 | 0 / 306 | |
| eye height | 401.7 mV | 512.7 mV | 27.6 % |
| eye width | 0.5325 UI | 0.6206 UI | 16.5 % |
| height at the sampler's instant | 295.6 mV | 495.7 mV | |
| even eye centre after clk rising | 86.0 ps | 20.0 ps | |
| odd eye centre after clk falling | 114.1 ps | 63.6 ps | |

Codes from training on the model: pu 20, pd 21, pre 0, post 3, phase 13.

## What differs

- The forwarded clock agrees. The clk rising crossings sit at 928.1 ps (transistors) and 928.5 ps (model)
  modulo 1 ns.
- The DQ crossings of the model lead those of the transistors by a median of 64 ps (rising 74 ps, falling 54 ps),
  over all 151 crossings of the run. With the post tap off (a 40 ns copy of the lane, all segments on main) the
  lead is 77 ps.
- Isolated steps agree. In that copy, transitions after three or more equal bits cross the far end 1.868 ns after
  their launching ck1g edge on transistors, against 1.843 to 1.861 ns in the edges table. The model reproduces the
  table for steps after long runs (1.834 to 1.865 ns), but crosses 60 to 110 ps early after runs of three.
- So the model settles faster than the transistors after short runs. The model adds to each transition only what
  the output still has to move (note "Model step finals"), which is not the linear superposition of the step
  responses once a step starts before the previous one has settled.
- The transistor clock also carries 22.6 ps rms of crossing jitter from aggressor 2 on the neighbouring pair; the
  model's carries 16.7 ps and is anti-correlated with it (-0.49), because its aggressor edges sit 64 ps earlier
  against the clock.

## Attempts

1. The superposition as built: height 27.6 % and width 16.5 % off at tt, 10.7 % and 13.7 % at ss, 6.7 % and
   8.7 % at ff. model_eye_height is missed at tt and stays in `signoff/pending`.
2. The cause was traced to the edges block run, whose fifteen held segments leave `cursor_path` driving
   one segment's pass gates instead of sixteen, so every table column starts about 77 ps early (note
   "Timing of the link model against the transistor lane"). The superposition itself is exactly linear, and a
   PRBS run on transistors matches the superposition of the lane's own step to 1 ps in the median. With the
   edges run stepping all sixteen segments on main and the table scaled to one segment, a copy of the tree
   gave 3.4 % on height and 9.6 % on width at tt, with 0 errors in 306 bits at the codes it trained (post 4,
   phase 15). That change is not in the tree yet: it needs a segment count in `block_table edges` with its
   unit test and a rerun of the lane and model benches at every corner, and in that copy the aggressors'
   crossings moved to +66.7 ps against the DQ's, beyond the 50 ps of row aggressor_alignment.
