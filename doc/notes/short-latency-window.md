# Latency window of the short lane

## What failed

The first short-mode lane at ss (bench `lane_short`, schematic, run folder `short_ss` of the first three-corner pass) stopped in `lane_measure` with "no latency from 0 to 62 cycles aligns the decisions with the record; the best, 3 cycles, has 65 errors in 136 bits". The same run trained on the model with no error, and tt and ff passed with 0 errors in 130 bits.

## Cause

The link itself was fine. Read from the waveform directly, the latched decisions of all 66 usable cycles matched the sent PRBS7 with the even sampler on even bits.

`lane_measure` numbers clock cycles from the first clk edge in the waveform and looks for the latency in a window of cycles. The forwarded clock only starts toggling some nanoseconds after the slice powers up (first clk edge at 6.9 ns at ss, and a start-up edge at 3.2 ns at tt and 1.9 ns at ff), while the data reach the pads 1.1 to 1.7 ns after they launch at 4 ns on the short channel. So the first counted cycle already samples bit 2 at ss, which is a latency of -1 cycle, just outside the window of 0 to 62. The long lane reads 0 to 2 cycles on the same count, and its channel is about 0.4 ns slower.

| Corner | First clk edge | Latency found |
|---|---|---|
| tt | 3.22 ns | 1 |
| ss | 6.92 ns | -1 |
| ff | 1.95 ns | 1 |

## Fix

In short mode the bench moves the window to -8 to 54 cycles. It is still 62 cycles wide, so a one-bit slip of PRBS7 (63 or 64 cycles away) cannot align, and -8 covers a clock that starts as late as the end of the 12 ns warm-up. With the new window the same ss waveform gives 0 errors in 132 bits at a latency of -1, and tt and ff give exactly the figures they gave before. The long lane keeps its own window.
