# Duty detectors that start from a rail

## What failed

Before the duty step no lane sends the clock pattern, so each lane's detector sits near a rail, about 50 % of duty error. The first search begins as soon as the lanes switch to the pattern, and after one settle time of 64 cycles (512 ns, five time constants of 100 ns) lane 0's detector still reads about 0.3 % low. In the logic bench's case duty_detector_from_rail, with lane 0's duty 0.15 % high at code 16, the walk took code 16 as below half and ended on code 16, where the settled detector gives code 15 (model on the synthetic tables, run /work/runs/dutylogic/nolead, a copy of the logic without the fix).

The model had hidden this at first: it started every detector settled at its path's duty, as if the lanes had sent the clock pattern since power-up, and the case passed on the faulty logic too.

## Cause

A settle time sized for one trim step is too short for a swing from the rail, and only the first path of the step starts that way, since every other lane sends the pattern while the paths before it are searched.

## Fix

The duty step waits four settle times of clock pattern on every lane before its first search (256 cycles at the reset settle, 20 time constants). The model now settles each detector at reset on what its line sends, which is no clock pattern. With both, the case trims lane 0 to code 15 (model, run /work/runs/dutylogic/lb5).

## The case under the nearer-code search

Once the duty search kept the nearer of two neighbouring codes, lane 0 at 0.15 % high gave code 16 from the settled detector as well as from the rail, so the case failed its own premise and no longer told the two apart (run /work/runs/h_d1/logic_after, failures = 1). Lane 0 now sits 0.275 % high at code 16. The settled walk ends on the pair of 15 and 16, whose mean is 0.025 % high, and keeps 15, while a walk misled by the rail ends on the pair of 16 and 17 and keeps 16.
