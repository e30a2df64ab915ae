# Channel models

The channels are coupled differential RLGC ladders written by `build/bin/gen_channel` from `channel/line.cpp`. Every wire has a series arm of external inductance, DC resistance and a skin-effect network, and a shunt arm of capacitance to ground with a dielectric-loss network. Neighbouring wires are coupled by mutual capacitance and by K elements between their external inductances. All ladders reference node 0 and exclude the pads, which belong to the IP.

`make` builds the generator and writes the three netlists into `build/channel/`. They are not committed, and their first line says that they are generated and by what.

| File | Subcircuit | Pairs, in port order | Length |
|---|---|---|---|
| long4.sp | chan_long4 | aggressor, DQ, aggressor, clock | 60 mm |
| short4.sp | chan_short4 | aggressor, DQ, aggressor, clock | 20 mm |
| long9.sp | chan_long9 | clock, DQ0 to DQ7 | 60 mm |

Ports are all near ends first, then all far ends, p before n within a pair: `n1p n1n n2p n2n ... f1p f1n f2p f2n ...`. The clock pair of the four-pair ladders sits beside the second aggressor, so it has a switching neighbour too.

## Line

All three ladders use one line. The values are per millimetre.

| Quantity | Value |
|---|---|
| external self inductance | 0.40 nH |
| inductive coupling k, within a pair and between neighbouring pairs | 0.30, 0.30 |
| self capacitance (Maxwell diagonal, wire with two neighbours) | 0.226 pF |
| capacitance to ground at 1 GHz | 0.169 pF |
| mutual capacitance within a pair (0.20 of self) | 0.045 pF |
| mutual capacitance between pairs (0.05 of self) | 0.011 pF |
| DC resistance | 0.05 Ω |
| skin resistance at 1 GHz, rising as the square root of frequency | 1.95 Ω |
| loss tangent of the capacitance to ground | 0.02 |

The capacitance is not a free choice. The generator sets it so that a pair has 100 Ω differential impedance at 1 GHz with its whole series impedance counted, internal reactance and resistance included. At this loss the internal reactance at 1 GHz is about as large as the external one, and leaving it out would put the pair near 160 Ω.

The line is far lossier per millimetre than a board trace. We matched the loss at 1 GHz and the crosstalk on a short line, because every section costs simulation time in the lane, and the length itself matters little to the link. The price is paid at low frequency, where the line behaves more like a distributed RC line than a 100 Ω line. We measured a differential return loss of -10 dB at 100 MHz and -17.6 dB at 1 GHz on the long DQ pair in a development AC run of the same netlist.

Reaching -26 dB of far-end crosstalk on a line of about 0.8 ns takes strong coupling between pairs. Its modes then travel at clearly different speeds, and energy beats between neighbouring pairs. This shows as a shallow dip in Sdd21 near 4 GHz on the long line and near 10 GHz on the short one, well above the 1 GHz Nyquist frequency.

## Fits

The skin network is four parallel R-L blocks in series with the DC resistance. Their corner frequencies are log-spaced from 5 MHz to 40 GHz, an octave beyond each end of the 10 MHz to 20 GHz band, and their resistances come from a least-squares fit of (1 + j) Rs √(f / 1 GHz) in relative error. The internal reactance is part of the fit, so the network is causal and gives the right delay as well as the right loss.

| Corner | R (Ω/mm) | L (nH/mm) |
|---|---|---|
| 5 MHz | 0.255 | 8.11 |
| 100 MHz | 0.800 | 1.27 |
| 2 GHz | 3.58 | 0.285 |
| 40 GHz | 22.8 | 0.0907 |

The fitted resistance stays within 12 % of the square-root law from 10 MHz to 20 GHz, with a ripple of about one block spacing.

The dielectric network is three series R-C branches beside a plain capacitor. Corners are 20 MHz, 447 MHz and 10 GHz, and each branch adds a bell of loss tangent, so their capacitances are a least-squares fit of a constant 0.02. The plain capacitor (0.161 pF/mm) is chosen so that the total capacitance at 1 GHz is exactly the value above. The fitted loss tangent stays within 17 % of 0.02 over the band. Mutual capacitances are lossless.

| Corner | C (fF/mm) | R (kΩ·mm) |
|---|---|---|
| 20 MHz | 6.94 | 1147 |
| 447 MHz | 6.61 | 53.9 |
| 10 GHz | 6.94 | 2.29 |

## Ladder

The section count comes from the slowest mode of the coupled line at the knee frequency of the fastest edge (0.35 / 60 ps, 5.8 GHz), with the internal inductance at that frequency added to the external inductance. Sections are held under 5.5 ps, which leaves room under the 6 ps limit (a tenth of the 60 ps edge) for the error of that estimate. Each end node carries half a section of shunt capacitance.

The DC resistance, skin blocks and dielectric branches are lumped in every eighth section, each lump carrying eight sections of loss. Against a ladder with loss in every section, Sdd21 of the long line moves by 0.07 dB at 1 GHz and 0.6 dB at 3 GHz. Above 10 GHz the lumps show as ripple, no higher than -40 dB on the long line. Lumping cuts the unknowns of chan_long4 from about 14,100 to 3,600.

| Subcircuit | Sections | Section delay | Elements (K) | Internal nodes | DC resistance a wire | Phase delay at 1 GHz |
|---|---|---|---|---|---|---|
| chan_long4 | 128 | 5.39 ps | 5,775 (896) | 2,040 | 3.0 Ω | 793 ps |
| chan_short4 | 48 | 4.79 ps | 2,175 (336) | 760 | 1.0 Ω | 263 ps |
| chan_long9 | 128 | 5.39 ps | 13,315 (2,176) | 4,590 | 3.0 Ω | same line as chan_long4 |

The phase delays are from the AC sweep of the channel bench at tt. Section delays, counts and resistances are printed by `gen_channel --report`.

## Results

The `channel` bench (`benches/channel.sh`) runs two AC decks and one transient deck on the generated ladders and hands their tables to `build/bin/chan_meas`. Every port is terminated in 50 Ω to ground, and the driven pair gets +1 V and -1 V behind its two source resistors, so the differential far-end voltage is Sdd21 between 100 Ω ports. Crosstalk drives one aggressor pair the same way and reads the DQ pair's far end. The bench has no corners because the ladders hold no kit device.

| Figure | Value | Limit |
|---|---|---|
| long_loss_db | 10.43 | at least 10 |
| short_loss_db | 3.29 | at least 3 |
| fext_db (weaker neighbour) | -25.45 | at least -26 |
| pulse_error_pct | 0.53 | at most 5 |

These are from the bench `channel` at tt, on the channel model. In the same run the crosstalk from pair 1 was -25.37 dB and from pair 3 -25.45 dB. The long line loses 3.1 dB at 100 MHz and 20.0 dB at 2 GHz, and the short line 1.2 dB and 6.2 dB. `doc/plots/channel_loss.png` is drawn by `scripts/plot_channel.py` from the sweep table of that run.

The pulse check compares the transient response of the long DQ pair to a one-UI pulse (500 ps at half height, 60 ps edges) with the inverse transform of an AC sweep of the same circuit on a 48.8 MHz grid up to 50 GHz, times the pulse spectrum. The transient uses the lane's step limit of 5 ps. Most of the 0.53 % is time aliasing of the slow skin-effect tail, which is still 0.5 % of the peak at the 20.48 ns period of the transform.

Read off that transform, the pulse response peaks at 0.504 V for a source of ±1 V, 810 ps after the centre of the pulse. Relative to that main cursor the pre-cursor is 0.060, the first post-cursor 0.266, the next ones 0.111 and 0.068, and the cursors from the second to the 36th add up to 0.59 in magnitude. The long tail comes from the skin effect, which also sets the 3.1 dB of loss at 100 MHz.

Development AC runs of the same netlists gave these figures at 1 GHz, which the bench does not print:

- far-end crosstalk from the second aggressor into the clock pair of chan_long4, -25.38 dB
- chan_long9 with DQ3 driven: Sdd21 -10.43 dB, far-end crosstalk into each neighbour -25.45 dB, into the pairs beyond them -54.2 dB, and near-end crosstalk into a neighbour -31.6 dB

## Simulation cost

We ran chan_long4 alone for 150 ns with `.tran 2p 150n 0 5p` (the lane's setting). Pairs 1 to 3 carried 2 Gb/s PRBS7 on three seeds and pair 4 a 1 GHz clock, all with 60 ps edges through 50 Ω sources into 50 Ω loads. With `.options klu` this took 117 s of CPU (3,609 equations, 32,660 time points) on a shared 8-core host under load. Under ngspice's default Sparse 1.3 solver the first 15 ns alone took 155 s, about 13 times slower, so the full run was stopped. Decks that hold this ladder in transient should select KLU. For AC the order is reversed, because KLU was six times slower than Sparse on the 1,025-point sweep, so the bench uses Sparse for its AC decks.

## Problems met

- The first ladder had loss in every section of an 80 mm line (105 sections, 15,813 elements, 11,809 equations). Its 150 ns transient took 924 s of CPU under Sparse 1.3. The unknowns of the loss networks dominated, and Sparse 1.3 factors this matrix slowly. We lumped the loss in every eighth section, shortened the line to 60 mm and moved the transient to KLU, which brought it to 117 s.
- With the capacitance set from the external inductance alone, the internal reactance of the skin network raised the pair to about 160 Ω differential at 1 GHz by hand estimate, and a 25 mm short line returned -8.3 dB at 1 GHz. The generator now sets the capacitance from the whole series impedance at 1 GHz.
- The 1,025-point AC sweep of the pulse check took 148 s under KLU and 23 s under Sparse 1.3. The AC decks now run on Sparse.
- ngspice spreads a decade sweep evenly between its end points, so 10 MHz to 20 GHz missed 1 GHz by 0.14 %. The sweep now stops at 19.953 GHz, just past 10 MHz times 10^3.3, so 1 GHz is a point of it.
- wrdata prints nine significant digits, so a grid check at a millionth of the spacing rejected a correct pulse sweep. The check now allows a ten-thousandth of the spacing.

These were development runs of the bench and of the netlists named above, at tt.
