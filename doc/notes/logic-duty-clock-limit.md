# Clock trim at the end of its range

## What failed

On the tt block runs of an earlier model run with a trial duty table (0.5 % a code, -0.72 % at code 16 from the cursor bench at tt), the clock path's 3σ mismatch of -4.1 % sent its trim from 16 to 25 in the duty step, and the clock step then had to cancel clkb sitting 46.6 ps early at the samplers. Its first pass measured three half codes, the gain of 4 steps a code asked for 6 more steps, and code 31 failed the training with FailClockEnd, although code 30 was within half a phase code of the centre (model, run /work/runs/dutylogic/realtt, fail code 10, no lane trained).

## Cause

The rule failed any correction that reached 0 or 31, while the step's correction is only as fine as the scan, half a phase code, and a gain a little above the channel's (3.5 steps a code on the long channel) overshoots by a step or two.

## Fix

The clock trim is held within 1 to 30 and fails only when it sits at a limit and the skew still asks for a whole phase code or more beyond it. The same run now ends with the clock trim at 30, a skew of 0 half codes and a timing margin of 0.394 UI (model, run /work/runs/dutylogic/realtt, trial duty table). A skew of eight phase codes, beyond the trim's reach, still fails with FailClockEnd in the logic bench's case clock_trim_end. The range of the trim itself is marginal for the clock path: 4.8 % of 3σ mismatch, the 0.7 % at code 16 and 2.6 % to cancel the clk/clkb skew at tt add up to 8.1 %, against the ±7.5 % the circuit is asked for.
