# Reset release in the flow

rst_n is asserted asynchronously and released by the controller's synchroniser just after a clk_word rising edge. Every flop of the byte has an asynchronous reset, so the release is timed as a recovery check at each of about 5,900 flops, and the flow has to build rst_n as a tree.

## Failures

All figures are from the flow's own timing at the slow Liberty after placement, with ideal clocks (logic, no model or schematic involved).

- The first constraint gave rst_n the same 2.4 ns input budget as the other clk_word inputs. The falling-edge clk_ser flops (the gearbox's toggle samplers) recover at the falling edge 2 ns after the release edge, so the budget alone was larger than the check. Run `flow/w1` read -10.10 ns at `g_lane[6].u_lane.seen_q`.
- In that run the flow's slew and wire repair built rst_n as a chain: ten buf_16 in series, each driving 80 to 140 flops, about 1 ns a stage.
- With a budget of 1.0 ns the chain stayed (seven stages to `buffer_q`, -3.99 ns, run `flow/w3`). A fanout limit of 20 gave a tree of five levels, but the repair built it of clkdlybuf4s15_1 delay cells at 1.7 ns each (-4.80 ns, the placement of `flow/w3` repaired again in a separate openroad session). With the delay cells kept out, the tree was of buf_1 and buf_2 with transitions up to 1.5 ns (-3.56 ns at `buffer_q`, run `flow/w4`).

## Fixes

- rst_n has an input budget of 1.0 ns, one clock-to-Q of the synchroniser and its wire, instead of the 30 % of a period that the data ports get.
- Every clk_ser flop has its reset value at its D input until toggle_q first changes, at the first clk_word edge after the release: seen_q follows toggle_q, seen_last_q follows seen_q, load_q is their XOR, buffer_q loads only with load_q, and d_q copies buffer_q. The forwarded clock's toggle flop only starts ck250 a cycle later. Leaving reset one clk_ser cycle late therefore changes no state, and the SDC checks the recovery of every clk_ser flop from rst_n one clk_ser cycle later (multicycle 2, removal kept where it was). The clk_word flops keep the full check.
- The SDC limits fanout to 20 and transitions to 1.0 ns, and the flow keeps the kit's delay cells (clkdlybuf4s, dlygate4sd, dlymetal6s) out of buffering, so rst_n is built as a tree of sized buffers.
