# Logic bench

The bench `logic` runs the Icarus reset test of `wphy_byte` and then `build/bin/logic_bench`, which puts the Verilated logic inside the C++ link model (the `Harness` and `ByteLink` of the model) and runs one case after another, each from reset with its own link. Every case states what the logic must do and the bench checks it against the logic's registers, its select outputs and the link. A case that misses any of its checks is counted in `failures`, and its line in `cases.log` (and on stderr) gives the first eight reasons. The program stops with a non-zero exit only when it cannot run, for example on a missing or garbled table.

The link runs under the model's own assumptions (2 ps rms jitter, 1 mV noise, sampler offsets up to 20 mV, the TX and RX duty errors), so the lanes' ranges differ from one another. The ZQ comparator has no offset.

## Synthetic tables

The cases use block-run tables that `tests/cases/logic/make_tables.py` writes into the run folder each time the bench runs, so that each case knows where the eye is and runs fast. Only the script is kept in the tree.

| File | Contents |
|---|---|
| edges.txt, edges.keys | one segment's far-end step: 1 ns of flight, a 100 ps raised-cosine edge carrying half the swing and an 800 ps first-order tail carrying the rest; 25 mV a segment; no coupling between pairs; bit 0 launched at 2 ns; trim codes 31 and 31 |
| legs.txt | one pull-down leg crosses 800 Ω between codes 31 and 32 in 1 % steps, and the pull-up is a third of a step weaker, so ZQ ends at pu 31 and pd 31 |
| clock.keys | clk at 0.8125 ns, which puts the byte's error-free codes at 10 to 21 |
| clock_wrap.keys | the same clock 18 codes earlier, so the codes run from 28 across 0 to 7 |
| sampler.keys | aperture at 20 ps, 15 ps wide |

The tail gives strong post-cursor ISI and there is no precursor, so the search prefers pre 0 and a post tap of 2 to 5.

## Cases

| Case | Set-up | Expected |
|---|---|---|
| trained_byte | long-mode training | done, fail 0, codes loaded, trim at the table's codes, taps and phase as the logic's own error counts give them by its rules, phase inside every lane's range and at the centre of the overlap, no errors at the trained codes, loop delay as the link's timing gives it |
| zq_open, zq_short | ZQ resistor of 1 TΩ or 1 mΩ | fail 1 (pd at an end), no step after ZQ, pu untouched, every data and clock segment side parked |
| comparator_stuck_low, comparator_stuck_high | comparator offset of -10 V or +10 V, which holds zq_high at 0 or 1 through the chop | as above |
| pre_zero_optimum | the trained_byte run | pre 0 on every lane, and for every lane the best pre 0 setting scores more error-free points than any pre 1 or pre 2 setting |
| eye_across_code_0 | training with clock_wrap.keys | as trained_byte, and the overlap holds codes 31 and 0 |
| no_eye_stuck_low, no_eye_stuck_high | every lane's segments held at -16 or +16 after each cycle, so the samplers see a constant line | fail 6, the whole search of 5,184 points run, no lane error-free at any point, everything parked |
| no_eye_dead_clock | samplers run under override first, then the forwarded clock is taken off the link for training | as above, with each sampler frozen at its last decision |
| one_bit_slip | under override, PRBS checked at each of the 32 codes | some code is error-free in every lane, its loop delay is as the timing gives it, and 16 codes later (one UI, the even sampler on the odd bits) every lane counts errors |
| lane_streams | after reset with CTRL.prbs, and through the trained_byte run | reset seeds as the register table gives them, each lane's line bits PRBS7 of its seed from the same bit, and every pair of neighbours differing in at least a quarter of 254 bits, after reset and every 4,096 cycles of training |
| full_search_time | the trained_byte run | BITS_PER_POINT 254, TIMEOUT_FFE 4,096, all 5,184 search points run, and steps 3 and 4 inside 4,096 x 256 cycles |
| ffe_timeout | TIMEOUT_FFE of 2 | fail 4 after 512 to 514 cycles of search, no later step, everything parked |

## Judging a training

The harness opens a point at every change of the link's settings. A real point lasts SETTLE + ceil(BITS_PER_POINT / 16) + 13 cycles, and the errors read at its end belong to it. The one-cycle stretch between two settings and the run finder's wait after the scan also open points, and those carry the previous point's errors. The bench therefore keeps only points of that length (one more where the logic holds the settings through the step change), and checks that they come in the order that "Logic of the byte" (section Training) gives: 18 tap settings of 32 codes and 9 offsets, three candidates of 32 codes, and the 32-code scan.

From the logic's own counts it then rebuilds each lane's choice by the same section's rules: most error-free points, then the higher total, an earlier setting on a full tie, the mapping to 16 segments, the comparison with the mapped post kept on a tie, the longest circular run of each lane, their overlap and its centre rounded down. `model/logic_reference.cpp` holds these rules and `tests/model/test_logic_reference.cpp` tests them on known masks and scores in both orders.

The loop delay comes from the link's timing alone. Returned bit m of clock period p is 2p + 32 + s, and the even sampler takes line bit 2p + floor((t_sample - launch_s - t_cross) / UI), so the checker must find D = 32 minus that slot. A checker that took odd delays, or read its latency in other steps, is caught here as well as by one_bit_slip.

## Results

From the model, `signoff sim signoff/wphy.toml logic` (no corner, the synthetic tables):

| Figure | Value |
|---|---|
| cases, failures | 14, 0 |
| reset_unknown_outputs | 0 |
| training, CTRL write to done | 197,345 cycles |
| FFE search and comparison | 195,381 cycles, against 1,048,576 for the reset time-out |
| trained phase, overlap | 15, codes 10 to 21 |
| phase with clock_wrap.keys, overlap | 1, codes 28 to 7 |
| trained taps | pre 0 on every lane, post 2 to 5 |
| loop delay | 36 line bits (LATENCY_n = 10) |
| errors one UI after a clean code | 128 or more in every lane |
| CPU | 43 to 50 s on the shared machine |

The planted fault `tests/faults/fault_logic.patch` makes the checker try its latency candidates in one-bit steps. On a copy with it applied the bench printed failures = 4 of 14 cases. one_bit_slip found every lane error-free 16 codes after each clean code, and trained_byte, pre_zero_optimum and eye_across_code_0 found the loop delay misread and the training failing on no overlap.

## Not covered

Short mode, a start in margin or calibrate mode, the phase time-out, fail 7 (no overlap, which identical lanes cannot reach), a pu at a range end after a good pd, and lanes left out of LANES are not cases of this bench. The ZQ time-out (fail 3) cannot be reached by a healthy FSM.
