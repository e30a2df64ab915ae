# Storage node settling in ser2_latch_mux

## What failed

With minimum input stages (0.42 um nmos, 1 um pmos) the storage nodes of `ser2_latch_mux` took about 100 ps to cross half the supply at tt after a data edge. The bench `ser2_latch_mux` found no setup time inside its 120 ps sweep, even at tt.

## Cause

The storage nodes s0 and s2 drive the gates of the output mux as well as the output inverter and the keeper, about 6 fF, through a two-high stack.

## Fix

The input stages went to 0.6 um nmos and 1.4 um pmos, and the mux legs to 0.5 and 1.2 um. The bench `ser2_latch_mux` now gives a setup time of 95 ps at tt and 135 ps at ss. The 8:4 inputs arrive at least 0.4 ns before the ck250 fall, so the serialiser keeps 0.33 ns of setup slack at ss.
