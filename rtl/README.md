# Logic of the byte

`wphy_byte` is the synthesisable logic of one byte: a register block, one ZQ calibration FSM (`wphy_zq`), one duty-trim search (`wphy_duty`), one training sequencer (`wphy_train`, with the run finder `wphy_arc`) and eight lanes (`wphy_lane`). Each lane holds its word register, a PRBS7 source, the 16:8 gearbox, a checker (`wphy_check`) and the select map of its 16 segments (`wphy_segments`). Shared types, fail codes and the PRBS7 step are in the package `wphy_pkg`. Everything runs on `clk_word` except the gearbox, which runs on `clk_ser`.

Training is byte-wide. The byte has one pair of impedance trim codes, one clock duty trim and one phase code, and every lane keeps its own duty trim, taps, seed, error counter and latency.

## Ports

| Port | Dir | Width | Clock | Meaning |
|---|---|---|---|---|
| clk_word | in | 1 | | 125 MHz |
| clk_ser | in | 1 | | 250 MHz, rising edges aligned with clk_word |
| rst_n | in | 1 | | asserted asynchronously, released just after a clk_word rising edge |
| reg_addr, reg_wdata, reg_we | in | 6, 16, 1 | clk_word | register write on the rising edge |
| reg_rdata | out | 16 | clk_word | the register that reg_addr named at the last rising edge |
| word | in | 8 x 16 | clk_word | user word of lane l at [l*16 +: 16], bit 0 first on the line |
| rx_word | in | 8 x 16 | clk_word | returned decisions of lane l, bit 0 earliest, bit 2k from the even sampler |
| d | out | 8 x 8 | ck250 | lane l at [l*8 +: 8], d[0] first, changes 0.2 to 1.8 ns after each ck250 rising edge |
| ck250 | out | 1 | | forwarded copy of clk_ser for the slice's 8:4 stage, launched from clk_ser flops |
| sel | out | 8 x 32 x 3 | static | lane l, side s at [(l*32+s)*3 +: 3]; s = 0 to 15 is side P of segment s, 16 to 31 side N |
| clk_sel | out | 8 x 3 | static | clock segment k side P at [k*3 +: 3], side N at [(4+k)*3 +: 3] |
| pun, pd | out | 6, 6 | static | trim codes, pull-up active-low (pun = ~pu) |
| phase | out | 5 | static | forwarded-clock phase code |
| zq_pd_on, zq_pu_on, zq_swap, zq_strobe | out | 1 each | clk_word | replica enables (one-hot), comparator chop and comparator clock |
| zq_high | in | 1 | clk_word | comparator output, 1 when its + input is above its - input |
| trim_main | out | 8 x 5 | static | duty trim of lane l's three data cursor paths at [l*5 +: 5] |
| trim_clock | out | 5 | static | duty trim of the clock-pattern cursor path |
| duty_sel | out | 4 | static | detector on the bus: 0 to 7 a lane's main path, 8 the clock path, 15 none |
| duty_on | out | 1 | static | the comparator reads the detector bus instead of the ZQ nodes |

Every output comes from a flop or from static logic on flops, and every flop has an asynchronous reset, so no output is unknown after reset (Icarus reset test). Nothing depends on X.

## Gearbox and latency

The lane registers its word (PRBS7 or `word`) on clk_word. The clk_ser side copies it on the clk_ser edge in the middle of the clk_word cycle and sends bits [7:0] in the clk_ser cycle that starts with the next clk_word edge and bits [15:8] in the one after. That middle edge is found by sampling a clk_word toggle flop on every rising clk_ser edge, and a load select is registered for the whole clk_ser cycle before the middle edge. At a shared edge the sample must be the toggle's value from before the clk_word edge. The flow's hold check from clk_word to clk_ser holds that in silicon, and the model's harness and the Icarus test raise both clocks in one time step, which gives the same. The byte for d is chosen a cycle ahead into a register of its own, and the d flops take that register's output with no logic between, because the flow places them by the d ports, far from the rest of the lane (the new word's low byte goes in at the middle edge and its high byte is held for the cycle after). The word register and the gearbox then meet on full 4 ns paths, with no falling-edge flop. An earlier form sampled the toggle on falling clk_ser edges, and after the clock tree that half-cycle path missed by 0.7 ns at the slow corner, because the clk_word tree is about 1 ns deeper than the clk_ser tree.

Number the line bits n = 8e + j for d[j] after clk_ser rising edge e, and the returned bits m = 16w + j for rx_word[j] registered at clk_word rising edge w, with e = 2w on a shared edge. Returned bit m must then be line bit m - D, and the checker finds D as long as it is even and 16 ≤ D ≤ 140. LATENCY_n reads k = (D - 16) / 2. Inside, the checker tries 63 latencies of 48 + 2k bits from the lane's PRBS7 state to the rx register, one a cycle, k = 0 to 62. It generates the expected bits from that state, stepped to each candidate's latency, and compares them with the live window of the last two rx words, so a point can be checked only while the lanes send PRBS7 from their own state. A 126-bit span stays under the 127-bit period of PRBS7, so a one-bit slip (odd D) aliases outside the window and counts errors. One sequencer steps the search and the count for all eight lanes, and each lane keeps its own expected state, score, best candidate and error count. Each sampler's mismatches in the newer word are counted in two halves of four bits, and the halves are added into the score in the next stage, so that the expected stream's XOR tree and one four-bit count fit a clk_word cycle at the slow corner; the score is the same in every cycle as with one eight-bit count.

## Registers

Registers are 16 bits, written on a clk_word rising edge with `reg_we`. Read data is registered, so reg_rdata shows the register that reg_addr named at the last rising edge. Unlisted addresses read 0.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x00 | CTRL | [0] start, [2:1] mode, [3] override, [4] prbs | 0x0000 | read-write, start reads 0 |
| 0x01 | STATUS | [3:0] step, [4] busy, [5] done, [9:6] fail, [10] loaded | 0x0000 | read-only |
| 0x02 | TRIM | [5:0] pu, [13:8] pd | 0x2020 | writable under override, loaded by ZQ |
| 0x03 | PHASE | [4:0] phase code | 0 | writable under override, loaded by training |
| 0x04 | OFFSET | [3:0] signed offset code, reads sign-extended | 0 | writable under override, clamped to -4 to +4 |
| 0x05 | LANES | [7:0] lanes taking part | 0x00FF | read-write |
| 0x06 | SETTLE | [7:0] words settled before each point, [11:8] ZQ settle cycles, [15:12] clock trim steps of half a phase code in the centring, 0 = none | 0x4408 | read-write, ZQ settle 0 acts as 1 |
| 0x07 | DUTY | [7:0] settle cycles of a duty comparison, [11:8] clock trim steps a phase code, [13:12] clock passes at most, less one, [14] skip the clock step, [15] skip the duty step | 0x3440 | read-write, settle 0 acts as 1 |
| 0x08 + n | TAPS_n | [1:0] pre, [6:4] post of lane n | 0 | writable under override, loaded by training |
| 0x10 + n | ERRORS_n | [15:0] errors of lane n in its last point, saturating | 0 | read-only |
| 0x18 + n | SEED_n | [6:0] PRBS7 seed of lane n | see below | read-write, 0 is written as 1 |
| 0x20 | TIMEOUT_ZQ | units of 256 cycles a ZQ step, 0 = no limit | 4 | read-write |
| 0x21 | TIMEOUT_FFE | units of 256 cycles for search and comparison, 0 = no limit | 4096 | read-write |
| 0x22 | TIMEOUT_PHASE | units of 256 cycles for scan, centring and last point, 0 = no limit | 64 | read-write |
| 0x23 | BITS_PER_POINT | bits counted a point, rounded up to whole words | 254 | read-write, writes under 254 give 254 |
| 0x24 | TIMEOUT_DUTY | units of 256 cycles for each path's duty search, 0 = no limit | 16 | read-write |
| 0x25 | TIMEOUT_CLOCK | units of 256 cycles for the clock step, 0 = no limit | 192 | read-write |
| 0x26 | CLOCK_SKEW | [5:0] odd less even eye centre of the last clock pass, half phase codes, reads sign-extended | 0 | read-only |
| 0x27 | DUTY_PATH | [3:0] path of the last duty search, 0 to 7 a lane, 8 the clock path | 15 | read-only |
| 0x28 + n | LATENCY_n | [5:0] k of lane n in its last point, D = 16 + 2k | 0 | read-only |
| 0x30 + n | TRIM_MAIN_n | [4:0] duty trim of lane n's cursor paths | 16 | writable under override, loaded by the duty step |
| 0x38 | TRIM_CLOCK | [4:0] duty trim of the clock-pattern cursor path | 16 | writable under override, loaded by the duty and clock steps |

Mode is 0 long, 1 short, 2 margin, 3 calibrate. Step is 0 idle, 1 ZQ pull-down, 2 ZQ pull-up, 3 FFE search, 4 long-mode comparison, 5 phase scan, 6 centring and last point, 7 duty trims, 8 clock trim. Done is set when a training ends, good or failed, and cleared by the next start. Loaded is set when training has loaded taps and phase, and cleared by the next start.

The reset seeds are the PRBS7 states 16n bits after seed 0x01, so lane n sends lane 0's sequence one word ahead per lane: 0x01, 0x14, 0x16, 0x3E, 0x12, 0x6F, 0x4B, 0x15. The seed is the seven bits before bit 0, newest in bit 0, as in the measurement code's Prbs7. A seed of 0 is refused because it sends all zeros, which a dead link returns.

With CTRL.prbs set and training idle, every lane sends PRBS7 from its seed and the checker runs points back to back, so ERRORS_n and LATENCY_n always hold the last complete point. With it clear, lanes send `word` once training is idle.

### Use

- Train: write CTRL = 0x0001 (long mode, start). Poll STATUS until done (bit 5) is set. Fail (bits 9:6) is 0 on success and loaded (bit 10) is then set.
- Read the codes: TRIM gives pu [5:0] and pd [13:8], PHASE the byte's phase, TAPS_n pre [1:0] and post [6:4] of lane n on 16 segments, TRIM_MAIN_n and TRIM_CLOCK the duty trims. ERRORS_n and LATENCY_n belong to the last point, which runs at the trained codes.
- Set codes by hand: write CTRL with override (bit 3) and the mode, then TRIM, PHASE, TAPS_n, OFFSET, TRIM_MAIN_n and TRIM_CLOCK. Under override these drive the outputs directly and no segment is parked by the training state. CTRL.start is ignored under override.

## Modes and segment map

Select codes are 0, 6 and 7 park, 1 main, 2 pre, 3 post, 4 high and 5 low. Data segments use the same code on both sides, because the cursor paths give each side its own polarity.

| Mode | Data segments of each lane | Clock segments |
|---|---|---|
| long | pre on segments 0 to pre-1 (pre 0 to 3), post on 16-post to 15 (post 0 to 7), main on the rest | 1 on all |
| margin | data set 0 to 11: pre on 0 to pre-1 (at most 2), post on 12-post to 11 (at most 5), main on the rest; offset set 12 to 15 as below | 1 on all |
| short | pre on 0 to pre-1 (at most 3), main up to 7, 8 to 15 parked, no post | 0 and 1 at 1, 2 and 3 parked |
| calibrate | all parked | all parked |

In margin mode TAPS_n are read as codes of the 12-segment data set and clamped to those limits. An offset code c drives |c| segments from 12 up: side P high and side N low for c > 0, the reverse for c < 0. The unused offset segments are held in pairs, one with both sides high and one with both sides low, so the impedance and the common mode stay put. At c = ±1 and ±3 one unused segment is left without a partner. Held, it would move the common mode by about 56 mV with no DC path at the termination to take it, and parked, it would raise the impedance by 1/15. We send main on it instead (segment 15), so it joins the data set. The impedance and the common mode are unchanged and only the data swing grows by one segment (13 of 16 instead of 12) at the odd codes, which the margin bench must count when it reads the offset steps.

| Offset code | 12 | 13 | 14 | 15 |
|---|---|---|---|---|
| 0 | high, high | low, low | high, high | low, low |
| +1 | high, low | high, high | low, low | main |
| +2 | high, low | high, low | high, high | low, low |
| +3 | high, low | high, low | high, low | main |
| +4 | high, low | high, low | high, low | high, low |

Negative codes swap high and low on the active segments only (side P first in each cell).

Every data and clock segment is parked after reset, after a failed training and during a training's duty and ZQ steps, until training has loaded codes, unless override is set. A lane outside LANES stays parked unless override is set.

## Training

CTRL.start runs the sequence of the mode written with it. Every mode begins with the duty trims unless DUTY[15] is set. Long mode then runs every step below, short mode runs ZQ, the clock trim and steps 5 and 6 with pre 0 and post 0 in the short map, and margin and calibrate modes run ZQ only. DUTY[14] leaves the clock trim out. Each point changes the link, waits SETTLE words, tries the 63 latency candidates one a cycle in every lane, and then counts errors over BITS_PER_POINT bits in every lane at once. The list is in order of execution, with the STATUS step in parentheses.

1. Duty trims (7). `duty_on` is set, every segment is parked and every lane sends the clock pattern (d = 0x55, so even line bits are 1). After four DUTY settle times, because a lane's detector starts from a rail when its lane has sent no clock pattern, `wphy_duty` trims each participating lane's main path in turn (`duty_sel` = lane) and then the clock path (`duty_sel` = 8). A path's trim follows its search, so it holds the result, or the last trial of a failed search. The search is described below.
2. ZQ pull-down (1). `zq_pd_on` is set and pd is found by a 6-bit successive approximation, run with zq_swap 0 and then 1. The decision is above = zq_high ^ zq_swap, and above raises pd. The mean of the two runs, rounded half up, is kept.
3. ZQ pull-up (2). `zq_pu_on` is set (and `zq_pd_on` cleared) and pu is found the same way against the new pd. Above lowers pu.
4. FFE search in margin mode (3). All lanes take every (pre 0 to 2, post 0 to 5) together and, for each, every phase 0 to 31 and offset -4 to +4. A setting scores its error-free points, and the higher total error count breaks a tie, because with as many error-free points its eye closes more sharply beyond them, so its crossings spread less and the patterns that PRBS7 lacks close it less (note "FFE ties on the statistical eye"). A full tie keeps the earlier setting (pre first, then post, both ascending).
5. Long-mode comparison (4). The winner maps to 16 segments as pre16 = round(pre x 16/12) and post16 = round(post x 16/12), half up (pre 0, 1, 3 and post 0, 1, 3, 4, 5, 7). It is compared with post16 - 1 and post16 + 1 where legal, each by a scan of the 32 phase codes, on most error-free codes and then highest total. The mapped post goes first, so a full tie keeps it.
6. Clock trim (8), at each lane's final taps and the other codes as step 7 uses them. It is described below.
7. Phase scan in long mode (5) at each lane's final taps, giving each lane's error-free codes.
8. Centring (6). Each lane's range is its longest circular run of error-free codes (modulo 32, ties to the run that ends first counting from code 0). The byte's code is the centre of the longest circular run of the overlap of all participating lanes' ranges, rounded down, and 16 if every code is in the overlap. A run of an even number of codes has its centre between two codes, and the clock trim then supplies the half code (below). The last point then runs at the trained codes and the codes are loaded.

Through the AC-coupled clk_rx a trim step moves both sampler clocks, by about 0.39 and 0.61 of its duty step on the long channel (the model's crossing gains at tt, ss and ff), and their spacing by only 0.20 to 0.22 of it. The trim is thus mainly a fine delay of the byte's sampling instant, a few picoseconds a step. No trim code moves an edge earlier: codes above 16 delay the edges after a ck1g rise and codes below 16 those after a fall, so a move towards 16 brings the clocks earlier and a move away from it later. When the overlap's run is even and SETTLE[15:12] is not 0, the centring takes the later of the two middle codes and moves the clock trim towards 16 by SETTLE[15:12] steps, stopping at 16. A trim of 16 keeps the earlier code and moves up by that many steps, to 31 at most. The reset value of 4 steps is half a phase code, 15.6 ps, at about 4 ps a step of the sampler clocks at tt next to the trims that the clock step leaves (codes 18 to 26; the byte on the model at tt gave its best margin 8 steps apart at neighbouring phase codes). TRIM_CLOCK then reads the centred trim, and CLOCK_SKEW still shows the clock step's last pass.

### Duty search

`wphy_duty` walks the trim of one path from code 16, one code at a time. Each code gets two comparisons, zq_swap 0 and then 1, each after DUTY[7:0] settle cycles (a swap waits too, for the comparator inputs), so a code costs 2 (settle + 3) cycles: settle, strobe, a cycle in which the decision is registered at the zq_high input, and the decision itself. With above = zq_high ^ zq_swap, a code is above half when both say above, below half when both say below, and a tie otherwise, because the comparator's offset is then larger than the detector's signal. The walk goes down from 16 until it finds a code below half, and then, unless it has already passed a code above half, up from 17 until it finds one. The tie band lies between the highest code below and the lowest code above. A walk that must step past 0 or 31, or a result of 0 or 31, fails.

| Walk ends with | Then | Result |
|---|---|---|
| the highest code below and the lowest above two or more codes apart | nothing | the floor of their mean, the centre of the tie band |
| the two codes neighbours (above = below + 1) | one more chopped comparison with the trim alternating between them | lower code if the pair reads above half or ties, upper code if it reads below half |

When the two codes are neighbours, the trim alternates between them on every cycle for the settle time and for the swap that follows, so the detector's RC average settles to the mean of their two duties, and the pair costs one more comparison. If the mean is above half, the upper code lies farther from half, so the lower one is kept. Otherwise the upper one is kept. A pair whose two chopped decisions disagree keeps the lower code, as a single code's tie would. The `code` output alternates during the pair, and `trim_main` or `trim_clock` follows it while the path is searched.

The alternation changes the trim on the falling clock edge (flop `odd_n`), so every strobe, on a rising edge, comes half a cycle after a change. The detector's ripple about the pair's mean is largest at a change and crosses zero near the middle of the cycle. For a first-order detector of time constant τ switched every T = 8 ns, with ΔV between the two codes' readings, the reading half a cycle after a change to the upper code sits about ΔV (T/2τ)² / 4 above the mean. That bias moves the point at which the pair's decision flips, so the result can be the farther code by up to that much. With the detector block runs' time constants and the steps next to code 16 (`pair_ripple_v` in the model):

| Corner | τ | ΔV (step) | Bias half a cycle after a change | Bias at a change (strobe on the same edge) |
|---|---|---|---|---|
| tt | 15.2 ns | 31.7 mV (0.86 %) | 0.53 mV, 0.014 % | 4.07 mV, 0.110 % |
| ss | 22.3 ns | 64.7 mV (1.51 %) | 0.51 mV, 0.012 % | 5.75 mV, 0.134 % |

A strobe on the changing edge would leave up to 0.54 % at tt, over the duty loop's ±0.5 %. On transistors the duty_loop bench read 1.7 to 2.1 mV at tt, about 0.05 % (note "Duty loop on transistors"). The pair's two strobes are settle + 3 cycles apart, so at an even count both see the same code's half-cycle and the bias shifts the decision, and at an odd count it acts as an offset that the chop turns into a tie.

We chose a walk over a successive approximation for three reasons. A walk moves the detector's RC average by one trim step at a time, so the settle time is set by a step of about 0.5 % rather than by an 8-code jump. Mismatch leaves most paths within a few codes of 16 (sigma 1.37 %, under three codes), where a walk tries two to four codes against the five trials of a successive approximation. And the chop's tie band has a natural place in a walk, at its centre, while a successive approximation would have to guess a direction for every tied trial. A comparator stuck at one level ties every code and walks to code 0, and a detector stuck high or low walks to an end, so both fail by name.

Without a tie band the result is the nearer of the two codes, which leaves at most half a step and the ripple's bias: 0.44 % at tt and 0.77 % at ss next to code 16. Half of the 1.51 % step at ss is itself beyond ±0.5 %, so the search cannot hold that at ss with the present trim steps, and the duty loop's row is judged at tt only. The clock trim takes out the part of the residual that the lanes share.

### Clock trim

The even and odd samplers' eye centres should sit at the same phase code, since they are half a clock period apart in time as their clocks are. The clock step measures their difference and moves the clock path's trim until it is gone, which also takes out the skew of clk and clkb at the DRAM end and the duty error of clk_rx, both out of reach of the TX detectors.

A pass scans the 32 phase codes with only the even samplers' bits counted, finds each participating lane's longest run of error-free codes, and then scans again with only the odd samplers' bits counted. In these points the checker also aligns on the counted sampler's bits alone, because near the edge of one sampler's range the other sampler slips by a bit and would take a shared alignment with it (note "Clock trim and the checker's alignment"). Each participating lane's longest run of error-free codes for each sampler is ANDed into an even and an odd overlap. The skew is the odd overlap's centre less the even one's, in half phase codes modulo 64, and CLOCK_SKEW shows it. A skew of 0 ends the step. Otherwise the trim moves by skew x DUTY[11:8] / 2, rounded away from zero and held within 1 to 30, and another pass follows, up to DUTY[13:12] + 1 passes (four at reset), after which the last trim stands. Once the skew has changed sign between passes the move is a quarter of the product instead of a half, because near the centre the scan's half-code steps would otherwise swing the trim between codes on either side of the best. A positive skew means the odd eyes sit later, so the trim goes up, out stays high longer and clkb comes later.

The trim fails (FailClockEnd) only when it sits at 1 or 30 and the skew still asks for a whole phase code or more beyond it. Half a code is the scan's own resolution, so a trim that reached its limit with that much left stands. The reset gain of 4 steps a phase code is 31.25 ps over a trim step of 0.5 % of 1 ns and the channel's gain from the TX duty to the samplers' clk/clkb spacing, 1.1 on the logic bench's synthetic channel and 1.8 on the long channel with a DC-coupled clk_rx. Those give 5.6 and 3.5 steps a code, and a gain between them converges within two passes. Through the AC-coupled clk_rx the long channel's gain (the model's `clock_crossing_gain`) is 0.20 to 0.22, so a pass moves the spacing by about a fifth of what the reset gain assumes, and the trim's whole range above code 16 moves it by about 20 ps (an open item in `signoff/pending`).

### Time

ZQ compares take settle + 3 cycles (the strobe is high for one cycle, zq_high is registered at the edge that ends the cycle after it, and the decision is taken from that register in the next cycle, so the input port reaches one flop and no arithmetic). A ZQ step is therefore 12 compares. A training point takes S + W + 73 cycles, with S = SETTLE[7:0] and W = ceil(BITS_PER_POINT / 16), when S is 7 or more: the checker's 63 candidates and its pipeline take 70 cycles before the W counted words. The next point settles while the sequencer tallies this one's errors one lane a cycle, and its check waits until every lane has been read, so a point takes W + 80 cycles at smaller S. The judge of a search setting or comparison candidate then visits the lanes one a cycle and adds 22 cycles, and the end of a scan adds 10. A clock pass is 64 points and the run finder's 18 runs of 68 cycles.

| Mode | Cycles at reset settings | Of which | Time at 125 MHz |
|---|---|---|---|
| long | 531,229 | duty 7,118, ZQ 181, search 503,262, comparison 9,381, clock 7,460 (one pass), scan 3,115, centring and last point 710 | 4.25 ms |
| short | about 26,000 | duty 7,118, ZQ 181, clock about 14,900 (two passes), scan and centring about 3,800 | about 208 µs |
| calibrate, margin | about 7,300 | duty 7,118, ZQ 181 | 58 µs |

The long-mode figures were measured from the CTRL write to done in a Verilator run of the byte on the logic bench's synthetic tables with the model's mismatch draws (case trained_byte). The short and calibrate rows are computed from those steps. The duty step tries 2 to 12 codes a path at 134 cycles each, and 134 cycles more when the walk ends on neighbours, after a lead-in of 256 cycles. With the nearer codes the clock path starts closer to its trained trim, and the nominal training's clock step needs one pass instead of four. The reset FFE time-out (4,096 units, 1,048,576 cycles) covers steps 3 and 4 about twice over, and so still covers BITS_PER_POINT up to about 1,800. The phase time-out (64 units) covers steps 5 and 6 about four times over, and the clock time-out (192 units) four passes 1.6 times. The duty time-out (16 units) covers the longest healthy walk, 17 codes and a pair, 1.7 times at the reset settle, and must be raised with DUTY[7:0].

## Fail codes

| Code | Name | Cause |
|---|---|---|
| 0 | FailNone | |
| 1 | FailPdEnd | pd at 0 or 63, in the mean or in either chopped run |
| 2 | FailPuEnd | pu at 0 or 63, in the mean or in either chopped run |
| 3 | FailZqTimeout | a ZQ step ran out of TIMEOUT_ZQ |
| 4 | FailFfeTimeout | steps 3 and 4 ran out of TIMEOUT_FFE |
| 5 | FailPhaseTimeout | steps 5 and 6 ran out of TIMEOUT_PHASE |
| 6 | FailNoErrorFree | a participating lane had no error-free point in step 3, no error-free phase code in step 4, or no error-free run in step 6 |
| 7 | FailNoOverlap | the participating lanes' ranges do not overlap, in step 8 or in the clock step's even or odd overlap |
| 8 | FailDutyEnd | a duty search had to step past 0 or 31 or ended on 0 or 31; DUTY_PATH names the path |
| 9 | FailDutyTimeout | a duty search ran out of TIMEOUT_DUTY; DUTY_PATH names the path |
| 10 | FailClockEnd | the clock trim sits at 1 or 30 and the skew asks for a whole phase code more |
| 11 | FailClockTimeout | the clock step ran out of TIMEOUT_CLOCK |

Only pu, pd and the duty trims fail at an end of their range, and the clock trim at its limits as above. Tap code 0 and phase codes 0 and 31 are ordinary results. A ZQ step takes at most 12 x 18 = 216 cycles, under one unit, so code 3 guards against a stalled FSM and cannot be reached by a healthy one. FailNoErrorFree also covers a lane with no error-free code for one sampler in a clock pass. Any fail parks every segment until the next training loads codes.

## The ZQ FSM alone

`wphy_zq` is also instantiated on its own in the ZQ bench, compiled after `wphy_pkg.sv`. Its ports are clk, rst_n, start (one-cycle pulse), settle[3:0], timeout[15:0] (units of 256 cycles, 0 = no limit), zq_high, zq_pd_on, zq_pu_on, zq_swap, zq_strobe, pu[5:0] and pd[5:0] (logical codes, higher is stronger), busy, done and fail[2:0] (codes 0 to 3 above). A code change and its settle cycles begin on the same edge, and the first trial of each run is code 32. Done stays set until the next start.

## The duty FSM alone

`wphy_duty` is also instantiated on its own in the duty detector's closed loop, compiled after `wphy_pkg.sv`. Its ports are clk, rst_n, start (one-cycle pulse), settle[7:0], timeout[15:0] (units of 256 cycles for the whole search, 0 = no limit), zq_high, zq_swap, zq_strobe, code[4:0], busy, done and fail[2:0] (0 none, 1 an end of the range, 2 time-out). The strobe timing is that of `wphy_zq`. During a pair the code alternates on the falling clock edge, and it holds the result after done. Done stays set until the next start.

## Checks

| Check | Command | Result |
|---|---|---|
| lint | `make rtl` (`verilator --lint-only -Wall`) | no warning |
| synthesis | `make rtl` (Yosys with read_slang to sky130_fd_sc_hd tt, flattened, netlist and log in build/rtl/) | 14,856 cells, 3,322 flops, 0.154 mm², no latch; fails above 15,000 cells |
| place and route | `make flow` or bench `flow` (the kit's stock OpenROAD flow, `flow/`) | route and antenna violations, setup and hold slack at ss and ff with the gearbox window, derate; what is not met yet stands in `signoff/pending` |
| reset | `bash benches/reset.sh FOLDER` (Icarus, tests/logic/reset_tb.sv) | reset_unknown_outputs = 0 |

The synthesis fails on any latch cell and on any combinational loop (`check -assert`), because read_slang builds an incomplete always_comb as a loop rather than a latch. The reset test counts X and Z bits of every output and of every register read, during reset, for 32 cycles after release, and for 400 cycles of a long-mode training started after that. With the reset of the gearbox register removed in a copy it reported 64, with the reset of the checker's latency register removed, 48, and with that of the lanes' duty trims removed, 80.

## Changes from the architecture

- Registers SETTLE (0x06) and LATENCY_n (0x28 to 0x2F) were added, so that benches can set the settle time and see each lane's loop delay. CTRL gained the prbs bit so the model can check the trained link, and STATUS gained loaded.
- There is no separate fail code for latency alignment. Every point aligns before it counts, and a lane that cannot align counts errors, so it ends as FailNoErrorFree.
- The duty trims and the clock trim widened STATUS: step and fail are 4 bits each, and busy, done, fail and loaded moved up.
- The clock path's trim is also set by its detector in the duty step, as a start for the clock trim in training.
- The checker takes a sampler selection, so the clock step can align and count on one sampler's bits. The area grew from 0.335 to 0.405 mm² with the duty search, the trims, the clock step's masks and this selection, which takes about 0.03 mm² of it.
- Either chopped ZQ run at 0 or 63 also fails. A comparator stuck at one level sends the two runs to opposite ends and their mean to mid-range, which passed before (note "ZQ chopping and a stuck comparator").
- Time-outs of 0 mean no limit. The FFE time-out covers the search and the long-mode comparison, and the phase time-out the scan, the centring and the last point.
- Start in margin mode calibrates ZQ only. The margin map is used by training's search and by benches under override.
- Training ends with one point at the trained codes, so ERRORS_n and LATENCY_n describe them rather than the last code of the scan (note "Errors after training").
- Under override every code comes from the registers, and start is ignored, because training needs the outputs.
- The duty and ZQ searches register the comparator's decision before they use it, so the zq_high port reaches one flop and no adder (setup at ss was missed by 0.60 ns on that path in the flow); a comparison takes one cycle more.
- Read data is registered, so a read takes one clk_word cycle and reg_addr to reg_rdata is no longer a path through the block.
- A duty search that ends on two neighbouring codes compares them once more, alternated, and keeps the nearer code, where it kept the lower one. That left up to a whole trim step (0.86 % at tt and 1.51 % at ss next to code 16) against the duty loop's ±0.5 %. The figures are below.
- The byte forwards ck250, launched from clk_ser flops, so the gearbox window is held against the edge that reaches the slice and the clock tree's insertion delay cancels.
- The checker tries one latency candidate a cycle from each lane's PRBS7 state, under one sequencer for all lanes, instead of eight candidates a cycle from a 160-bit history. A point takes 60 cycles more, and training about 2.5 times as long. The clock time-out's reset value went from 64 to 128 units to cover three clock passes, and then to 192 units when the passes went from three to four (note "Clock trim passes").

| Nearer-code search | Before | After |
|---|---|---|
| wphy_duty synthesised alone (tt Liberty) | 368 cells, 59 flops | 421 cells, 62 flops |
| wphy_byte, `make rtl` | 14,943 cells, 3,282 flops, 153,013 µm² | 14,764 cells, 3,285 flops, 152,250 µm² |
| falling-edge flops in wphy_duty | none | `odd_n` |
| logic bench, nominal duty step and clock step (cycles) | 5,912 and 29,840 | 7,118 and 7,460 |
| logic bench, worst lane's duty after its trim | -0.465 % | -0.235 % |

The byte's count fell although wphy_duty grew by 53 cells, because abc maps the flattened byte differently after any change. The falling-edge flop reaches the outputs `trim_main` and `trim_clock`, which the SDC leaves untimed as static, and the byte's trim registers on a half-cycle path.
