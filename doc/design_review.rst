Design review
=============

The plan was read against the specification, working concrete cases through it. Every finding below holds a failing case, what was done about it, and the test or run that covers
it now. Where nothing covers a finding yet, the row says which part will. Rows R1 to R12 come from the first
review of the architecture. Rows S1 to S4 come from a second reading of the plan, made without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - On the 10 dB line h-1/h0 is 0.03 to 0.05, under one segment, so the best pre is 0. A rule that fails
       training on any code at the end of its range parked every segment at every corner. Short mode has
       post 0, and phase codes 0 and 31 are neighbours.
     - serious
     - Only pu and pd fail at the ends of their range. Phase wraps modulo 32, ties break on the total error
       count, and a search with no error-free point has its own fail status.
     - Logic bench cases pre_zero_optimum, eye_across_code_0 and the three no-eye cases (rows logic_failures
       and logic_cases).
   * - R2
     - 5-bit trims of +-25 % miss the kit's corners. The poly moves by x1.18 at ss and x0.83 at ff, the switch
       by about x1.5 and x0.65, so the leg needs about +27 % and -26 % and calibration ends on a range limit.
     - serious
     - 6-bit trims spanning about +35 % to -30 % in steps of at most 2 %.
     - Bench leg_sweep at tt, ss and ff, rows leg_trim_headroom and leg_trim_step.
   * - R3
     - The ZQ comparator's offset lands on the pull-down. A 30 mV offset moves pd by 6.7 %, and the pull-up
       inherits it, so pd reaches 44.8 or 55.3 ohm.
     - serious
     - Each search runs twice with the comparator inputs swapped by chop_switch, and the mean code is kept.
     - Bench zq, the real ZQ FSM through d_cosim on transistors, at every corner and 10 mismatch samples
       (rows pullup_impedance, pulldown_impedance and their mismatch rows).
   * - R4
     - Block runs have no mismatch, so every lane's sampler sat at 0 mV in the model. A 30 mV offset on a
       120 mV eye halves the width.
     - serious
     - The model draws a sampler offset per lane with sigma of a third of the sampler row's limit, the worst
       lane at 3 sigma, and prints it. The sampler row is +-20 mV.
     - Row sampler_offset (bench sampler, 20 samples) and row assumed_offset on the model bench.
   * - R5
     - Two aggressors at -26 dB put about 59 mV of far-end crosstalk on the victim, peaking on their edges,
       which is 0.20 UI rather than the 0.05 UI budgeted.
     - serious
     - Crosstalk budgeted at 0.20 UI, duty errors tightened to +-1 %, sampler offset to +-20 mV.
     - Row far_end_crosstalk on the channel bench. The lane launches its aggressors on the DQ's own edges
       at every corner. Row timing_margin waits for the nine-pair model.
   * - R6
     - Four 800 ohm clock segments launch +-0.36 V, which arrives as about 145 mV, and nothing coupled a
       neighbour to the clock pair.
     - serious
     - Each clock segment is four legs wide (50 ohm a side, +-0.9 V). The bench ladder is aggressor, DQ,
       aggressor, clock, and the model's holds nine pairs with the clock at the byte's edge.
     - The lane bench (clk_fwd with 4 x 4 legs, four-pair ladder). The nine-pair ladder is built; the model
       that uses it is pending.
   * - R7
     - The model's only eye was at 1e-12 with jitter and noise while the transistor eye is a short noiseless
       run, so the width error was at least 19 % before any modelling error.
     - serious
     - The model also prints a plain eye under the lane's own conditions, measured by the same code.
     - Rows model_eye_height and model_eye_width on the lane, both eyes read by lane_measure. The height is
       missed at tt and pending (note "Link model against the transistor lane").
   * - R8
     - Segment responses taken from the seg_drv input miss about 0.7 ns of cursor_path at ss, which puts the
       replayed phase 0.4 UI off centre.
     - serious
     - Responses are timed from the ck1g edge at the cursor_path input, and the clock path from the
       phase-coded ck1g edge.
     - Row prbs_every_corner with the codes trained on the model at each corner.
   * - R9
     - About 5,000 BSIM4 devices at 250 steps a bit is 2.5 to 5 CPU seconds a bit, so one corner could pass
       30 minutes.
     - serious
     - Budget measured on the first lane and redone from its figure. The first lane took 5.4 s a bit; the
       bench now folds segments that share a select code into one of N legs and steps at most 10 ps,
       which brings it under 2 s a bit with no circuit changed (note "Lane bring-up").
     - The lane bench prints cpu_seconds_per_bit; the README holds the budget.
   * - R10
     - Opposing taps draw current through each side's own legs, so the driver draws 13.2 mA over data, not
       9 mA.
     - minor
     - Energy budgeted from the mean current at the trained taps.
     - Row energy_long on the lane bench.
   * - R11
     - Post 0 to 7 of 16 scaled to 12 segments maps two code pairs onto one circuit, and counts of error-free
       points tie.
     - minor
     - Search in 1/12 steps, break ties on total errors, then compare the winner with its two nearest post
       settings in long mode.
     - Logic bench cases trained_byte and pre_zero_optimum on a synthetic pulse response, which rebuild the
       winner from the logic's own error counts.
   * - R12
     - A lane fault reruns its row at every corner, about 16 minutes more.
     - minor
     - Lane fault aimed at prbs_typical, model fault at the model bench, CI time recorded with the faults.
     - fault_logic and fault_circuit_model. The circuit fault fails calibration in the model bench within
       seconds a corner. The CI time with the faults is in the README.
   * - S1
     - The byte has one clock pair and so one phase code, but training centred the phase per lane and the
       margin row read each lane's eye width. With lane 0 centred at code 8 and lane 7 at code 11, lane 7
       samples 0.19 UI off centre while the model still prints 0.39 UI.
     - serious
     - One phase code for the byte from the overlap of all lanes' error-free ranges. The margin is twice
       the smallest distance from that sampling instant to any lane's eye edge. The rule stands in
       "Logic and link model".
     - Logic bench case trained_byte (the byte's code at the centre of the lanes' overlap) and row
       timing_margin on the model bench, which measures at that one code.
   * - S2
     - A checker that predicts each bit from those received accepts a one-bit slip, reached by moving the
       clock 16 codes, and a dead link that returns all zeros.
     - serious
     - Decisions are compared with the sent sequence, with latency only in whole 2-UI steps, so even bits
       must arrive on the even sampler. Stuck outputs fail.
     - The lane's comparison in meas/lane.cpp, with unit tests for a slip, stuck outputs and a dead clock,
       and the logic bench cases one_bit_slip, no_eye_stuck_low, no_eye_stuck_high and no_eye_dead_clock.
   * - S3
     - Eight lanes leaving reset with one PRBS7 seed send identical bits, so crosstalk becomes a fixed shift
       and a true margin of 0.2 UI prints as about 0.4.
     - serious
     - Each lane's generator starts from its own well separated seed, and the logic bench checks that
       neighbours differ. The rule stands in "Logic and link model".
     - Logic bench case lane_streams.
   * - S4
     - d[7:0] is launched on clk_ser and taken by ck250 latches closing on both phases. A slow-corner
       arrival at 2.3 ns can pass a 4 ns period, and the two latch edges then take different words, so
       the bit order changes with the corner.
     - serious
     - Every 8:4 input latch closes on the ck250 falling edge, and d[7:0] must change 0.2 to 1.6 ns after
       the ck250 rising edge. The lane drives even words at 0.2 ns and odd words at 1.6 ns.
     - The lane bench at every corner. The flow's output delays are pending (item gearbox_timing_flow).

Review of the driver change
---------------------------

The first lane showed that the planned seg_drv, which switched each trim branch through its own gate, cost
321 fJ a pad edge and 124 MOS, with pre and post one gate slower than main (note "Driver redesign"). The
plan was changed to one data switch a half-leg with static series trim switches, a select tree in seg_drv, and
pre and post taken from the complement outputs of their cursor paths. The changed plan was then read against
the requirements in the same way.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The energy budget still booked seg_drv at 1.0 pJ/bit. At 144 fJ an edge the 32 data and 8 four-leg
       clock drivers take 13.8 mW, and the slice lands at 34.4 pJ/bit at pre 1 and post 4, 35.7 at pre 3 and
       post 7, against 35.
     - serious
     - The budget in the README now books the drivers at their measured energy. The taps the lane uses are
       printed with its energy.
     - Row energy_long on the lane at tt. Benches segment and segment_clock print the energy an edge.
   * - C2
     - The changed seg_drv has no inverting input, so a clock pair fed from one single-ended ck1g on both
       sides would swing in phase, with no differential clock at all.
     - serious
     - Already handled: clk_fwd holds a fourth cursor_path (e high, o low) on the phase-coded ck1g, whose out
       and outb drive the P-side and N-side clock segments, delay-matched to the data.
     - The lane at every corner, whose samplers take their clock from that pair.
   * - C3
     - The wiring of pre and post was ambiguous. If both sides took pre.outb, a pre segment would move both
       pads together and give no differential tap. Margin mode also needs each side's own select code.
     - minor
     - P side: main.out, pre.outb, post.outb. N side: main.outb, pre.out, post.out. Every seg_drv has its own
       sel[2:0], 32 for data and 8 for the clock (levels/tx_slice.sp, levels/clk_fwd.sp).
     - The lane with post 4. The margin bench is pending.
   * - C4
     - With a shared switch the step in ohms shrinks as the code rises. Counted against 800 ohm the 0 to 1
       step is 2.25 %, over the 2 % of the plan.
     - minor
     - The step is held to 2 % of the leg's own resistance at that code, which is how the leg_sweep bench
       counts it. The codes in use lie 5 or more steps from each end at every corner.
     - Rows trim_step_pu, trim_step_pd and the trim_headroom rows on leg_sweep at tt, ss and ff.
   * - C5
     - In short mode the drivers add 6.9 mW, so the slice lands near 21.8 pJ/bit, not the 18.4 planned,
       against the 20 of the stretch row.
     - minor
     - None yet. The estimate is carried in the README's budget until the short-mode bench measures it.
     - Nothing yet. Row energy_short on lane_short (pending).

Review of the first lane and of the plan for the logic, model, corrector, layout and flow
------------------------------------------------------------------------------------------

The landed lane was read as netlists, benches, measurement code and waveforms (V rows), and the plan for the
next stages by a reader who had no part in it (T rows).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The clock-pattern cursor_path shows about +-4 % of duty error at 3 sigma. The channel passes DC better
       than 1 GHz, so about 6.6 % reaches the DRAM, 0.13 UI against 0.04 budgeted for TX and RX together.
     - serious
     - cursor_path has a 5-bit duty trim on its ck1g split (switched loads on the two pre-driver nodes, about
       0.6 % a code on the schematic, 0.60 % and 0.78 % a unit on the drawn cell). duty_det averages out and
       outb through kit poly and MIM and is read by the chopped ZQ comparator. The logic trims each lane's main
       path and the clock path before ZQ (rtl/wphy_duty.sv), and trims the clock path again in training from
       the even and odd samplers' ranges. The model runs the same steps on the duty block run.
     - Row cursor_duty_mismatch, now the residual after a trim sweep of each mismatch sample. Rows of the duty
       detector bench (duty_detector_gain, _offset, _ripple, _settling, duty_chop_*) and duty_loop_residual.
       Rows timing_margin and lanes_trained on the model bench, met at every corner once the model's lanes
       took their duty shifts the right way (note "Duty shifts of the data lanes taken the wrong way in the
       model") and the rise bank grew for the clock path at ff (note "Clock path out of trim range at ff").
   * - V2
     - The aggressor launch delays were typed per corner from earlier runs. A crossed corner or a circuit
       change moves the DQ delay unnoticed, and 206 ps off the DQ edges gave 338 mV against 457 mV aligned.
     - serious
     - The lane derives the delay from the block runs at the corner and the model: the aggressor's own far-end
       crossing is that of a PRBS7 stream (superposed from its step), and the DQ's is read on the model's
       waveform at the trained taps, which come 150 to 166 ps before an isolated step's half-way point. The
       lane trains again with the aggressors shifted there, and lane_measure prints the offset of the
       aggressors' far-end crossings against the DQ's (note "Timing of the link model against the
       transistor lane").
     - Row aggressor_alignment on the lane at every corner.
   * - V3
     - The eye height was read at the centre of the widest open run, about 60 ps from the sampler's instant.
     - minor
     - The lane and the model's waveform also print the height at the sampler's aperture centre after the
       clock edge (eye_height_sampler_mv), from the sampler block run.
     - The lane at every corner.
   * - V4
     - The cursor_path bench drove inverters and a MIM while both duty rows read it.
     - minor
     - Every cursor_path output now drives the folded seg_drv at the lane's legs, each with its own sst_leg.
       serial_duty still comes from the serializer bench's stand-in load, which is listed.
     - Row cursor_duty_mismatch on bench cursor (note "Cursor path bench on the lane's segment load"); pending item
       serializer_load.
   * - V5
     - pu and pd were copied from leg_sweep and the phase set from three-point scans.
     - minor
     - The lane makes its own block runs, the logic on the model sets pu and pd by ZQ and pre, post and phase
       by training, and the transistor lane runs exactly those codes.
     - Rows prbs_typical and prbs_every_corner with the codes the lane prints.
   * - V6
     - ser2_mux, ser_retime and sampler_aperture printed figures that no row held.
     - minor
     - ser2_mux and ser_retime are dropped, because the serializer bench runs the same latches in place under
       its slack and order rows. sampler_aperture keeps a noise row against the 1 mV the model assumes.
     - Row sampler_noise (note "Block benches without rows").
   * - T1
     - 5,184 points of at least 16 words need 82,944 cycles, beyond a 16-bit count of single cycles.
     - serious
     - Time-outs count units of 256 clk_word cycles. Full eight-lane training takes 197,344 cycles with the
       default settings, inside the default TIMEOUT_FFE of 4,096 units.
     - Logic bench cases on the full-size search and on a time-out that expires.
   * - T2
     - At the slow Liberty d arrives near 1.9 ns against a capture window that ends at 1.6 ns.
     - serious
     - Not built yet: the flow and its SDC come with the logic's OpenROAD run.
     - Pending item gearbox_timing_flow.
   * - T3
     - A transistor closed loop of the duty corrector would take about 28 CPU minutes, and the model had no
       detector data.
     - serious
     - The duty block run steps both cursor paths through all 32 codes in one transient and reads the
       detector's gain, offset and time constant (about 15 ns), so the model runs the logic's duty step at
       every corner. The mismatch row takes each sample's duty from the code nearest zero. The closed loop
       on transistors runs at tt only (benches/duty_loop.sh, the real FSM through d_cosim, about 600 CPU s
       on the extracted cursor_path).
     - Rows cursor_duty_mismatch and duty_loop_residual.
   * - T4
     - The short-mode lane costs as much as the long one.
     - minor
     - Not built yet.
     - Pending item lane_short.
   * - T5
     - At offset codes +-1 and +-3 one unused offset segment has no partner.
     - minor
     - The unpaired segment joins the data set as a main segment, so impedance and common mode stay and only
       the data swing grows by one segment (the logic's segment map, "Logic of the byte").
     - Bench margin on the transistor tx_slice and long channel, codes -4 to +4 from the logic's map: 13 data
       segments at the odd codes (data level 1.081 to 1.082 times that of the even codes), common mode within
       0.43 mV of code 0, steps of 52 to 57 mV at the receiver pad at tt, ss and ff (rows offset_positive,
       offset_negative, offset_monotonic).
   * - T6
     - clk_rx sits at the DRAM end, untrimmed, and the TX detector cannot see it.
     - minor
     - The input pairs and their tails are 1.5 times the area. clock_duty_mismatch reads -0.94 to +0.96 %.
     - Row clock_duty_mismatch (note "Clock receiver duty error under mismatch").

Review of the trained byte
--------------------------

The landed logic was then synthesised with its hierarchy kept and timed at the slow and fast Liberty
before placement, with ideal clocks, a 5 % late derate and no wires. Rows L1 to L5 come from that reading
of the logic against its flow, and L6 from a routed run of the flow.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Eight latency candidates at once, a 160-bit history and snapshot and a 63:1 select made 30,187 of
       the byte's 45,222 cells, and the search took 24.3 ns at ss against 8 ns.
     - serious
     - One candidate a cycle. Each lane's expected bits come from its own PRBS7 state, stepped 14 bits a
       cycle by a fixed XOR matrix, and are compared with the live window of the last two returned words.
       The mismatch counts are registered by even and odd bits before they are summed and ranked. One
       sequencer steps the search and the count of all eight lanes. Latency stays in whole 2-UI steps,
       63 of them, and a one-bit slip counts errors. A point takes S + W + 73 cycles instead of S + W + 13.
     - Logic bench (all 23 cases, one_bit_slip among them), fault_logic (candidates one bit apart, seven
       cases fail), and the flow's slack rows.
   * - L2
     - The trainer's 24-bit ripple compares of its score tables took 12.6 ns at ss and the tally 6.5 ns, and
       the run finder fed the clock trim's arithmetic in the same cycle (10.9 ns).
     - serious
     - The tables are updated one lane a cycle through one registered adder, whose low 16 bits are summed a
       nibble at a time for both carries in, while the next point settles. The judge visits the lanes one a
       cycle through one registered comparator. The clock trim's skew, product, move and clamp take a
       register stage each, and the run finder registers its mask and results.
     - Logic bench (same codes and fail codes as before on every case), and the flow's slack rows.
   * - L3
     - The gearbox's falling-edge paths missed their 2 ns by 0.81 ns at ss (T2), reg_addr to reg_rdata was a
       5.2 ns port-to-port path, and static outputs were timed as 8 ns paths.
     - serious
     - Read data is registered. The select codes, trims, phase and detector selection are false paths in
       the SDC, because they change only between training points and are used after SETTLE words. The
       gearbox samples the clk_word toggle on rising clk_ser edges, so no path crosses a half cycle. The
       byte forwards ck250 from flops of the clk_ser tree, and each d leaves through two delay cells. The
       window's late end moved from 1.6 to 1.8 ns, and the serializer bench was rerun there
       (serial_setup_slack 0.138, 0.126 and 0.147 ns at tt, ss and ff against 0.1). The gearbox flops,
       their delay cells and ck250's cells are placed by hand above their ports before global placement,
       which took the spread of d between bits from 0.5 to 0.06 ns at ss; routed, the window holds by
       +0.257 ns at ss and +0.072 ns at ff (trial flow17, note "Forwarded ck250").
     - Flow bench (window.sdc in each corner's own timing session), rows serial_setup_slack and
       serial_hold_slack, logic bench, Icarus reset test.
   * - L4
     - No size gate. The byte had 5,639 flops and 1,226 pins, and the trial flow spent 93 CPU minutes before
       detailed routing.
     - minor
     - ``make rtl`` prints cells, flops and area and fails above 15,000 cells.
     - ``make rtl`` in CI's build.
   * - L5
     - The stock flow reads plain Verilog and a typical Liberty by default, and an SDC pattern ``d*`` also
       matched duty_sel and duty_on.
     - minor
     - SYNTH_HDL_FRONTEND = slang, CORNERS = slow fast with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty,
       and every port list in the SDC by exact name.
     - Flow bench, rows route_violations, antenna_violations, setup and hold slack at each corner and
       timing_derate.
   * - L6
     - Routed, setup at ss missed by 1.058 ns in lane 3's checker (expected stream to newer count), with
       the register block's writes within 0.1 ns of zero.
     - serious
     - Newer count in halves of four bits; timing-driven global placement; the repair's last pass on.
     - Flow bench, row setup_slack_slow; logic bench.

Review of the repaired byte
---------------------------

The review of the trained byte read its cells, benches, model and waveforms. Rows D1 to D8 and M1 to M4 come
from it. The rows below are those repaired or analysed so far, D8 among them with its cause found and
no cut yet; the others stand open in ``signoff/pending`` or in this list's earlier rows.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - With the highest code below half and the lowest above as neighbours, the duty search kept the lower
       one. The first step above code 16 is 0.86 % at tt and 1.51 % at ss, so a path at -0.80 % ended at
       -0.80 %, where code 17 gives +0.06 %.
     - serious
     - Neighbouring bounds get one more chopped comparison with the trim alternated between them, and the
       nearer code is kept. The alternation changes on the falling clock edge, so the strobe sees the
       detector half a cycle after a change (note "Duty loop on transistors"). At ss half of the first
       step is 0.755 %, so the nearer code alone can leave more than 0.5 % there; a finer step stands in
       ``signoff/pending``.
     - Case duty_nearer_code_ss of the logic bench, case low of the duty_loop bench (row
       duty_loop_residual), test_logic_reference and test_model_duty.
   * - D4
     - duty_det.sp tied the legs at pu 20 and pd 21 with live segments, while the product trims with the
       reset codes 32 and 32 and the main segments parked, before ZQ.
     - serious
     - The bench parks the segments and holds the legs at the reset codes (note "Duty detector at the
       product's state").
     - Row duty_detector_offset at every corner.
   * - D5
     - The aggressor pairs ended in ideal 50 Ω and 20 pF at both ends, with no io_pad, while the channel has
       200 fF a pad at each end.
     - minor
     - io_pad at both ends of each aggressor wire and rx_term at the far end, in lane.sp, lane_short.sp and
       the aggressor block run alike. The pads slow the aggressors by 8 to 19 ps, which their launch delay
       absorbs, so aggressor_alignment moved by at most 1.2 ps (note "Pads on the aggressor pairs").
     - Rows aggressor_alignment and short_aggressor_alignment at every corner.
   * - D6
     - clk_rx stopped at ss, 1.71 V and -40 °C, where the forwarded clock arrives at 0.74 V common mode.
     - serious
     - Inputs AC-coupled into self-biased low-threshold inverters, so any common mode works (note "Clock
       receiver at the cold slow crossing").
     - Rows clock_receiver_toggles, clock_duty_crossed, clock_cold_edges and clock_cold_duty; the lane at
       ss_cold in make crossed.
   * - D7
     - chop_switch reached 39.9 kΩ and 23.8 ns at ss, 1.71 V and -40 °C against 10 kΩ and 3 ns.
     - minor
     - Low-threshold gates, with the cold crossing as rows of the chop bench.
     - Rows chop_on_resistance_cold and chop_settling_cold (passives bench).
   * - D8
     - The DRAM clock's rising edges in the lanes showed 66, 109 and 41 ps of time interval error peak to
       peak at tt, ss and ff against 25 ps budgeted for crosstalk on the forwarded clock.
     - serious
     - Not cut yet. lane_measure now prints the clock's time interval error, for the transistors and for
       the model's wave alike. At tt it reads 67.5 ps, 1.7 ps with both aggressors held quiet and 1.8 ps
       with only the clock's neighbour held, so the neighbour's crosstalk is the whole of it. Spacing or a
       guard between the clock pair and its neighbour, or a clock crossing moved half a UI from the data
       transitions, would cut it (note "Forwarded-clock jitter").
     - Figures clock_tie_pp_ps and model_clock_tie_pp_ps of the lane benches; test_meas_lane.
   * - M2
     - The model bench passed no duty spread, so every corner assumed 1.18 % RX error and 1.37 % TX sigma
       from mismatch runs of older circuits at tt.
     - serious
     - The model bench runs ten fixed-seed mismatch samples of the clock-pattern cursor_path and clk_rx at its
       own corner, and the model draws each lane's duty errors from their spreads. A missing or garbled
       result stops the bench (note "Duty spreads of the model from its own mismatch runs").
     - test_block_table and test_model_duty (known spreads, both signs of the mean, garbled and missing
       samples), row timing_margin.
   * - M3
     - The 1e-12 eye was built from one PRBS15 run with the lanes 4,093 bits apart, 32,767 joint patterns.
     - minor
     - A statistical eye from each stream's cursor distributions with independent bits, the clock
       neighbour's largest cursors held pattern by pattern (note "Statistical eye of the model"). The
       margin at tt fell from 0.367 to 0.270 UI. Training's FFE ties then went to the lower total, which
       picked the setting with the wider tails; they now go to the higher total (note "FFE ties on the
       statistical eye").
     - test_model_stateye (enumeration of all 2^10 patterns of a short pulse), row timing_margin.
   * - M4
     - An eye edge that never reached 1e-12 inside ±0.6 UI was returned as the scan limit and printed as a
       width.
     - minor
     - The side is flagged and counted in eye_edges_beyond_scan, prints no width, and an eye whose nearer
       edge is beyond the scan stops the estimate with an error.
     - test_model_tails (both sides, both orders).
   * - M5
     - The centring rounded an even overlap down, half a code early: 0.292 and 0.300 UI at tt and ff.
     - minor
     - Later middle code, clock trim moved towards 16 by SETTLE[15:12].
     - Logic case half_code_centring, row timing_margin.
