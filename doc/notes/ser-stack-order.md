# Mux stack order and data-dependent edge timing

## What failed

With the clock switches of the mux legs next to the output and the data switches on the rails, the edges of a data stream in the bench `cursor_path` at ss spread by 21 ps among edges of one kind, with the inputs 330 ps after the ck1g source edge.

## Cause

When the data switch of a leg is off, the node between it and the clock switch floats. It keeps the level it had when the leg was last on, which depends on the earlier bits. When the leg is selected again, that node shares its charge with the mux output during the edge.

## Fix

The data switch now sits next to the output and the clock switch on the rail. The floating node is then behind an off data switch, away from the output. With the same sizes and input timing the spread at ss fell to 8 ps. The delay grew by about 30 ps at tt, which the trim of the widths took back in balance but not in delay.
