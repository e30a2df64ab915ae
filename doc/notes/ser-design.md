# Serialiser, retiming and cursor paths

The serialiser turns the 8-bit word at 250 MHz into three 2 Gb/s streams that show bits n+1, n and n-1 in the same UI. Four `ser2_latch_mux` on ck250 make the 8:4 stage, two more on ck500 the 4:2 stage, `ffe_retime` on ck1g delays the even and odd streams into six taps, and three `cursor_path` cells mux them at both ck1g edges and drive the segment inputs. A fourth `cursor_path` with e tied high and o tied low makes the forwarded-clock pattern. Every figure below is from the schematic with its wire loads, printed by the bench named beside it.

## Stage timing

Every latch stage takes its inputs at the falling edge of its clock, in the middle of their stable window, because the stage before it changes just after its own rising edges. The second latch on the d1 path of `ser2_latch_mux` and the L latches of `ffe_retime` close at the rising edge instead.

| Stage | Latch | Closes at | Input changes | Window at the closing edge |
|---|---|---|---|---|
| 8:4 | d0, d1 (open while ck250 high) | ck250 fall | 0.2 to 1.6 ns after the ck250 rise | 0.4 ns before, 2.2 ns after |
| 8:4 | second d1 latch (open while low) | ck250 rise | 0.2 ns after the rise plus one latch | one latch delay after |
| 4:2 | d0, d1 (open while ck500 high) | ck500 fall | after each ck250 edge | 1 ns each side |
| 4:2 | second d1 latch | ck500 rise | after the ck500 rise plus one latch | one latch delay after |
| ffe_retime | E.H, O.H and every later H | ck1g fall | after the ck1g rise | 0.5 ns less one delay each side |
| ffe_retime | every L | ck1g rise | after the ck1g fall | as for H |
| cursor_path | e shown while ck1g low, o while high | end of its half | after the edge that ends its half | the other half |

`ffe_retime` chains E.H.L.H and O.H.L.H.L. The taps are e_pre = E.H, o_pre = O.H.L, e_main = O.H.L.H, o_main = E.H.L, e_post = E.H.L.H and o_post = O.H.L.H.L. Bit d0 of a word is taken at the ck250 fall, leaves the 4:2 stage at the next ck500 fall and reaches the main output in the ck1g high half that starts 2 ns after that ck250 fall.

## Cells

| Cell | Devices | Data pin | Clock pin | Structure |
|---|---|---|---|---|
| ser2_latch_mux | 40 | 2.4 fF | 9.4 fF | local ckb inverter, three C2MOS latches with clocked keepers, tri-state mux on the inverted storage nodes |
| ffe_retime | 84 | 2.5 fF | 4.8 fF | ck1g split into ckp and ckn, seven C2MOS latches with clocked keepers |
| cursor_path | 50 | 3.6 fF | 3.4 fF | ck1g split, input complements, two tri-state muxes (true and complement), three-stage pre-driver each side |

The capacitances are charge over swing on a rising edge at tt, from the benches `ser2_latch_mux`, `ser_retime` and `cursor_path`. They move by about 1 % over the corners.

A C2MOS latch with a clocked keeper needs no ratioed fight and holds its state with the clocks stopped. The output mux of `ser2_latch_mux` reads the inverted storage nodes s0 and s2 directly, so it needs no output inverter.

### Duty of the cursor path

The ck1g input is single-ended, so each output edge follows a chain of inverting stages from one ck1g edge. Three choices keep the four edge delays of out (rising and falling, after each ck1g edge) together at every corner:

- ckp takes two stages and ckn three, with the middle stage of ckn as slow as the outer two together, so that each path has as much pmos-driven as nmos-driven delay. A weak cross-coupled pair aligns ckp and ckn.
- Mux A on e and o gives xa, mux B on the complements gives xb, and out and outb each follow one mux through the same three stages. The complements settle half a UI before they are selected, so their inverters cost no timing.
- The first pre-driver stage is a stacked inverter whose series device is always on. It behaves like a mux leg and cancels the move of the mux's rise-to-fall ratio over the corners.

In the mux legs the clock switch sits on the rail and the data switch next to the output.

## Load

Until `seg_drv` is connected, each cursor output drives a bench load named `seg_load`: 16 inverter inputs of nfet 1 um and pfet 2.2 um (4.0 fF each) and a MIM of 4.4 x 4.4 um for 40 fF of wire. The bench `cursor_path` prints its charge per rising edge as 105.6 fF at tt, 112.0 fF at ss and 99.8 fF at ff. The `seg_drv` schematic now gives 4.4 fF at its cursor pins, so the real load will be about 6 fF higher.

## Results

The bench `serializer` runs sixteen PRBS7 words (128 bits) through the whole chain with the loads above. Even words change 0.2 ns and odd words 1.6 ns after the ck250 rise. It samples main, pre and post at mid-UI against the stream and the stream shifted by one UI either way. The windows are the stable time of each latch storage node before the first gate edge that closes it (setup) and of its input after the last such edge (hold), measured after the first 8 ns. Duty errors are those of the cursor paths alone, timed from the ck1g pin edges.

| Figure (bench `serializer`) | tt | ss | ff |
|---|---|---|---|
| ser_errors, pre_errors, post_errors (128 bits) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| setup_slack_ns, worst stage | 0.285 (cursor) | 0.209 (cursor) | 0.338 (cursor) |
| hold_slack_ns, worst stage | 0.101 (ffe) | 0.132 (ffe) | 0.078 (ffe) |
| ser84_setup_ns, ser84_hold_ns | 0.338, 0.236 | 0.326, 0.258 | 0.347, 0.224 |
| ser42_setup_ns, ser42_hold_ns | 0.748, 0.182 | 0.666, 0.231 | 0.803, 0.139 |
| ffe_setup_ns, ffe_hold_ns | 0.406, 0.101 | 0.368, 0.132 | 0.432, 0.078 |
| cursor_setup_ns, cursor_hold_ns | 0.285, 0.105 | 0.209, 0.138 | 0.338, 0.079 |
| duty_error_pct, worst of fwd, fwdb, main, pre, post | 0.21 | 0.22 | 0.04 |
| edge_spread_ps, data-dependent, one edge kind | 2.7 | 6.7 | 1.8 |
| rise_ps, fall_ps, 20-80 % | 76.1, 69.9 | 96.9, 93.0 | 62.7, 56.1 |
| cursor_delay_ps, ck1g pin to output | 501 | 657 | 392 |
| latency_ns, ck250 fall to the first UI of d0 on main | 2.48 | 2.64 | 2.37 |
| ser_power_mw (8:4 and 4:2, ffe and cursors) | 4.21 (0.16, 4.05) | 3.95 (0.15, 3.80) | 4.49 (0.17, 4.32) |

The latency in ck1g cycles equals the figure in ns. The power leaves out the bench buffers and the load inverters, but holds the charge that the cursor paths put into the loads. It is within the 4 mW budget of the 8:4 and 4:2 stages and the 5 mW of the cursor paths, retiming latches and ck1g buffers. The bench takes about 3 CPU minutes at each corner.

| Figure (bench `cursor_path`) | tt | ss | ff |
|---|---|---|---|
| delay_ps | 499 | 655 | 392 |
| edge_match_ps, largest of eight edge delays from their mean | 2.2 | 2.8 | 1.5 |
| duty_error_pct, duty_error_b_pct (clock pattern on out, outb) | -0.24, 0.23 | -0.13, -0.11 | -0.01, 0.07 |
| skew_ps, outb after out | 1.7 | 2.4 | 1.1 |
| ddj_ps, inputs changing 400 ps after the ck1g source edge | 2.4 | 6.3 | 0.5 |
| clock_power_mw, data_power_mw (one cell) | 1.31, 0.97 | 1.23, 0.92 | 1.39, 1.04 |

| Figure (bench `ser2_latch_mux`, 250 MHz) | tt | ss | ff |
|---|---|---|---|
| setup_ps, hold_ps at the pins | 95, -80 | 135, -100 | 65, -60 |
| clk_to_q_fall_ps, clk_to_q_rise_ps | 92, 76 | 107, 110 | 81, 55 |

| Figure (bench `ser_retime`, 1 GHz) | tt | ss | ff |
|---|---|---|---|
| ffe_errors (six taps, 39 cycles) | 0 | 0 | 0 |
| setup_ps, hold_ps at the pins | -10, 15 | 5, 30 | -10, 25 |

The 8:4 and 4:2 setup and hold come from a data edge that moves 5 ps a cycle across the closing edge. The ffe_retime latches close about 10 ps after the ck1g pin edge, because its split delays the clock about as much as a latch delays the data.

The worst hold is 78 ps at ff, between the ffe_retime taps and the cursor muxes. Both cells use the same ck1g split, scaled for their loads, so this margin is about one latch delay at every corner. After the cursor inputs, the ffe_retime latches have the smallest setup margin, 368 ps at ss.

## Failures met

Each has its own note.

- the note "Cursor path duty and the ck1g split": duty error from the first ck1g split, and a rise-to-fall error that moved over the corners.
- the note "Mux stack order and data-dependent edge timing": data-dependent edge spread from the order of the mux stack.
- the note "Storage node settling in ser2_latch_mux": 100 ps of settling on the `ser2_latch_mux` storage nodes at tt.
- the note "Timestep too small at a ck1g breakpoint": ngspice stopped at a ck1g breakpoint with a timestep too small.
- the note "Cursor path duty error under mismatch": duty error of the cursor path under mismatch, which stays open.

## Open points

- The cursor paths are checked with `seg_load`, not with `seg_drv`, and the forwarded-clock generator is loaded like a data cursor.
- Inputs that reach a cursor mux while its output switches raise the data-dependent spread. With the inputs 330 ps after the ck1g source edge the bench `cursor_path` gives 20 ps at ss, against 6 ps at 400 ps. In the chain the ffe_retime taps arrive late enough that `serializer` shows 7 ps at ss.
- The duty error under mismatch is above the ±1 % budget (the note "Cursor path duty error under mismatch").
