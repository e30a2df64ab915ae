# Logic and link model

The logic (`wphy_byte`, SystemVerilog, `rtl/`) and the bit-by-bit C++ link model (`model/`) follow the rules below, so that the transistor lane, the logic and the model agree on timing, sequences and figures. Each rule names the case that it prevents.

## Word interface and gearbox timing

- The gearbox launches d[7:0] from flip-flops on `clk_ser` (250 MHz), which is the same source as the bench clock `ck250` with rising edges aligned.
- Every input latch of the 8:4 stage closes on the falling edge of ck250, so d[7:0] may change anywhere from the previous falling edge plus hold to the next falling edge minus setup.
- The contract is that d[7:0] changes between 0.2 ns and 1.6 ns after the ck250 rising edge at the slice, at every corner. The flow script must hold the gearbox outputs to this window with output delays against ck250 (maximum 1.6 ns, minimum 0.2 ns). A 4 ns period alone would let a slow-corner arrival of 2.3 ns pass, and the two latch edges would then take different words.
- The lane bench drives even words at 0.2 ns and odd words at 1.6 ns after the ck250 rising edge, so both ends of the window are simulated in every lane run.

## PRBS7 checker

- The checker compares the returned decisions with the transmitted sequence and never predicts a bit from the bits received. A self-synchronising checker accepts a one-bit slip (the even sampler taking odd bits, reached by moving the clock 16 codes) and a dead link that returns all zeros, which satisfies the PRBS7 recurrence.
- Latency may vary only in whole 2-UI steps, so even bits must arrive on the even sampler.
- A stuck-at-0 case and a stuck-at-1 case are part of the logic bench, and both must end in a failure status, never in an error-free point.
- The lane's own comparison (`lane_measure`) follows the same rule.

## Seeds

- Each lane's PRBS7 generator starts from its own seed, spaced about 127/8 bits apart in the sequence, for training and for the margin estimate. With one seed for all lanes, every neighbour's edge coincides with the victim's and has the same polarity, so far-end crosstalk becomes a fixed shift and drops out of the simulated distribution.
- The logic bench checks that neighbouring lanes send different streams.

## Phase code for the byte

- The byte has one forwarded clock and so one phase code. Training chooses it from the overlap of all eight lanes' error-free phase ranges, at the centre of that overlap, with phase codes wrapping modulo 32.
- The model's timing margin is twice the smallest distance from that shared sampling instant to any lane's eye edge at the estimated 1e-12, not the widest eye of any lane.

## Training results

- Only pu and pd fail training at the ends of their range. Tap code 0 is an ordinary result, and the phase wraps modulo 32.
- Ties in the FFE search and the long-mode comparison break on the higher total error count. A search with no error-free point ends with its own fail status and leaves every segment parked.
- The FFE search steps in 1/12 on the 12-segment data set and then compares the winner, mapped to 16 segments, with its two nearest post settings in long mode.

## Duty trims

- Every cursor path's duty trim is set by the logic, never typed. The lanes' main paths and the clock path are trimmed from their detectors before ZQ, with every segment parked and every lane sending the clock pattern, and the clock path again in training from the samplers' own ranges. A bench that sets trims by hand would hide a logic that never moves them.
- A lane's detector reads its duty only while its line carries the clock pattern with the ones on rising ck1g edges. With the ones on falling edges it reads the negative, and the trim would run the wrong way, so the model computes the detector from the bits the logic actually sends.
- The clock trim compares each sampler's own error-free range, each found with the checker aligning on that sampler's bits alone. A shared alignment follows whichever sampler slips first and shrinks both ranges to their common part, which shows no skew.
- The model's TX duty is the duty table at the code the logic set plus each path's mismatch draw, and the duty it prints is what the trims leave.
