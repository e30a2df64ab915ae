# Forwarded ck250

The byte forwards ck250 to the slice so that the gearbox window (d changes 0.2 to 1.7 ns after the ck250 rise, 0.2 to 1.6 ns before the window's late end moved) is held against the edge that reaches the slice, and the clock tree's insertion delay cancels. Four earlier forms failed.

## Toggle flops: ck250 inverted after reset

The first form was the XOR of two toggle flops on clk_ser, one on each edge. Reset holds both at 0, so ck250 is in phase with clk_ser only when the first edge after the release is a rising one. The system releases rst_n just after a clk_word rising edge, which is also a clk_ser rising edge, so the falling-edge flop toggled first and ck250 ran inverted. An Icarus run of `wphy_byte` (RTL, rst_n released 0.1 ns after a rising clk_ser edge, ck250 against clk_ser at 400 points 0.5 ns apart, clear of the edges) found all 400 wrong. With the falling-edge flop copying the rising-edge one, the same run found none wrong.

## Flop-launched ck250: d ahead of the clock

With both edges launched from flops, ck250 carries a clock-to-Q, the XOR and a port buffer for its 0.1 pF of load, while d carries a clock-to-Q and a small port buffer. After the clock tree (run `flow/bench1`, logic) d changed before ck250 at both corners, and the window's early end failed by 0.66 ns at the fast Liberty and 1.33 ns at the slow one, each timed in a session with that corner alone.

The flow's own repair made it worse. It times both corners in one session, where the generated clock's latency came from the slow corner against fast data: it read -3.15 ns on `d[55]` and added 180 hold buffers without meeting it. A fixed delay behind every d, set by hand, could not fit both corners either: with a strong ck250 port buffer and a clkdlybuf4s50_1 and a dlygate4sd3_1 behind each flop, the fast corner held its early end by 0.09 ns while the slow corner missed its late end by 0.32 ns, because the delay cells are 2.5 to 3 times slower at the slow corner and the window is the same at both.

## Gated clk_ser: the gate's branch early

ck250 was then clk_ser gated by an AND at a sink of the byte's clock tree, with its enable from a falling-edge flop. The tree builder took the gate's clock pin as a sink of its own and reached it about 1.0 ns (slow) and 0.33 ns (fast) ahead of the register leaves, so d was late at the slow corner, and d itself spread by 0.67 ns across the lanes there. After the clock tree of run `flow/bench2` the early end held at the fast corner by 0.13 ns, and the late end missed at the slow corner by 0.24 ns on `d[18]`.

## Root-aligned window: the tree in the way

With the rebuilt logic the window was first held against clk_ser at the port, as if the slice's ck250 shared the root edge. After the clock tree (run `flow2`, slow Liberty alone) d reached its port 2.87 ns after the root edge against 1.4 ns (1.6 ns less the clock uncertainty): 1.62 ns of clk_ser tree, 0.94 ns of clock-to-Q and 0.31 ns of port buffer. At the fast corner the same path is about 1.1 ns, so the spread between the corners alone is wider than the 1.4 ns window, and no launch edge can meet both. The window must be held against a forwarded clock.

## Fix

- ck250 comes from two clk_ser flops of the gearbox's own tree, the XOR of a toggle flop and a falling-edge flop that copies it, so it rises when the toggle changes and falls half a cycle later whatever the phase after reset. Both are ordinary sinks of the tree, so the tree's insertion delay cancels between d and ck250.
- d then changes about when ck250 rises, and each d is held behind it by delay cells. They were first put in after the tree by `flow/post_cts.tcl` and are now built and placed before global placement (section "Window cells placed by the ports"). ck250's gate is an xor2_2, its toggle flop a dfrtp_2 and its port driver a clkbuf_16, all kept from the repair. clkdlybuf4s50_2 was chosen because its delay is close for rising and falling edges (0.95 and 0.96 ns at ss_100C_1v60, 0.37 and 0.38 ns at ff_n40C_1v95 into 10 fF), where a dlygate4sd3_1 differs by 0.1 ns between its edges and spreads the window at the slow corner by twice as much.
- The window is in `flow/window.sdc`, read only in the timing sessions with one corner loaded, after routing. It declares ck250 a generated clock on its port whose latency runs through the toggle flop, and disables the copy flop's input to the XOR, since the timer cannot tell which input of the gate makes the rising edge.

On the placed block after the clock tree, a single dlygate4sd3_1 on each d left the early end 0.30 ns short at the slow corner and 0.25 ns at the fast one (run `flow3`, cells swapped in a separate session). With two clkdlybuf4s50_2 and the faster ck250 gate the early end held by +0.45 ns (slow) and +0.04 ns (fast), and the late end missed by 0.02 ns at the slow corner (run `flow5`, placement parasitics). The spread between the corners and between rising and falling edges is close to the 1.4 ns window, because a 5 % derate on four nanoseconds of path at the slow corner alone takes 0.3 ns of it.

## Late end moved to 1.7 ns

The serialiser's 8:4 inputs arrive at least 0.3 ns before the ck250 fall with the late end at 1.7 ns, against a latch setup of 135 ps at ss, so the late end was moved by 0.1 ns. The serializer bench now changes its odd words 1.7 ns after the ck250 rise, and serial_setup_slack reads 0.238, 0.226 and 0.247 ns at tt, ss and ff (schematic with the extracted cursor_path, runs ser/s1700_*), against 0.1. The early end stays at 0.2 ns, where serial_hold_slack is 0.077, 0.101 and 0.056 ns against 0.05. The placed block's late end at ss then holds by 0.08 ns.

## Late end moved to 1.8 ns

With the comparator decision registered (so the ZQ path no longer set the slow corner's worst slack), the clock tree of trial flow8 (core utilisation 30 %, placement parasitics, each corner alone) left two misses at ss: d[41] at the window's late end by 0.016 ns, with its flop's clock 0.16 ns later than the toggle flop's, and the trainer's odd_half_q into counting_q by 0.257 ns through the five-buffer tree that carried odd_half_q to every lane's checker. The spread of d against ck250 over the 64 bits was 0.48 ns at ss, and the early end at ff held by 0.04 ns, so no change of the delay cells fits both ends: a clkdlybuf4s25_2, s18_2 or s15_2 in place of the inserted stage met the late end at ss but broke the early end at ff by 0.10 to 0.15 ns, and dfrtp_2 flops for d gained 0.006 ns. The late end went to 1.8 ns, and the serializer bench's odd words with it: serial_setup_slack reads 0.138, 0.126 and 0.147 ns at tt, ss and ff (schematic with the extracted cursor_path, runs ser_r1_*), against 0.1, and serial_hold_slack is unchanged at 0.077, 0.101 and 0.056 ns. The trainer's sampler selection now comes from flops of its own, so odd_half_q drives only the sequencer.

## Early end at ff after routing

The first routed run on the present floorplan (trial flow9, utilisation 30 %, padded cells) met the late end at ss by 0.31 ns and missed the early end at ff by 0.114 ns (d[61]). Across the 64 bits the late-end slack at ss spans 0.31 to 0.82 ns and the early-end slack at ff -0.11 to +0.06 ns, so d against ck250 spreads by 0.5 ns between bits at ss and 0.17 ns at ff. The spread at ss comes from the wire to each bit's port on weak drivers: the latest bit's flop took 1.04 ns to drive its wire against 0.79 ns for the earliest, and its two clkdlybuf4s50_2 0.25 ns more. Routing moved ck250 later against d by 0.13 to 0.18 ns at both corners, against the estimate from the placed tree.

Attempts, each judged on the placed tree with placement parasitics (late-end slack at ss, early-end slack at ff):

| trial | d path | ss late | ff early |
|---|---|---|---|
| flow9 (routed) | flop, two clkdlybuf4s50_2 at the port | +0.31 | -0.114 |
| flow9 (placed) | same | +0.13 | +0.02 |
| flow10 | six clkdlybuf4s18_2 at the port | -0.98 | +0.10 |
| flow11 | six clkdlybuf4s18_2 and a buf_4 beside the flop, a clkdlybuf4s18_2 at the port | -1.61 | +0.31 |
| flow12 | dfrtp_4 flop, clkdlybuf4s25_2 and two clkdlybuf4s50_2 at the port | -0.73 | +0.24 |
| flow13 | clkdlybuf4s18_2 and two clkdlybuf4s50_2 spread along the line to the port | -0.35 | +0.16 |

Chains of the same cells inserted on flow9's tree in a separate session gave sums of the two slacks between -0.19 and +0.38 ns, whatever the cells (clkbuf_2, buf_1, clkdlybuf4s18_2, clkdlybuf4s25_2 or clkdlybuf4s50_2), because the bit-to-bit spread sets the sum. Six or more stages a bit were spread by the legaliser up to 75 um apart in the crowded rows by the ports, which made the slow corner worse (flow10, flow11), and the dfrtp_4 is slower than the dfrtp_1 at ss into a light load (1.06 ns). No chain held both ends with the routing shift taken into account, so the flow keeps flow9's two clkdlybuf4s50_2 and hold_slack_fast stays in `signoff/pending`. What would close it is a smaller spread: the 64 gearbox flops and the toggle flop placed together by the d and ck250 ports on one clock leaf, or the serializer's hold requirement eased so that the early end can move from 0.2 ns.

## Window cells placed by the ports

The spread between bits came from where the placer put the gearbox flops, up to 100 um from their ports, and from the weak cells that drove those wires. Two changes took it away.

- The lane chooses the byte for d a cycle ahead into a register of its own, so the d flop takes that register's output with no logic between (same bits on the same cycles, logic bench run logic_s1). The setup miss of trial flow14, the load select into d_q through weak buffers on a long wire, goes with it.
- `flow/window_place.tcl`, run before global placement, builds each bit's chain behind its flop and puts the flop and its chain in a block of sixteen rows above the ports, four chains a row in port order, with ck250's flops, gate and driver in the row below. The cells are firm. The gates and delay cells and the nets between them are kept from the repair, and the flops are not, because the repair must be free to buffer the reset net they share. ck250's copy flop then sits at the end of the reset tree, and its recovery is checked one falling edge later (it holds the toggle flop's reset value until the toggle first changes, so a late release only lengthens ck250's first high time).

Each trial was judged on its clock-tree database with placement parasitics, each corner alone (late-end slack at ss, early-end slack at ff, worst and best bit), then routed:

| trial | layout and chain | ss late | ff early | routed ss late | routed ff early |
|---|---|---|---|---|---|
| flow15 | eight rows, two clkdlybuf4s50_2 | +0.405 to +0.536 | +0.011 to +0.051 | | |
| flow16 | eight rows, two buf_1 and two clkdlybuf4s50_2 | +0.020 to +0.200 | +0.105 to +0.171 | +0.073 | +0.079 |
| flow17 | sixteen rows, two clkdlybuf4s50_2, a buf_1 and a clkbuf_4 | +0.219 to +0.283 | +0.085 to +0.114 | +0.257 | +0.072 |

The spread between bits fell from 0.5 to 0.06 ns at ss and from 0.17 to 0.03 ns at ff. In flow16 the port was driven by a delay cell, and the longest port wires (30 fF) made the last cell 0.16 ns slower, so a clkbuf_4 drives the port in flow17 and the block is narrower. Every cell tried in the chain added about three times as much delay at ss as at ff (buf_1, clkbuf_1, clkbuf_2, buf_2, dlygate4sd1_1, clkdlybuf4s15_1, clkdlybuf4s25_2, clkdlybuf4s50_1 and dlygate4sd3_1 in place of or beside the chain's cells, in a separate timing run on flow15's and flow16's trees), so the two ends cannot both gain, and the buf_1 sets the centre. Routing moved the window by less than 0.06 ns. Trial flow17 is the configuration in `flow/`, and its routed block meets every row of the flow.
