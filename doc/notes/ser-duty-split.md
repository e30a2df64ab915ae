# Cursor path duty and the ck1g split

## What failed

The first `cursor_path` made ckn with one inverter and ckp with two, and drove out and outb from one mux through two inverters and an inverter more. In the bench `cursor_path` at tt the forwarded-clock pattern came out 3 % short of the ck1g low time. After the change of stack order in the muxes (the note "Mux stack order and data-dependent edge timing") the rise-to-fall error of the output moved from +9.6 ps at ss to -7.2 ps at ff.

## Cause

The input clock is single-ended, so each output edge follows a chain of inverting stages from one ck1g edge. When a corner makes the pmos weaker, every stage driven by a pmos slows down. The output edge after the ck1g rise and the one after the fall pass through different numbers of pmos-driven stages, so their delays part. The ckp and ckn paths also differed by one stage, which adds the same effect between the e and o halves.

The second error came from the mux. Its legs are two-high stacks, and their rise-to-fall ratio moved about three times as much over the corners as that of a plain inverter with the same delay.

## Fix

- ckp takes two equal stages and ckn three, with the middle one as slow as the outer two together. The pmos-driven and nmos-driven delays of each path are then equal, and both ck1g edges move alike.
- Two muxes, one on e and o and one on their complements, drive out and outb through equal chains.
- The first pre-driver stage is a stacked inverter whose series device is always on, so it tracks the mux and cancels its move.
- The widths were then trimmed from sensitivities taken at the three corners.

The bench `cursor_path` now gives duty errors of -0.24 % (tt), -0.13 % (ss) and -0.01 % (ff) on out for the forwarded-clock pattern, and the eight edge delays stay within 2.8 ps of their mean.
