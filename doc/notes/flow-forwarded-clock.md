# Forwarded ck250

The byte forwards ck250 to the slice so that the gearbox window (d changes 0.2 to 1.6 ns after the ck250 rise) is held against the edge that reaches the slice, and the clock tree's insertion delay cancels. ck250 is now clk_ser gated by an AND at a sink of the byte's clock tree, with its enable from a falling-edge flop. Two earlier forms failed.

## Toggle flops: ck250 inverted after reset

The first form was the XOR of two toggle flops on clk_ser, one on each edge. Reset holds both at 0, so ck250 is in phase with clk_ser only when the first edge after the release is a rising one. The system releases rst_n just after a clk_word rising edge, which is also a clk_ser rising edge, so the falling-edge flop toggled first and ck250 ran inverted. An Icarus run of `wphy_byte` (RTL, rst_n released 0.1 ns after a rising clk_ser edge, ck250 against clk_ser at 400 points 0.5 ns apart, clear of the edges) found all 400 wrong. With the falling-edge flop copying the rising-edge one, the same run found none wrong.

## Flop-launched ck250: d ahead of the clock

With both edges launched from flops, ck250 carries a clock-to-Q, the XOR and a port buffer for its 0.1 pF of load, while d carries a clock-to-Q and a small port buffer. After the clock tree (run `flow/bench1`, logic) d changed before ck250 at both corners, and the window's early end failed by 0.66 ns at the fast Liberty and 1.33 ns at the slow one, each timed in a session with that corner alone.

The flow's own repair made it worse. It times both corners in one session, where the generated clock's latency came from the slow corner against fast data: it read -3.15 ns on `d[55]` and added 180 hold buffers without meeting it. A fixed delay behind every d, set by hand, could not fit both corners either: with a strong ck250 port buffer and a clkdlybuf4s50_1 and a dlygate4sd3_1 behind each flop, the fast corner held its early end by 0.09 ns while the slow corner missed its late end by 0.32 ns, because the delay cells are 2.5 to 3 times slower at the slow corner and the window is the same at both.

## Fix, and what is left

- ck250 = clk_ser AND an enable. The clock tree builder treats the gate's clock pin as a sink and builds it a short branch from the same root, so ck250 leaves the tree close to where the gearbox flops do, and d follows it by the flops' clock-to-Q and port buffer.
- The enable comes from a falling-edge flop that copies a clk_word flop set once after reset, so it never changes while clk_ser is high, and ck250 starts only after a clk_word edge has seen the release (note "Reset release in the flow").
- The window is no longer in the flow's SDC. `flow/window.sdc` declares ck250 as a combinational generated clock on its port and holds d to it, and `flow/run.sh` reads it only in the timing sessions with one corner loaded, after routing. The flow therefore repairs nothing against a mixed-corner ck250.
- The tree builder leaves ck250's port net alone, and after the tree its port buffer was a buf_1 on 0.1 pF (0.68 ns at the fast corner, 1.53 ns at the slow one). `flow/post_cts.tcl` now sets that buffer to a clkbuf_8 and every d port buffer to a buf_4 and keeps them from the repair.

After the clock tree of run `flow/bench2` (logic, placement parasitics, each corner alone, with those port cells set in a separate openroad session), the early end held at the fast corner by 0.13 ns, and the late end missed at the slow corner by 0.24 ns on `d[18]`. The gate's branch reaches the AND about 1.0 ns (slow) and 0.33 ns (fast) ahead of the register leaves, which puts d late at the slow corner, and d itself spreads by 0.67 ns across the lanes there (clock leaves and wires to the bottom edge). The late end therefore still needs either a balanced branch for the gate or the gearbox flops of every lane placed by the d pins; the window ends are not moved.
