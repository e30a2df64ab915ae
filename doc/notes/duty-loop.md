# Duty loop on transistors

## Design

The bench `duty_loop` runs wphy_duty in Icarus through d_cosim, with one input vector and one output vector, as the ZQ bench does. The FSM's code drives the trim pins of one clock-pattern cursor_path on its 16-leg segment load through kit buffers, duty_det averages the path's outputs, and zq_cal's chopped comparator reads the detector bus with duty_on high. The logic clock is 125 MHz and settle is 3 cycles, so a code costs 10 cycles. The run stops 12 ns after done rises and reads the code from the trim pins and the duty of out over the last 8 ns.

ck1g comes from the cursor_path bench's own buffer. Behind the lane bench's kit clkbuf_8 the clock is high 51.8 % of the period at tt, the loop must cancel that as well, and the walk took more than four codes, which doubled the run.

## Design failures met

### Every clock edge counted twice

In the first runs the comparisons came 24 and 32 ns apart, where settle 5 asks for 56 ns, and the walk took codes 18 and 19 as below half after code 17 had tied, because the detector had not settled (run duty/loop_tt). The adc_bridge passes an input through the unknown state while it crosses between its two thresholds, and in Verilog 0 to x and x to 1 are both rising edges, so the FSM saw two clock edges for each one. The wrapper now takes an input as 1 only when it is 1, and the comparisons are 56 ns apart at settle 5, as in Icarus alone. The ZQ bench's wrapper read its inputs the same way and saw the same two edges (checked with its FSM in a bare d_cosim deck), so its settle was half the number it was given. It now reads them as the duty wrapper does: at tt the loop takes 612 ns instead of about half that, and lands on the same codes, pu 20 and pd 21, with 49.33 and 50.59 Ω (schematic legs, run me/zq_tt).

## Result

At tt the walk decided code 16 below half, code 17 a tie and code 18 above, and ended on code 17 after 276 ns. Out was then high 50.02 % of the period; against the ck1g edges the path's own duty error is +0.49 %, which cancels the buffer's ck1g, high 50.47 % of the period. The run costs 440 CPU seconds (cursor_path schematic without the wire loads that its drawn layout now carries, `signoff sim` of duty_loop at tt, run duty/loop4_tt).

On the extracted cursor_path the walk ends on code 17 again after 276 ns, with out high 49.61 % of the period (residual_duty_pct -0.39 %, row duty_loop_residual, ±0.5 %) and the path's own error +0.09 % against the ck1g edges, for 608 CPU seconds (`signoff run` of a configuration holding the two duty benches, run me/dutycfg).
