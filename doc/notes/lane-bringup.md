# Lane bring-up

The lane bench runs the slice on transistors: word bits and bench clocks through 50 Ω and kit buffers, the serialiser, the three cursor paths, the 16 segments of seg_drv and sst_leg per side, the forwarded clock, pads, the long four-pair channel with both aggressors switching (50 Ω sources, pads at both ends and rx_term at the far end, all on the bench supply), and the DRAM end with its termination, clock receiver and two StrongARM samplers. All figures here are from the schematic.

## Stand-ins first, then one block at a time

The lane was first closed on behavioural stand-ins (a bench-only file, `benches/standins.sp`, run by `benches/lane_standins.sh`) and then each block was put in as transistors, with the phase code moved to the centre of the eye after each step. Eye figures are at the sampler inputs, tt.

| step | phase code | errors / bits | eye height | eye width |
|---|---|---|---|---|
| all stand-ins | 23 | 0 / 306 | 486 mV | 0.55 UI |
| receiver cells on transistors | 14 | 0 / 306 | 458 mV | 0.49 UI |
| serialiser and cursor paths as well | 15 | 0 / 306 | 434 mV | 0.555 UI |
| drivers and legs as well: the whole lane | 17 | 0 / 308 | 324 mV | 0.672 UI |

What broke on the way:

- **Wrong sampler parity.** The first phase code tried on the stand-ins, 7, put the clock 16 codes (one UI) away from 23. The even sampler then took the odd bits, and the comparison, which allows latency only in whole 2-UI steps, refused to align. That is the intended behaviour: a one-bit slip must never pass. Codes were moved only within ±8 of a working one after that.
- **Parse time.** With the whole driver on transistors ngspice spent about 900 s before the first time step, because the kit's devices carry their model bins in each instance's subcircuit and the default mode expands them one instance at a time. `set ngbehavior=hsa` in the run's `.spiceinit` brought it to seconds. The lane writes that file itself.
- **The first driver.** Its energy, device count and tap skew failed at the lane level and led to the driver redesign (note "Driver redesign").
- **Slow-corner phase.** At ss the lane made 17 errors in 308 bits at code 17, the code set at tt, with an eye 0.61 UI wide. The clock path and the samplers are slower at ss than the data path, so the eye centre sits about 80 ps later against the sampler clock than at tt. The phase scan below sets a code for each corner.
- **Aggressors off the victim's edges.** The bench aggressors first launched 250 ps after the ck1g grid at every corner. The DQ path from ck1g to the pad takes about 0.97 ns at tt, 1.29 ns at ss and 0.76 ns at ff (mean pad crossings, short runs at each corner), so at the far end the aggressor crossings fell 206 ps from the DQ crossings at tt, and within 25 ps of them at ss and ff. At tt the crosstalk therefore landed in the middle of the eye: 338 mV and 0.670 UI, against 486 mV and 0.596 UI at ss. Lanes of one byte launch from one ck1g, so their crosstalk lands on each other's edges, as the budget counts it (R5). The bench now sets the aggressor delay at each corner from those crossings: 455 ps at tt, 280 ps at ss and 235 ps at ff.
- **A top-level node named like a parameter.** A check deck that named its supply node `vdd`, beside the header's `.param vdd`, left every high node inside tx_slice at 0.80 V, and the operating point listed a node `{vdd}` at that voltage beside `vdd` at 1.8 V. The cause inside ngspice was not traced; the lane's decks name their supplies `vtx`, `vrx` and `vbench`. With the node named `vtx`, as in the lane, the unfolded tx_slice gave the same pad levels as sixteen separate segments (0.6651 V against 0.6651 V) and as the folded groups (0.6623 V). The bench `levels` now makes this comparison at every corner, in a transient with all four select codes in use: the folded groups differ from tx_slice by 2.7 to 4.2 mV on average and from clk_fwd by 0.5 to 0.7 mV, while one segment wired to the wrong cursor polarity in a copy of tx_slice moved the data figure to 97 mV at tt (rows level_data_match and level_clock_match, at most 20 mV).

## CPU time

The first whole lane held 2,958 MOS and 336 kit resistors, 160 MOS of them in the bench's kit buffers. It took 1,720 CPU seconds for 168 ns at tt, 5.4 s a bit, against the budget of 2 (R9). The channel is not the cause: the four-pair ladder alone with ideal sources took 5.4 s for 28 ns. The time goes into the kit's BSIM4 devices, about 3 to 9 µs each a Newton iteration on this machine, at 1,100 to 1,400 iterations a nanosecond.

Two changes, neither of them to a circuit:

1. **Segments folded by select code.** Segments on one select code have the same inputs and codes, so their nodes move together. The bench writes each group as one tx_segment with legs=N (every MOS m=N, every strip N times wider at the same resistance), and the clock's four segments as one clk_segment of 16 legs. `levels/tx_slice.sp` and `levels/clk_fwd.sp` still wire the segments one at a time from the same sub-levels. The kit's resistors ignore an instance's m, which is why the folding goes through the legs parameter and not through m on the segment.
2. **Maximum step 10 ps instead of 5 ps.**

| lane at tt, code 17, aggressors at 250 ps | MOS | kit resistors | errors | eye height | eye width | energy | CPU |
|---|---|---|---|---|---|---|---|
| segments one by one, 5 ps | 2,958 | 336 | 0 / 308 | 323.6 mV | 0.6724 UI | 29.97 pJ/bit | 5.38 s/bit |
| folded, 5 ps | 1,088 | 64 | 0 / 308 | 319.3 mV | 0.6659 UI | 29.90 pJ/bit | 1.96 s/bit |
| folded, 10 ps | 1,088 | 64 | 0 / 308 | 318.4 mV | 0.6650 UI | 29.90 pJ/bit | 1.63 s/bit |
| folded, 10 ps, aggressors on the DQ edges, code 14 (the bench as committed), alone on the machine | 1,088 | 64 | 0 / 306 | 457.3 mV | 0.570 UI | 29.92 pJ/bit | 1.95 s/bit |

CPU figures are user plus system time of ngspice, divided by the 320 bits sent; the first three rows ran with eight runs sharing the machine's eight cores. The aligned aggressors put more edges in the same time steps, and the committed bench takes more CPU than the third row. The folded lane reads 4 mV and 0.007 UI lower than the unfolded one, on the safe side; the difference comes from the strip widths, whose end corrections do not scale exactly with N.

Of the 1,088 MOS, the serialiser and cursor paths hold 474, which no folding can reduce, the two data segment groups 220, the clock path 160, the DRAM end 74 and the bench's buffers 160.

## Phase scan

Errors in 306 to 310 compared bits against the phase code, at each corner, with the bench as committed (aggressors on the DQ edges): `signoff sim signoff/wphy.toml lane --corner C --at phase=...`, schematic. The rows marked "250 ps" are from the same bench before the aggressor delay was set per corner, when the aggressors still launched 250 ps after the ck1g grid.

| corner | aggressors | errors at each code | error-free codes | code set |
|---|---|---|---|---|
| tt | on the DQ edges | 6: 69, 7: 33, 8: 9, 9 to 18: 0, 19: 3 | 9 to 18 | 14 |
| tt | 250 ps | 9: 2, 11: 0, 13: 0, 15: 0, 17: 0, 19: 1, 21: 34 | 11 to 17 | |
| ss | on the DQ edges | 7: 0, 10: 0, 13: 0 | 7 to 13 at least | 10 |
| ss | 250 ps | 3: 65, 5: 8, 7 to 13: 0 (odd codes), 15: 1, 17: 19, 19 and 21: no alignment | 7 to 13 | |
| ff | on the DQ edges | 13: 0, 16: 0, 19: 0 | 13 to 19 at least | 16 |
| ff | 250 ps | 9: 43, 11: 4, 13: 0, 17: 0, 19: 0, 21: 1 | 13 to 19 | |

Each code is 31.25 ps, so the error-free range is about 10 codes (0.6 UI) at tt and 7 to 9 codes at ss and ff. The code set is the middle of the range. At 19 and 21 at ss the clock had moved far enough that the even sampler took odd bits, and the comparison refused to align, as it must. The scan counts errors in about 300 bits only, so its edges are those of this pattern and not of a 1e-12 eye; the timing margin row waits for the model.

## Operating point and the channel's slow branches

Merging the kit buffers' parallel fingers into one device each (the same circuit) moved the tt eye from
457.25 mV and 0.5697 UI to 431.13 mV and 0.4848 UI, although a lone clkbuf_8 gave the same edges to the
femtosecond either way. The two runs differed by 0.93 V in vdiff in their first nanoseconds, and the difference
decayed over about 35 ns (83 mV rms between 10 and 20 ns, 8 mV at 90 ns). The serialiser's latches start in
whatever state the operating point finds, so the driver sits at some DC level at time zero, and the channel's
slow dielectric branches hold that level and let it go over tens of nanoseconds, well into the compared bits.

The slice now powers up over its first nanosecond (vtx ramps from 0 V), so the operating point holds no latch
state and the slow branches start uncharged. Runs at tt, `signoff sim signoff/wphy.toml lane --corner tt`,
schematic, before training existed (codes pu 20, pd 21, pre 0, post 4, phase 14), with other
simulations sharing the machine:

| lane at tt | eye height | eye width | energy | CPU |
|---|---|---|---|---|
| as committed before, kit buffers as drawn | 457.25 mV | 0.5697 UI | 29.915 pJ/bit | 4.68 s/bit |
| buffers' fingers merged | 431.13 mV | 0.4848 UI | 29.911 pJ/bit | 4.08 s/bit |
| power-up ramp, kit buffers as drawn | 486.92 mV | 0.5782 UI | 29.934 pJ/bit | 4.98 s/bit |
| power-up ramp, fingers merged (kept) | 487.05 mV | 0.5778 UI | 29.934 pJ/bit | 4.61 s/bit |
| power-up ramp, fingers merged, 20 ps maximum step | 484.65 mV | 0.5767 UI | 29.956 pJ/bit | 4.18 s/bit |

With the ramp, merging the fingers moves the eye by 0.13 mV and 0.0004 UI and saves 7 % of the CPU, so it is
kept. The 20 ps step saves another 9 % but moves the eye by 2.4 mV, more than the 1 mV accepted, so the step stays
at 10 ps. The CPU per bit is about twice the 1.64 to 2.05 s/bit of the first lane because up to eight other
simulations shared the cores during these runs.
