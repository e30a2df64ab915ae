# Latch check of the synthesis

## What failed

A copy of the RTL with an incomplete `always_comb` (the run mask of `wphy_arc` assigned only for even lengths) went through Yosys with `read_slang` and reported no latch cell. The latch count alone would have passed it.

## Cause

The slang frontend turns an always_comb that does not assign on every path into a multiplexer that feeds back its own output, a combinational loop, rather than a latch. Only an `always @*` block goes through Yosys's own process passes and becomes latch cells.

## Fix

The `rtl` target runs `check -assert` after generic synthesis, which fails on any logic loop, and it still counts latch cells and fails on any. Both faults were run in copies of the tree. The incomplete always_comb failed with 32 problems in `check -assert` and 0 latch cells, and the same code in `always @*` failed with 32 latch cells. Neither left a netlist behind.
