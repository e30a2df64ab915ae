# Unequal step finals in the block-run tables

The first run of the model bench at tt on the block runs (`signoff sim` of the bench `model`, schematic) failed training with fail code 6: no lane found an error-free point in the FFE search, and the last points of the byte showed 122 to 131 errors in 254 bits. On synthetic tables the same program trained every lane. The figures below are from the model on the tables of that tt run, the lone-lane ones from a phase scan of lane 4 with its neighbours taken off the ladder.

## Cause

The edges run measures its four steps one after another, 12 ns apart. The long channel's step still creeps at 12 ns (about 0.45 mV/ns a segment), so each step after the first carries the tail of the one before it. In the tt table the own-pair rise ends at +100.9 mV and the fall at -98.3 mV a segment, and `rise_even_m4` ends at +0.3 mV while the other three m4 columns end near zero.

The model summed every transition of the last 27 slots in full on top of the level of the oldest bit. A rise followed by a fall then left 2.6 mV a segment behind, 42 mV for 16 segments, and a PRBS window of about 13 transitions put the sample 0.2 to 0.3 V away from where it belonged. The forwarded clock's 1010 pattern added 13 of the m4 column's 0.3 mV a segment, 55 mV at offset 4. With a lone lane at pre 0, post 4 (a main of 12), no neighbours and no jitter, noise or offset, the nearest sample came within 45 mV of the threshold at the best phase code, where a peak-distortion sum of the same table gives 255 mV (an eye of 510 mV).

## Fix

- Each transition now adds only its remainder, the response less its own final value, on top of the settled level of the newest bit. An error in a final then stays with the transitions still in flight instead of adding up over the window.
- A rise and a fall between the same two levels must end equal and opposite, so before use the model takes half the sum of their finals out of both, as a ramp over the table (`balance_finals`). The own pair's finals become ±99.6 mV a segment, 1.3 % from each measured value.

After the fix the lone lane's nearest sample stays 268 mV from the threshold, and the byte trains at tt (phase 13, post 3 or 4 on every lane, no errors in the last point). The unit test "unequal finals of rise and fall neither add up nor stay" holds the level after five settled changes to the table's mean swing, and fails on the old sum by 31 mV.

The tables themselves could avoid the drift with longer gaps or by measuring each step from its own settled start; the block runs report it as `edges_tail_drift_mv` (0.99 mV at tt).
