# Timestep too small at a ck1g breakpoint

## What failed

ngspice stopped the bench `serializer` at 31.5 ns with "Timestep too small; timestep = 5e-24", at the start of a ck1g fall. The bench `cursor_path` stopped the same way at 32 ns. It happened at tt with the sparse solver and with KLU, with a PULSE and with a PWL clock, and with the trapezoidal and gear methods.

## Cause

The step that the simulator tries is 5e-24 s, the rounding gap between the time it has reached and the breakpoint of the clock edge. Which edge it hits depends on the history of steps, so it moves with the maximum step and the start time of the clock.

## Fix

In `serializer` ck1g starts 0.1 ps after t = 0. In `cursor_path` the maximum step is 5 ps instead of 4 ps. Both benches run to the end at tt, ss and ff. An edit to either deck can bring the fault back, so a run that ends early must be read as this fault before anything else.
